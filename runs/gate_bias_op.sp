gate_bias operating point
.include $ROOT/circuits/gate_bias.spice

* bench supply and the loop-filter node
vsup sup 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
rsup sup vdd 1
vset set 0 0.3
rset set vctl 10k

* core gates and the vcm load
xcbn vbn 0 cap_cmim w=25.8u l=25.8u m=1
xcbp vdd vbp cap_cmim w=25.8u l=25.8u m=1
xccm vcm 0 cap_cmim w=25.8u l=25.8u m=1

* test currents for the output impedances
ibn 0 vbn 0
ibp 0 vbp 0
icm 0 vcm 0

x1 vctl vbn vbp vcm vdd 0 gate_bias

.option method=gear reltol=1e-4

.control
save vctl vbn vbp vcm vdd sup x1.tap i(vsup) @n.x1.xmp4.nsg13_lv_pmos[vds] @n.x1.xmp4.nsg13_lv_pmos[vdss] @n.x1.xmn6.nsg13_lv_nmos[ids] @n.x1.xmp7.nsg13_lv_pmos[ids] @n.x1.xmp5.nsg13_lv_pmos[ids] @n.x1.xmp6.nsg13_lv_pmos[ids]

* find the divider tap
op
let tap = v(x1.tap)
let lo = tap - 0.05
let hi = tap + 0.05
let wide_lo = tap - 0.3
let wide_hi = tap + 0.3
set tap = "$&tap"
set lo = "$&lo"
set hi = "$&hi"
set wide_lo = "$&wide_lo"
set wide_hi = "$&wide_hi"
echo "tap_v = $tap"

* vcm filter corner, supply to vcm
ac dec 20 1k 100meg
let vcm_corner = -1
let vcm_gain = mag(v(vcm)) / mag(v(vdd))
let vcm_3db = vcm_gain[0] / sqrt(2)
set vcm_3db = "$&vcm_3db"
meas ac vcm_corner when vcm_gain=$vcm_3db fall=1
if vcm_corner < 0
  echo "Error: the vcm corner was not found"
  quit 1
end
let vcm_corner_khz = vcm_corner / 1000
echo "vcm_corner_khz = $&vcm_corner_khz"

* operating points at balance and 50 mV either side
dc vset $lo $hi 0.05
let tail_vds = 1000 * @n.x1.xmp4.nsg13_lv_pmos[vds]
let tail_vdsat = 1000 * @n.x1.xmp4.nsg13_lv_pmos[vdss]
let tail_margin = tail_vds - tail_vdsat
let ibn = 1e6 * @n.x1.xmn6.nsg13_lv_nmos[ids]
let ibp = 1e6 * @n.x1.xmp7.nsg13_lv_pmos[ids]
let idd = -1e6 * i(vsup)
let pwr = idd * v(sup)
let npoints = length(idd)
if npoints ne 3
  echo "Error: expected three operating points, got $&npoints"
  quit 1
end
let k = 0
foreach side lo bal hi
  let at_vctl = v(vctl)[k]
  let at_vds = tail_vds[k]
  let at_vdsat = tail_vdsat[k]
  let at_margin = tail_margin[k]
  let at_ibn = ibn[k]
  let at_ibp = ibp[k]
  let at_vbn = v(vbn)[k]
  let at_vbp = v(vbp)[k]
  let at_vcm = v(vcm)[k]
  let at_idd = idd[k]
  let at_pwr = pwr[k]
  echo "vctl_{$side}_v = $&at_vctl"
  echo "tail_vds_{$side}_mv = $&at_vds"
  echo "tail_vdsat_{$side}_mv = $&at_vdsat"
  echo "tail_margin_{$side}_mv = $&at_margin"
  echo "ibn_{$side}_ua = $&at_ibn"
  echo "ibp_{$side}_ua = $&at_ibp"
  echo "vbn_{$side}_v = $&at_vbn"
  echo "vbp_{$side}_v = $&at_vbp"
  echo "vcm_{$side}_v = $&at_vcm"
  echo "idd_{$side}_ua = $&at_idd"
  echo "power_{$side}_uw = $&at_pwr"
  let k = k + 1
end
let dvbn = (v(vbn)[2] - v(vbn)[0]) / 0.1
let dvbp = (v(vbp)[2] - v(vbp)[0]) / 0.1
echo "dvbn_dvctl = $&dvbn"
echo "dvbp_dvctl = $&dvbp"
let idd_bal = idd[1]
let vbn_bal = v(vbn)[1]
let vbp_bal = v(vbp)[1]
let vcm_bal = v(vcm)[1]
set idd_bal = "$&idd_bal"
set vbn_bal = "$&vbn_bal"
set vbp_bal = "$&vbp_bal"
set vcm_bal = "$&vcm_bal"

* output impedances at balance from a 20 nA step of a test current
alter vset dc = $tap
foreach node bn bp cm
  dc i{$node} -10n 10n 20n
  let zout = (v(v{$node})[1] - v(v{$node})[0]) / 20n / 1000
  echo "zout_v{$node}_kohm = $&zout"
end

* steering range, vctl offsets where the tap side takes 10% and 90% of the tail
dc vset $wide_lo $wide_hi 0.002
let vctl_share10 = -1
let vctl_share90 = -1
let share = @n.x1.xmp6.nsg13_lv_pmos[ids] / (@n.x1.xmp5.nsg13_lv_pmos[ids] + @n.x1.xmp6.nsg13_lv_pmos[ids])
meas dc vctl_share10 when share=0.1
meas dc vctl_share90 when share=0.9
if vctl_share10 < 0 or vctl_share90 < 0
  echo "Error: the steering pair never reaches 10% or 90% in the sweep"
  quit 1
end
let steer10 = 1000 * (vctl_share10 - $tap)
let steer90 = 1000 * (vctl_share90 - $tap)
echo "steer_10pct_mv = $&steer10"
echo "steer_90pct_mv = $&steer90"

* check the balance point against a settled transient after a 1 us supply ramp
* The transient starts from an operating point at the DC value, so that value is zeroed to start the ramp from 0 V.
alter vsup dc = 0
tran 10n 40u
let idd_tran = 1
let vbn_tran = -1
let vbp_tran = -1
let vcm_tran = -1
meas tran idd_tran avg i(vsup) from=38u to=40u
meas tran vbn_tran find v(vbn) at=40u
meas tran vbp_tran find v(vbp) at=40u
meas tran vcm_tran find v(vcm) at=40u
if idd_tran > 0 or vbn_tran < 0 or vbp_tran < 0 or vcm_tran < 0
  echo "Error: a transient measure failed"
  quit 1
end
let didd = -1e6 * idd_tran - $idd_bal
let dvbn = 1000 * (vbn_tran - $vbn_bal)
let dvbp = 1000 * (vbp_tran - $vbp_bal)
let dvcm = 1000 * (vcm_tran - $vcm_bal)
echo "tran_minus_op_idd_ua = $&didd"
echo "tran_minus_op_vbn_mv = $&dvbn"
echo "tran_minus_op_vbp_mv = $&dvbp"
echo "tran_minus_op_vcm_mv = $&dvcm"
.endc
.end
