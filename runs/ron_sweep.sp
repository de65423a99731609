switch on-resistance sweep
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.option method=gear reltol=1e-4

* node position across each range, 0 to 1
.param frac=0
.param vcm={vdd/2}

* per-instance fixture: a from a 100 ohm source at the node voltage, b from a
* second 100 ohm source 10 mV higher, clocks with 100 ps edges through 100 ohm,
* own supply so the bootstrap recharge can be measured
.subckt fixture a b en enb vdd lo=0 hi=1 cload=1p
vsa sa 0 {lo+frac*(hi-lo)}
ra sa a 100
vsb sb 0 {lo+frac*(hi-lo)+10m}
rb sb sbb 100
vib sbb b 0
cl b 0 {cload}
ven en0 0 pulse(0 {vdd} 1n 100p 100p 11.4n 25n)
venb enb0 0 pulse({vdd} 0 1n 100p 100p 11.4n 25n)
ren en0 en 100
renb enb0 enb 100
vsup vdd 0 {vdd}
.ends

* mid-rail instances, bootstrapped
xf_in_track a_in_track b_in_track en_in_track enb_in_track vdd_in_track fixture lo=0 hi={vdd} cload=2p
xs_in_track a_in_track b_in_track en_in_track enb_in_track vdd_in_track 0 boot_switch w=5u
xf_in_short a_in_short b_in_short en_in_short enb_in_short vdd_in_short fixture lo=0 hi={vdd} cload=0.3p
xs_in_short a_in_short b_in_short en_in_short enb_in_short vdd_in_short 0 boot_switch w=3u
xf_out_reset a_out_reset b_out_reset en_out_reset enb_out_reset vdd_out_reset fixture lo={vcm-0.2} hi={vcm+0.2} cload=0.2p
xs_out_reset a_out_reset b_out_reset en_out_reset enb_out_reset vdd_out_reset 0 boot_switch w=1u
xf_gate_reset_n a_gate_reset_n b_gate_reset_n en_gate_reset_n enb_gate_reset_n vdd_gate_reset_n fixture lo=0.3 hi=0.7 cload=1p
xs_gate_reset_n a_gate_reset_n b_gate_reset_n en_gate_reset_n enb_gate_reset_n vdd_gate_reset_n 0 boot_switch w=2u
xf_gate_reset_p a_gate_reset_p b_gate_reset_p en_gate_reset_p enb_gate_reset_p vdd_gate_reset_p fixture lo={vdd-0.75} hi={vdd-0.35} cload=1p
xs_gate_reset_p a_gate_reset_p b_gate_reset_p en_gate_reset_p enb_gate_reset_p vdd_gate_reset_p 0 boot_switch w=2u
xf_det_reset a_det_reset b_det_reset en_det_reset enb_det_reset vdd_det_reset fixture lo={vcm-0.05} hi={vcm+0.05} cload=60f
xs_det_reset a_det_reset b_det_reset en_det_reset enb_det_reset vdd_det_reset 0 boot_switch w=0.3u

* rail instances, plain gates with the idle half at minimum
xf_s1_top a_s1_top b_s1_top en_s1_top enb_s1_top vdd_s1_top fixture lo={vdd-0.4} hi={vdd} cload=2p
xs_s1_top a_s1_top b_s1_top en_s1_top enb_s1_top vdd_s1_top 0 tg_switch wn=0.15u wp=32u
xf_s1_bot a_s1_bot b_s1_bot en_s1_bot enb_s1_bot vdd_s1_bot fixture lo=0 hi=0.4 cload=2p
xs_s1_bot a_s1_bot b_s1_bot en_s1_bot enb_s1_bot vdd_s1_bot 0 tg_switch wn=10u wp=0.15u
xf_s2_top a_s2_top b_s2_top en_s2_top enb_s2_top vdd_s2_top fixture lo={vdd-0.4} hi={vdd} cload=2p
xs_s2_top a_s2_top b_s2_top en_s2_top enb_s2_top vdd_s2_top 0 tg_switch wn=0.15u wp=76u
xf_s2_bot a_s2_bot b_s2_bot en_s2_bot enb_s2_bot vdd_s2_bot fixture lo=0 hi=0.4 cload=2p
xs_s2_bot a_s2_bot b_s2_bot en_s2_bot enb_s2_bot vdd_s2_bot 0 tg_switch wn=28u wp=0.15u

.control
set boot = ( in_track in_short out_reset gate_reset_n gate_reset_p det_reset )
set rail = ( s1_top s1_bot s2_top s2_bot )
set all = ( $boot $rail )

* keep the worst figure of every instance in the const plot
setplot const
foreach inst $all
  let worst_ron_{$inst} = 0
  let worst_cgate_{$inst} = 0
  let worst_csup_{$inst} = 0
end
foreach inst $boot
  let worst_vgs_{$inst} = 0
  let worst_vgb_{$inst} = 0
  let worst_toff_{$inst} = 0
end
let sweep = vector(9)/8

* save only the nodes and branches the measures use
foreach inst $all
  save v(a_{$inst}) v(b_{$inst}) v(en_{$inst}) v(vdd_{$inst})
  save i(v.xf_{$inst}.vib) i(v.xf_{$inst}.ven) i(v.xf_{$inst}.venb) i(v.xf_{$inst}.vsup)
end
foreach inst $boot
  save v(xs_{$inst}.gate)
end

* sweep the node across its range, one transient per point
let point = 0
while point < length(sweep)
  let f = sweep[point]
  alterparam frac = $&f
  reset
  tran 10p 52n
  set simplot = $curplot
  echo "point frac = $&f"

  * clear old measures first, so a failed one leaves no stale value
  foreach inst $all
    setplot $simplot
    let vab_avg = 0
    let iab_avg = 0
    let va_avg = 0
    let qen = 0
    let qenb = 0
    let qsup = 0
    unlet vab_avg iab_avg va_avg qen qenb qsup
    let vab = v(b_{$inst}) - v(a_{$inst})
    let iab = i(v.xf_{$inst}.vib)
    meas tran vab_avg avg vab from=33n to=36n
    meas tran iab_avg avg iab from=33n to=36n
    meas tran va_avg avg v(a_{$inst}) from=33n to=36n
    meas tran qen integ i(v.xf_{$inst}.ven) from=25.9n to=29n
    meas tran qenb integ i(v.xf_{$inst}.venb) from=37.4n to=40.5n
    meas tran qsup integ i(v.xf_{$inst}.vsup) from=26n to=51n
    let vsup = v(vdd_{$inst})[0]
    let ron = vab_avg / iab_avg
    let cgate = -(qen + qenb) / vsup * 1e15
    let csup = -qsup / vsup * 1e15
    echo "  $inst node $&va_avg V ron $&ron ohm control $&cgate fF supply $&csup fF"
    set ron = $&ron
    set cgate = $&cgate
    set csup = $&csup
    setplot const
    let worst_ron_{$inst} = worst_ron_{$inst} + ($ron gt worst_ron_{$inst}) * (($ron) - worst_ron_{$inst})
    let worst_cgate_{$inst} = worst_cgate_{$inst} + ($cgate gt worst_cgate_{$inst}) * (($cgate) - worst_cgate_{$inst})
    let worst_csup_{$inst} = worst_csup_{$inst} + ($csup gt worst_csup_{$inst}) * (($csup) - worst_csup_{$inst})
  end

  * bootstrap stress and turn-off delay (en at mid-swing to gate within 0.3 V of a)
  foreach inst $boot
    setplot $simplot
    let vgs_max = 0
    let vgb_max = 0
    let t_en = 0
    let t_gate = 0
    unlet vgs_max vgb_max t_en t_gate
    let vgs = v(xs_{$inst}.gate) - v(a_{$inst})
    meas tran vgs_max max vgs from=26n to=37.5n
    meas tran vgb_max max v(xs_{$inst}.gate) from=26n to=37.5n
    let half = v(vdd_{$inst})[0] / 2
    meas tran t_en when v(en_{$inst}) = $&half fall=2
    meas tran t_gate when vgs = 0.3 fall=2
    let toff = (t_gate - t_en) * 1e12
    set vgs = $&vgs_max
    set vgb = $&vgb_max
    set toff = $&toff
    setplot const
    let worst_vgs_{$inst} = worst_vgs_{$inst} + ($vgs gt worst_vgs_{$inst}) * (($vgs) - worst_vgs_{$inst})
    let worst_vgb_{$inst} = worst_vgb_{$inst} + ($vgb gt worst_vgb_{$inst}) * (($vgb) - worst_vgb_{$inst})
    let worst_toff_{$inst} = worst_toff_{$inst} + ($toff gt worst_toff_{$inst}) * (($toff) - worst_toff_{$inst})
  end
  setplot const
  let point = point + 1
end

* report the worst case of each instance
foreach inst $all
  let ron = worst_ron_{$inst}
  let cgate = worst_cgate_{$inst}
  let csup = worst_csup_{$inst}
  echo "ron_{$inst}_ohm = $&ron"
  echo "cgate_{$inst}_ff = $&cgate"
  echo "csupply_{$inst}_ff = $&csup"
end
foreach inst $boot
  let vgs = worst_vgs_{$inst}
  let vgb = worst_vgb_{$inst}
  let toff = worst_toff_{$inst}
  echo "vgs_max_{$inst}_v = $&vgs"
  echo "vgate_max_{$inst}_v = $&vgb"
  echo "toff_{$inst}_ps = $&toff"
end
.endc
.end
