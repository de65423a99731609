* godfia gain against reservoir size
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice

.param cextra=0
.param vin_amp=0 vin_f=1meg vin_stop=1 vin_cm={vdd/2}
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* held input, +10 mV in cycles 4 to 7 and -10 mV in cycles 8 to 11
vheld vin_held 0 pwl(0 0 93n 0 93.1n 10m 193n 10m 193.1n -10m)

* every segment off, the reservoir is the base plus cextra
xdut vdd 0 clk inp inn 0 0 0 0 vdd outp outn smp smpb phi1 vcm godfia
xcx xdut.ctop xdut.cbot cap_cmim w={sqrt(cextra/1.5e-3)+1e-9} l={sqrt(cextra/1.5e-3)+1e-9}

.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(sarp) v(sarn) v(inp) v(inn)
foreach c 1e-15 0.05e-12 0.114e-12 0.2e-12 0.323e-12 0.5e-12 0.758e-12 1.2e-12 1.878e-12
  alterparam cextra=$c
  reset
  tran 0.1n 310n
  let dout = v(sarp) - v(sarn)
  let din = v(inp) - v(inn)
  meas tran op1 find dout at=179n
  meas tran op2 find dout at=204n
  meas tran on1 find dout at=279n
  meas tran on2 find dout at=304n
  meas tran ip1 find din at=162.3n
  meas tran ip2 find din at=187.3n
  meas tran in1 find din at=262.3n
  meas tran in2 find din at=287.3n
  let g = (op1 + op2 - on1 - on2) / (ip1 + ip2 - in1 - in2)
  let g_db = 20*log10(abs(g))
  echo "cextra = $c gain_db = $&g_db"
end
.endc
.end
