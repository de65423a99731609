* godfia track request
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

* held input of +15 mV
vheld vin_held 0 15m

* maximum gain
vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k

* registered track request, changed 1 ns after the rise of phi1
* High in cycles 0 to 34, 45, 56 to 60 and 101 to 105: idle runs of 10, 10 and 40 cycles.
vtrk trk_s 0 pwl(0 {vdd} 876n {vdd} 876.1n 0 1126n 0 1126.1n {vdd} 1151n {vdd} 1151.1n 0
+ 1401n 0 1401.1n {vdd} 1526n {vdd} 1526.1n 0 2526n 0 2526.1n {vdd})
rtrk trk_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

* reltol 1e-3: in a paired run against 1e-4 no figure of this bench moved by a tenth of its margin
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
save v(sarp) v(sarn) v(trk) v(smp) v(xdut.phi2) v(xdut.vctl) v(vdd)
tran 1n 2.655u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(trk) v(smp) v(xdut.phi2) v(xdut.vctl) v(vdd)
.endc
.end
