* godfia loop authority: output common-mode drift over amplification against the loop-filter voltage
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
.param vctl_start=0.3
.include $ROOT/benches/harness.spice

vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 outp outn smp smpb phi1 vcm godfia
.ic v(xdut.vctl)={vctl_start}

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(outp) v(outn) v(xdut.ctop) v(xdut.cbot) v(xdut.vctl)
foreach vstart 0.2 0.25 0.3 0.35 0.4
  alterparam vctl_start=$vstart
  reset
  tran 0.1n 50n
  let ocm = (v(outp)+v(outn))/2
  let mid = (v(xdut.ctop)+v(xdut.cbot))/2
  meas tran ocm_start find ocm at=38.2n
  meas tran ocm_end find ocm at=49.8n
  meas tran mid_end find mid at=49.8n
  meas tran vctl_at find v(xdut.vctl) at=38n
  let drift_mv = (ocm_end-ocm_start)*1e3
  echo "vctl = $&vctl_at drift_mv = $&drift_mv midpoint = $&mid_end"
end
.endc
.end
