* godfia model runs
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

.param vin_amp=0 vin_f=1meg vin_stop=1 vin_cm={vdd/2}
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* held input: +15 and -15 mV for three cycles each per setting from cycle 13, then the
* transfer levels 0, 10, 20, 30, -10, -20 and -30 mV for two cycles each from cycle 43
* Each level changes 18 ns into the cycle before, so every sample of a level sees it whole.
vheld vin_held 0 pwl(0 0 318n 0 318.1n 15m 393n 15m 393.1n -15m
+ 468n -15m 468.1n 15m 543n 15m 543.1n -15m
+ 618n -15m 618.1n 15m 693n 15m 693.1n -15m
+ 768n -15m 768.1n 15m 843n 15m 843.1n -15m
+ 918n -15m 918.1n 15m 993n 15m 993.1n -15m
+ 1068n -15m 1068.1n 0 1118n 0 1118.1n 10m 1168n 10m 1168.1n 20m 1218n 20m 1218.1n 30m
+ 1268n 30m 1268.1n -10m 1318n -10m 1318.1n -20m 1368n -20m 1368.1n -30m)

* thermometer code, changed 1 ns after the rise of phi1 in cycles 19, 25, 31 and 37
vg1 g1_s 0 pwl(0 0 476n 0 476.1n {vdd})
vg2 g2_s 0 pwl(0 0 626n 0 626.1n {vdd})
vg3 g3_s 0 pwl(0 0 776n 0 776.1n {vdd})
vg4 g4_s 0 pwl(0 0 926n 0 926.1n {vdd})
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

.option klu method=gear reltol=1e-3 rshunt=1e12
.control
save v(sarp) v(sarn) v(inp) v(inn) v(xdut.ctop) v(xdut.cbot)
tran 1n 1.435u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn) v(xdut.ctop) v(xdut.cbot)
.endc
.end
