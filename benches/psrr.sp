* godfia psrr: gain from a 1 MHz tone, then zero input with 20 mV of 1 MHz ripple on the rail
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

.param vin_amp=10m vin_f=1meg vin_stop=1.5u vin_cm={vdd/2}
.param rip_amp=20m rip_f=1meg rip_start=1.5u vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* maximum gain
vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 outp outn smp smpb phi1 vcm godfia

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(sarp) v(sarn) v(vdd) v(inp) v(inn)
tran 0.1n 3.63u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn) v(vdd)
.endc
.end
