* godfia gain: the five settings in one transient, code stepped every 40 cycles
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

.param vin_amp=10m vin_f=1meg vin_stop=1 vin_cm={vdd/2}
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* thermometer code, changed 1 ns after the rise of phi1 every 40 cycles
vg1 g1_s 0 pwl(0 0 1.001u 0 1.0011u {vdd})
vg2 g2_s 0 pwl(0 0 2.001u 0 2.0011u {vdd})
vg3 g3_s 0 pwl(0 0 3.001u 0 3.0011u {vdd})
vg4 g4_s 0 pwl(0 0 4.001u 0 4.0011u {vdd})
rg1 g1_s g1 1k
rg2 g2_s g2 1k
rg3 g3_s g3 1k
rg4 g4_s g4 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 outp outn smp smpb phi1 vcm godfia

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(sarp) v(sarn) v(vcm) v(vdd) v(vdd_s) v(inp) v(inn)
tran 0.1n 5.03u
let p_ip = v(vdd)*(v(vdd_s)-v(vdd))/1
meas tran power_w avg p_ip from=4.025u to=5.025u
let power_uw = power_w*1e6
print power_uw
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn)
.endc
.end
