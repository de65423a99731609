* godfia mode change: gain code and track request through gain_ctrl at several instants of the cycle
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

* rise of phi1 after the start of the cycle, at tt
* phi1 rises about 0.4 ns earlier after an idle cycle, because the latch then has no phi2 fall to
* wait for. make mode-change sets both for each corner.
.param phi1_rise=0.923n
.param phi1_rise_idle=0.513n

* change instants, from the start of the cycle that the change is aimed at
.param period=25n edge=10p
.param in_phi2=-7n
.param before_rise={phi1_rise-0.2n}
.param just_before={phi1_rise-0.05n}
.param after_rise={phi1_rise+0.2n}
.param mid_phi1={phi1_rise+6n}
.param before_rise_idle={phi1_rise_idle-0.2n}
.param just_before_idle={phi1_rise_idle-0.05n}

* held input, +15 mV in cycles 2 and 3 of every four and -15 mV in cycles 0 and 1
* Each level changes 18 ns into the cycle before, so its samples see it whole.
vheld vin_held 0 pulse(-15m 15m 43n 0.1n 0.1n 49.9n 100n)

* requested code and track request, from code 2 with trk_req high
*   cycle  instant                change
*   40     in phi2                code 4
*   43     just before the rise   code 1
*   48     mid phi1               code 7
*   53     before the rise        code 0
*   58     after the rise         code 5
*   63     in phi2                code 3
*   68     just before the rise   code 6
*   73     mid phi1               code 2
*   78     before the rise        code 3
*   83     after the rise         code 1
*   88     just before the rise   trk_req low
*   90     before the rise        trk_req high
*   92     after the rise         trk_req low
*   94     mid phi1               trk_req high, code 4
*   96     in phi2                trk_req low
*   98     just before the rise   trk_req high
* A change of trk_req to high is aimed at a cycle that follows an idle one, so it uses the
* earlier rise.
vcode2 code2 0 pwl(0 0 {40*period+in_phi2} 0 {40*period+in_phi2+edge} {vdd}
+ {43*period+just_before} {vdd} {43*period+just_before+edge} 0
+ {48*period+mid_phi1} 0 {48*period+mid_phi1+edge} {vdd}
+ {53*period+before_rise} {vdd} {53*period+before_rise+edge} 0
+ {58*period+after_rise} 0 {58*period+after_rise+edge} {vdd}
+ {63*period+in_phi2} {vdd} {63*period+in_phi2+edge} 0
+ {68*period+just_before} 0 {68*period+just_before+edge} {vdd}
+ {73*period+mid_phi1} {vdd} {73*period+mid_phi1+edge} 0
+ {94*period+mid_phi1} 0 {94*period+mid_phi1+edge} {vdd})
vcode1 code1 0 pwl(0 {vdd} {40*period+in_phi2} {vdd} {40*period+in_phi2+edge} 0
+ {48*period+mid_phi1} 0 {48*period+mid_phi1+edge} {vdd}
+ {53*period+before_rise} {vdd} {53*period+before_rise+edge} 0
+ {63*period+in_phi2} 0 {63*period+in_phi2+edge} {vdd}
+ {83*period+after_rise} {vdd} {83*period+after_rise+edge} 0)
vcode0 code0 0 pwl(0 0 {43*period+just_before} 0 {43*period+just_before+edge} {vdd}
+ {53*period+before_rise} {vdd} {53*period+before_rise+edge} 0
+ {58*period+after_rise} 0 {58*period+after_rise+edge} {vdd}
+ {68*period+just_before} {vdd} {68*period+just_before+edge} 0
+ {78*period+before_rise} 0 {78*period+before_rise+edge} {vdd}
+ {94*period+mid_phi1} {vdd} {94*period+mid_phi1+edge} 0)
vreq trk_req 0 pwl(0 {vdd} {88*period+just_before} {vdd} {88*period+just_before+edge} 0
+ {90*period+before_rise_idle} 0 {90*period+before_rise_idle+edge} {vdd}
+ {92*period+after_rise} {vdd} {92*period+after_rise+edge} 0
+ {94*period+mid_phi1} 0 {94*period+mid_phi1+edge} {vdd}
+ {96*period+in_phi2} {vdd} {96*period+in_phi2+edge} 0
+ {98*period+just_before_idle} 0 {98*period+just_before_idle+edge} {vdd})

* register reset for the first 5 ns
vreset rst_n 0 pwl(0 0 5n 0 5.01n {vdd})

* gain_ctrl, clocked by phi1, with its inputs and outputs through bridges
* The bridges and the register would otherwise each add the default 1 ns. Every input bridge
* is set to 10 ps and the register to 0.1 ns from phi1 to its outputs.
ain [phi1 rst_n code2 code1 code0 trk_req] [phi1_d rst_n_d code2_d code1_d code0_d trk_req_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [phi1_d rst_n_d code2_d code1_d code0_d trk_req_d] [g1_d g2_d g3_d g4_d trk_d] gain_register
.model gain_register d_cosim simulation="ivlng" sim_args=["gain_ctrl_cosim"] delay=0.1n
aout [g1_d g2_d g3_d g4_d trk_d] [g1_s g2_s g3_s g4_s trk_s] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rg1 g1_s g1 1k
rg2 g2_s g2 1k
rg3 g3_s g3 1k
rg4 g4_s g4 1k
rtrk trk_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

* reltol 1e-3 as on the track bench
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
* compile the register for d_cosim in the run folder
* ngspice carries on when the compiler fails, so the echo leaves a line that run_deck.sh
* reports as an error.
shell iverilog -g2012 -o gain_ctrl_cosim $ROOT/runs/gain_ctrl_cosim.sv $ROOT/rtl/gain_ctrl.sv || echo error: iverilog failed
save v(sarp) v(sarn) v(inp) v(inn) v(vdd) v(phi1) v(smp) v(xdut.phi2)
save v(g1) v(g2) v(g3) v(g4) v(trk) v(code2) v(code1) v(code0) v(trk_req)
tran 1n 2.53u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(inp) v(inn) v(vdd) v(phi1) v(smp) v(xdut.phi2)
+ v(g1) v(g2) v(g3) v(g4) v(trk) v(code2) v(code1) v(code0) v(trk_req)
.endc
.end
