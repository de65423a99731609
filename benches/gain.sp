* godfia gain settings
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

.param vin_amp=0 vin_f=1meg vin_stop=1 vin_cm={vdd/2}
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* held input, each setting +15 mV for five cycles and -15 mV for five, from cycle 13
* Each level changes 18 ns into the cycle before, so every sample of a level sees it whole.
vheld vin_held 0 pwl(0 0 318n 0 318.1n 15m 443n 15m 443.1n -15m
+ 568n -15m 568.1n 15m 693n 15m 693.1n -15m
+ 818n -15m 818.1n 15m 943n 15m 943.1n -15m
+ 1068n -15m 1068.1n 15m 1193n 15m 1193.1n -15m
+ 1318n -15m 1318.1n 15m 1443n 15m 1443.1n -15m)

* thermometer code, changed 1 ns after the rise of phi1 in cycles 23, 33, 43 and 53
vg1 g1_s 0 pwl(0 0 576n 0 576.1n {vdd})
vg2 g2_s 0 pwl(0 0 826n 0 826.1n {vdd})
vg3 g3_s 0 pwl(0 0 1076n 0 1076.1n {vdd})
vg4 g4_s 0 pwl(0 0 1326n 0 1326.1n {vdd})
rg1 g1_s g1 1k
rg2 g2_s g2 1k
rg3 g3_s g3 1k
rg4 g4_s g4 1k

* amplify every cycle
vtrk trk_s 0 {vdd}
rtrk trk_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

.option klu method=gear reltol=1e-4 rshunt=1e12
.control
save v(sarp) v(sarn) v(vcm) v(vdd) v(vdd_s) v(inp) v(inn)
* gate common-mode step
save v(xdut.phi1e) v(xdut.phi2) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb)
* The other benches print at 1 ns. Here a 1 ns step moved memory_pct from 1.13% to 0.96% at
* ss_cold and from 0.21% to 0.18% at tt, more than a tenth of the margin, so 0.25 ns stays.
tran 0.25n 1.6u
* supply power, cycles 54 to 63 at maximum gain
let p_ip = v(vdd)*(v(vdd_s)-v(vdd))/1
meas tran power_w avg p_ip from=1.35u to=1.6u
let power_uw = power_w*1e6
print power_uw
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn)
* gate common-mode step
wrdata gates.txt v(vdd) v(xdut.phi1e) v(xdut.phi2) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb)
.endc
.end
