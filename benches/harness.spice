* godfia bench stimulus

* supply through the rail's own impedance
vsrc vsrc 0 pwl(0 {vdd_start} {t_ramp} {vdd})
bripple vdd_s vsrc v = {rip_amp}*sin(6.283185307*{rip_f}*(time-{rip_start}))*(time > {rip_start} ? 1 : 0)
rsup vdd_s vdd 1

* 40 MHz clock, low first (reset), 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 12.45n 0.1n 0.1n 12.4n 25n)
rclk clk_s clk 50

* differential input through 500 ohm each side, tone plus any held level on vin_held
* A bench may also move the input common mode through vin_shift.
rheld vin_held 0 1meg
rshift vin_shift 0 1meg
binp inp_s 0 v = {vin_cm} + v(vin_shift) + {vin_amp}/2*sin(6.283185307*{vin_f}*time)*(time < {vin_stop} ? 1 : 0) + v(vin_held)/2
binn inn_s 0 v = {vin_cm} + v(vin_shift) - {vin_amp}/2*sin(6.283185307*{vin_f}*time)*(time < {vin_stop} ? 1 : 0) - v(vin_held)/2
rinp inp_s inp 500
rinn inn_s inn 500

* SAR return to vcm from 6 ns to 11 ns into each reset phase
vrst rst_s 0 pulse(0 {vdd} 6n 0.1n 0.1n 5n 25n)
vrstb rstb_s 0 pulse({vdd} 0 6n 0.1n 0.1n 5n 25n)
rrst rst_s rst 50
rrstb rstb_s rstb 50
xsar outp outn sarp sarn smp smpb rst rstb vcm vdd 0 sar_load
