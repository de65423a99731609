* godfia common-mode loop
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
.param vctl_start=0
.include $ROOT/benches/harness.spice

* maximum gain
vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k
rtrk g_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* hold the loop filter at the bottom of its range, then release it
* The switch opens in the phi1 of cycle 6, after vbn, vbp and the reservoir midpoint have
* settled to the held vctl, so the first released amplification starts from a steady offset.
vhold vctl_s 0 {vctl_start}
vrelease release 0 pwl(0 1 152n 1 152.1n 0)
shold vctl_s xdut.vctl release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ic v(xdut.xdet.hold)=0 v(xdut.xdet.hold2)=0

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

* reltol 1e-3: in a paired run against 1e-4 no figure of this bench moved by a tenth of its margin
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
save v(xdut.ctop) v(xdut.cbot) v(vdd) v(xdut.vctl) v(sarp) v(sarn) v(vcm)
tran 1n 2.01u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(xdut.ctop) v(xdut.cbot) v(vdd) v(xdut.vctl) v(sarp) v(sarn) v(vcm)
.endc
.end
