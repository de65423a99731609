* godfia gain after idle runs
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
.param setting=4
.include $ROOT/benches/harness.spice

* held input, +15 mV and -15 mV while trk is high, then one level before each amplification
* Each level changes 18 ns into the cycle before, so its sample sees it whole.
vheld vin_held 0 pwl(0 0 318n 0 318.1n 15m 443n 15m 443.1n -15m 568n -15m 568.1n 0
+ 1418n 0 1418.1n 15m 1693n 15m 1693.1n -15m 4218n -15m 4218.1n 15m 6743n 15m 6743.1n -15m)

* gain code
vg1 g1 0 {setting >= 1 ? vdd : 0}
vg2 g2 0 {setting >= 2 ? vdd : 0}
vg3 g3 0 {setting >= 3 ? vdd : 0}
vg4 g4 0 {setting >= 4 ? vdd : 0}

* registered track request, changed 1 ns after the rise of phi1
* High in cycles 0 to 24, then in 35, 46, 57 and 68 (idle runs of 10), then in 169 and 270
* (idle runs of 100).
vtrk trk_s 0 pwl(0 {vdd} 626n {vdd} 626.1n 0
+ 876n 0 876.1n {vdd} 901n {vdd} 901.1n 0 1151n 0 1151.1n {vdd} 1176n {vdd} 1176.1n 0
+ 1426n 0 1426.1n {vdd} 1451n {vdd} 1451.1n 0 1701n 0 1701.1n {vdd} 1726n {vdd} 1726.1n 0
+ 4226n 0 4226.1n {vdd} 4251n {vdd} 4251.1n 0 6751n 0 6751.1n {vdd} 6776n {vdd} 6776.1n 0)
rtrk trk_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

.option klu method=gear reltol=1e-4 rshunt=1e12
.control
save v(sarp) v(sarn) v(inp) v(inn)
tran 0.25n 6.78u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn)
.endc
.end
