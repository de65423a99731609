gate_bias start-up
.include $ROOT/circuits/gate_bias.spice

* 1 us supply ramp
vsupa supa 0 pwl(0 0 1u {vdd})
rsupa supa vdda 1
vctla ctla 0 pwl(0 0 1u {vdd/4})
rctla ctla vctla 10k
xa vctla vbna vbpa vcma vdda 0 gate_bias
xcna vbna 0 cap_cmim w=25.8u l=25.8u m=1
xcpa vdda vbpa cap_cmim w=25.8u l=25.8u m=1
xcma vcma 0 cap_cmim w=25.8u l=25.8u m=1

* 100 us supply ramp
vsupb supb 0 pwl(0 0 100u {vdd})
rsupb supb vddb 1
vctlb ctlb 0 pwl(0 0 100u {vdd/4})
rctlb ctlb vctlb 10k
xb vctlb vbnb vbpb vcmb vddb 0 gate_bias
xcnb vbnb 0 cap_cmim w=25.8u l=25.8u m=1
xcpb vddb vbpb cap_cmim w=25.8u l=25.8u m=1
xcmb vcmb 0 cap_cmim w=25.8u l=25.8u m=1

* supply already up, reference in its zero-current state
vsupc supc 0 {vdd}
rsupc supc vddc 1
vctlc ctlc 0 {vdd/4}
rctlc ctlc vctlc 10k
xc vctlc vbnc vbpc vcmc vddc 0 gate_bias
xcnc vbnc 0 cap_cmim w=25.8u l=25.8u m=1
xcpc vddc vbpc cap_cmim w=25.8u l=25.8u m=1
xcmc vcmc 0 cap_cmim w=25.8u l=25.8u m=1
* The start-up node is held low too, so the start-up circuit has to wake up before it can kick the mirror.
.ic v(xc.vp)={vdd} v(xc.vn)=0 v(xc.nres)=0 v(xc.start)=0
+ v(vbpc)={vdd} v(vbnc)=0 v(xc.vcas)=0 v(xc.mid)=0 v(xc.sink)=0 v(xc.steer)=0 v(xc.tail)=0

* started reference for the operating point
vsupd supd 0 {vdd}
rsupd supd vddd 1
vctld ctld 0 {vdd/4}
rctld ctld vctld 10k
xd vctld vbnd vbpd vcmd vddd 0 gate_bias
.nodeset v(xd.vp)={vdd-0.4} v(xd.vn)=0.3 v(xd.nres)=0.07

.option method=gear reltol=1e-4

.control
save vdda vddb supd vbna vbpa vcma xa.nres xb.nres xc.nres xd.nres @n.xd.xmn2.nsg13_lv_nmos[ids]

* started reference
op
let vres_on = v(xd.nres)
let iref = 1e6 * @n.xd.xmn2.nsg13_lv_nmos[ids]
let vres_90 = 0.9 * vres_on
let vdd_start = 1.08
if 0.999 * v(supd) < vdd_start
  let vdd_start = 0.999 * v(supd)
end
set vres_90 = "$&vres_90"
set vdd_start = "$&vdd_start"
if iref < 0.5
  echo "Error: the reference did not start in the operating point"
  quit 1
end
echo "iref_ua = $&iref"

* all three starts in one transient
tran 100n 120u
set failed = 0

* preset the results, a failed meas keeps them negative
let t_vdd_a = -1
let t_ref_a = -1
let t_vdd_b = -1
let t_ref_b = -1
let t_ref_c = -1

* 1 us ramp
let end_a = xa.nres[length(xa.nres) - 1]
meas tran t_vdd_a when v(vdda)=$vdd_start rise=1
meas tran t_ref_a when v(xa.nres)=$vres_90 rise=last
* a start that never reaches 90% is given the length of the run, which fails the row
if t_vdd_a < 0
  echo "Error: the 1 us ramp never crosses the start voltage"
  set failed = 1
else
  if end_a < $vres_90 or t_ref_a < 0
    echo "startup: the 1 us ramp never reaches 90% of the started reference"
    let t_ref_a = 120e-6
  end
  let settle_a = 1e6 * (t_ref_a - t_vdd_a)
  if settle_a < 0
    let settle_a = 0
  end
  echo "settle_1us_us = $&settle_a"
end

* 100 us ramp
let end_b = xb.nres[length(xb.nres) - 1]
meas tran t_vdd_b when v(vddb)=$vdd_start rise=1
meas tran t_ref_b when v(xb.nres)=$vres_90 rise=last
if t_vdd_b < 0
  echo "Error: the 100 us ramp never crosses the start voltage"
  set failed = 1
else
  if end_b < $vres_90 or t_ref_b < 0
    echo "startup: the 100 us ramp never reaches 90% of the started reference"
    let t_ref_b = 120e-6
  end
  let settle_b = 1e6 * (t_ref_b - t_vdd_b)
  if settle_b < 0
    let settle_b = 0
  end
  echo "settle_100us_us = $&settle_b"
end

* zero-current start, timed from t = 0 because the supply is already up
let end_c = xc.nres[length(xc.nres) - 1]
meas tran t_ref_c when v(xc.nres)=$vres_90 rise=last
if end_c < $vres_90 or t_ref_c < 0
  echo "startup: the zero-current start never reaches 90% of the started reference"
  let t_ref_c = 120e-6
end
let settle_c = 1e6 * t_ref_c
echo "settle_zero_us = $&settle_c"

* outputs of the 1 us ramp within 1 mV of their final values
if t_vdd_a > 0
  foreach out vbn vbp vcm
    let error = abs(v({$out}a) - v({$out}a)[length(v({$out}a)) - 1])
    let t_out = -1
    meas tran t_out when error=1m cross=last
    if t_out > 0
      let settle_out = 1e6 * (t_out - t_vdd_a)
      echo "{$out}_settle_1us_us = $&settle_out"
    end
  end
end

* worst of the three
if $failed = 0
  let settle = settle_a
  if settle_b > settle
    let settle = settle_b
  end
  if settle_c > settle
    let settle = settle_c
  end
  echo "settle_us = $&settle"
end
if $failed = 1
  quit 1
end
.endc
.end
