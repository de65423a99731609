* godfia input common-mode steps
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

.param vin_amp=0 vin_f=1meg vin_stop=1 vin_cm=15m
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* held input of +15 mV
vheld vin_held 0 15m

* input common mode between 15 mV and 15 mV below the rail
* Up before sample 20 and down before sample 35, each between two amplified samples, then up
* before sample 56 and down before sample 77, each after six idle cycles. Each step comes 18 ns
* into the cycle before, after the previous sample's input has been taken.
vshift vin_shift 0 pwl(0 0 493n 0 493.1n {vdd-30m} 868n {vdd-30m} 868.1n 0
+ 1243n 0 1243.1n {vdd-30m} 1768n {vdd-30m} 1768.1n 0)

* maximum gain
vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k

* registered track request, low in cycles 50 to 55 and 71 to 76
vtrk trk_s 0 pwl(0 {vdd} 1251n {vdd} 1251.1n 0 1401n 0 1401.1n {vdd}
+ 1776n {vdd} 1776.1n 0 1926n 0 1926.1n {vdd})
rtrk trk_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

.option klu method=gear reltol=1e-4 rshunt=1e12
.control
save v(sarp) v(sarn) v(inp) v(inn) v(xdut.vbn) v(xdut.vbp) v(vcm)
tran 0.25n 2.305u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn) v(xdut.vbn) v(xdut.vbp) v(vcm)
.endc
.end
