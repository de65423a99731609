* godfia function
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

.param vin_amp=10m vin_f=1meg vin_stop=1 vin_cm={vdd/2}
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start=0 t_ramp=1u
.include $ROOT/benches/harness.spice

* maximum gain
vg1 g1_s 0 pwl(0 0 1u {vdd})
rg1 g1_s g1 1k
rg2 g1_s g2 1k
rg3 g1_s g3 1k
rg4 g1_s g4 1k
rtrk g1_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* reltol 1e-3: in a paired run against 1e-4 no figure of this bench moved by a tenth of its margin
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
save v(sarp) v(sarn) v(vcm) v(vdd) v(inp) v(inn) v(xdut.vbn) v(xdut.vbp)
tran 1n 8.78u uic
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(vcm) v(vdd) v(xdut.vbn) v(xdut.vbp)
.endc
.end
