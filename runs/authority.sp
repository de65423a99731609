* godfia loop authority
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
.param offset=0
.include $ROOT/benches/harness.spice

vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k
rtrk g_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* the loop is opened here: the integrator output is held at the divider tap plus an offset
vhold vhold_s 0 {vdd/4 + offset}
rhold vhold_s xdut.vctl 100

.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(outp) v(outn) v(vcm) v(xdut.ctop) v(xdut.cbot) v(xdut.vctl) v(xdut.vbn) v(xdut.vbp) v(vdd)

* six cycles at each held offset, read in the last one
foreach step -0.1 -0.05 0 0.05 0.1
  alterparam offset=$step
  reset
  tran 0.1n 150n
  let ocm = (v(outp)+v(outn))/2 - v(vcm)
  let mid = (v(xdut.ctop)+v(xdut.cbot))/2 - v(vdd)/2
  meas tran vctl_at find v(xdut.vctl) at=149.8n
  meas tran vbn_at find v(xdut.vbn) at=149.8n
  meas tran vbp_at find v(xdut.vbp) at=149.8n
  meas tran ocm_start find ocm at=138.8n
  meas tran ocm_end find ocm at=149.8n
  meas tran mid_end find mid at=149.8n
  let drift_mv = (ocm_end - ocm_start)*1e3
  let ocm_end_mv = ocm_end*1e3
  let mid_end_mv = mid_end*1e3
  echo "offset = $step vctl = $&vctl_at vbn = $&vbn_at vbp = $&vbp_at mid_end_mv = $&mid_end_mv ocm_end_mv = $&ocm_end_mv drift_mv = $&drift_mv"
end
.endc
.end
