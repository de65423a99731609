* godfia differential PSRR at 10 MHz
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

* ripple from cycle 13, recorded over cycles 16 to 55
.param vin_amp=0 vin_f=1meg vin_stop=1 vin_cm={vdd/2}
.param rip_amp=20m rip_f=10meg rip_start=0.33u vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* held input, +10 mV in cycles 3 to 7 and -10 mV in cycles 8 to 12
* Each level changes 18 ns into the cycle before, so every sample of a level sees it whole.
* The levels come before the circuit has settled from its operating point. At tt the gain read
* there was 0.3 and 0.5 dB lower than in cycles 27 to 36 (two samples), so the PSRR read errs low.
vheld vin_held 0 pwl(0 0 68n 0 68.1n 10m 193n 10m 193.1n -10m 318n -10m 318.1n 0)

* maximum gain
vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k
rtrk g_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

* reltol 1e-3: in a paired run against 1e-4 no corner moved by a tenth of its margin
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
save v(sarp) v(sarn) v(vdd) v(inp) v(inn)
tran 1n 1.405u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn) v(vdd)
.endc
.end
