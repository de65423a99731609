* godfia clock pause: the function bench with the clock stopped low for 1 ms once the amplifier is ready
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

* pause from the start of cycle 351, after the function bench's last cycle, for 40000 cycles
* The pause is a whole number of tone periods, so every sample after the restart has a sample
* before the pause with the same input.
.param pause_cycle=351 pause_cycles=40000
.param restart={(pause_cycle+pause_cycles)*25n}

* supply ramp in 1 us through the rail's own impedance
vsrc vdd_s 0 pwl(0 0 1u {vdd})
rsup vdd_s vdd 1

* 40 MHz clock, low first, 100 ps edges through 50 ohm, held low through the pause
* The first source stops after its last pulse and the second, in series, starts at the restart.
vclk clk_a 0 pulse(0 {vdd} 12.45n 0.1n 0.1n 12.4n 25n {pause_cycle})
vclkr clk_s clk_a pulse(0 {vdd} {restart+12.45n} 0.1n 0.1n 12.4n 25n)
rclk clk_s clk 50

* differential 10 mV 1 MHz tone through 500 ohm each side, running through the pause
binp inp_s 0 v = {vdd/2} + 5m*sin(6.283185307*1meg*time)
binn inn_s 0 v = {vdd/2} - 5m*sin(6.283185307*1meg*time)
rinp inp_s inp 500
rinn inn_s inn 500

* SAR return to vcm from 6 ns to 11 ns into each reset phase, also stopped in the pause
* It returns once more in cycle 351, after the last sample before the pause has been read.
vrst rst_a 0 pulse(0 {vdd} 6n 0.1n 0.1n 5n 25n {pause_cycle+1})
vrstr rst_s rst_a pulse(0 {vdd} {restart+6n} 0.1n 0.1n 5n 25n)
vrstb rstb_a 0 pulse({vdd} 0 6n 0.1n 0.1n 5n 25n {pause_cycle+1})
vrstbr rstb_s rstb_a pulse(0 {-vdd} {restart+6n} 0.1n 0.1n 5n 25n)
rrst rst_s rst 50
rrstb rstb_s rstb 50
xsar outp outn sarp sarn smp smpb rst rstb vcm vdd 0 sar_load

* time-step limit while the clock runs
* Two 100 MHz sources in quadrature, each across its own 1 pF, hold every step under 1 ns
* through the error control alone, as the function bench's 1 ns maximum step does. They are
* silent in the pause, where the step grows to the 20 ns of the tran line, and they connect to
* nothing else. Without them the samples before the pause come out 0.25 dB above the function
* bench's.
blimits limits 0 v = ((time < {(pause_cycle+1)*25n}) || (time > {restart-25n}) ? 1 : 0)
+ * sin(6.283185307*100meg*time)
climits limits 0 1p
blimitc limitc 0 v = ((time < {(pause_cycle+1)*25n}) || (time > {restart-25n}) ? 1 : 0)
+ * cos(6.283185307*100meg*time)
climitc limitc 0 1p

* maximum gain
vg1 g1_s 0 pwl(0 0 1u {vdd})
rg1 g1_s g1 1k
rg2 g1_s g2 1k
rg3 g1_s g3 1k
rg4 g1_s g4 1k
rtrk g1_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* reltol 1e-3 as on the function bench
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
save v(sarp) v(sarn) v(vcm) v(vdd) v(inp) v(inn) v(smp) v(xdut.vbn) v(xdut.vbp) v(xdut.vctl)
* A 1 ns maximum step would take a million points through the pause, so the tran line allows
* 20 ns and the step limit above holds the clocked parts under 1 ns. The run ends after the
* sample of cycle 40590, the 240th after the restart.
tran 20n 1014.78u uic
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(vcm) v(vdd) v(inp) v(inn) v(smp) v(xdut.vbn) v(xdut.vbp) v(xdut.vctl)
.endc
.end
