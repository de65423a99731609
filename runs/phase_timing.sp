phase_gen timing and power at 40 MHz
.include $ROOT/circuits/phase_gen.spice

* drive the supply, and clk through 200 ohm
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
rclk clk_src clk 200

* amplify every cycle
xdut clk vdd phi1 phi1b phi1e phi1eb phi2 phi2b smp smpb pre preb vdd 0 phase_gen

* load the outputs, each through a 0 V sense source
vs1 phi1 l_phi1 0
vs2 phi1b l_phi1b 0
vs3 phi1e l_phi1e 0
vs4 phi1eb l_phi1eb 0
vs5 phi2 l_phi2 0
vs6 phi2b l_phi2b 0
vs7 smp l_smp 0
vs8 smpb l_smpb 0
xc1 l_phi1 0 cap_cmim w=14.142u l=14.142u m=1
xc2 l_phi1b 0 cap_cmim w=14.142u l=14.142u m=1
xc3 l_phi1e 0 cap_cmim w=11.547u l=11.547u m=1
xc4 l_phi1eb 0 cap_cmim w=11.547u l=11.547u m=1
xc5 l_phi2 0 cap_cmim w=14.142u l=14.142u m=1
xc6 l_phi2b 0 cap_cmim w=14.142u l=14.142u m=1
xc7 l_smp 0 cap_cmim w=5.7735u l=5.7735u m=1
xc8 l_smpb 0 cap_cmim w=5.7735u l=5.7735u m=1
xc9 pre 0 cap_cmim w=2.582u l=2.582u m=1
xc10 preb 0 cap_cmim w=2.582u l=2.582u m=1

* start in phase 1 to help the operating point of the latch
.nodeset v(phi1)={vdd} v(phi1b)=0 v(phi1e)={vdd} v(phi1eb)=0 v(phi2)=0 v(phi2b)={vdd} v(smp)=0 v(smpb)={vdd}

.option method=gear reltol=1e-4
.save v(pre) v(preb) v(vdd) v(clk) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(smp) v(smpb)
+ i(vsup) i(vclk) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8)
.tran 2p 205n

.control
run
let vv = v(vdd)[0]
let vh = 0.5 * vv
let v10 = 0.1 * vv
let v90 = 0.9 * vv
let t0 = 100e-9
let tcyc = 25e-9
let ok = 1

* mark every result as missing first, because a failed meas keeps its old value
let t1ef = -1
let t1f = -1
let t2r = -1
let t2f = -1
let tsf = -1
let t1r = -1
let t1er = -1
let t1f2 = -1
let tpr = -1
let tpf = -1

* find the edges of one cycle after the start-up cycles
echo "progress: measuring cycle after $&t0 s"
meas tran t1ef when v(phi1e)=$&vh fall=1 td=$&t0
meas tran t1f when v(phi1)=$&vh fall=1 td=$&t0
meas tran t2r when v(phi2)=$&vh rise=1 td=$&t0
meas tran t2f when v(phi2)=$&vh fall=1 td=$&t0
meas tran tsf when v(smp)=$&vh fall=1 td=$&t0
meas tran t1r when v(phi1)=$&vh rise=1 td=$&t0
meas tran t1er when v(phi1e)=$&vh rise=1 td=$&t0
meas tran t1f2 when v(phi1)=$&vh fall=2 td=$&t0
meas tran tpr when v(pre)=$&vh rise=1 td=$&t0
meas tran tpf when v(pre)=$&vh fall=1 td=$&t0

* check the order of the edges
if t1ef < t0 or t1f < t0 or t2r < t0 or t2f < t0 or tsf < t0 or t1r < t0 or t1er < t0 or t1f2 < t0 or tpr < t0 or tpf < t0
  echo "error: an edge measure failed"
  let ok = 0
end
if t1ef > t1f or t1f > t2r or t2r > t2f or t2f > t1r or t1r > t1f2
  echo "error: edges out of order"
  let ok = 0
end

* compute the timing figures
let phi1_ns = (t1f2 - t1r) * 1e9
let phi2_ns = (t2f - t2r) * 1e9
let early_ns = (t1f - t1ef) * 1e9
let gap12_ns = (t2r - t1f) * 1e9
let gap21_ns = (t1r - t2f) * 1e9
let smp_skew_ns = (tsf - t2f) * 1e9
let smp_margin_ns = (t1r - tsf) * 1e9
let phi1e_late_ns = (t1er - t1r) * 1e9
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
echo "early_ns = $&early_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "smp_skew_ns = $&smp_skew_ns"
echo "smp_margin_ns = $&smp_margin_ns"
echo "phi1e_late_ns = $&phi1e_late_ns"

* source precharge against the release of the gates and the start of phi2
let pre_lead_ns = (t1ef - tpr) * 1e9
let pre_overlap_ns = (tpf - t2r) * 1e9
echo "pre_lead_ns = $&pre_lead_ns"
echo "pre_overlap_ns = $&pre_overlap_ns"

* compare complement crossings with their true signals
let wa = t1ef - 1e-9
let skew_max_ps = 0
foreach node phi1 phi1e phi2 smp
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v($node)=$&vh cross=1 td=$&wa
  meas tran tb when v({$node}b)=$&vh cross=1 td=$&wa
  meas tran tc when v($node)=$&vh cross=2 td=$&wa
  meas tran td when v({$node}b)=$&vh cross=2 td=$&wa
  if ta < 0 or tb < 0 or tc < 0 or td < 0
    echo "error: complement measure failed for $node"
    let ok = 0
  end
  let s1 = abs(tb - ta) * 1e12
  let s2 = abs(td - tc) * 1e12
  if s1 > skew_max_ps
    let skew_max_ps = s1
  end
  if s2 > skew_max_ps
    let skew_max_ps = s2
  end
  echo "progress: $node and {$node}b cross $&s1 ps and $&s2 ps apart"
end
echo "skew_max_ps = $&skew_max_ps"

* measure the 10-90 edges of every output
let edge_max_ps = 0
foreach node phi1 phi1b phi1e phi1eb phi2 phi2b smp smpb
  let tr = -1
  let tf = -1
  meas tran tr trig v($node) val=$&v10 rise=1 td=$&t0 targ v($node) val=$&v90 rise=1 td=$&t0
  meas tran tf trig v($node) val=$&v90 fall=1 td=$&t0 targ v($node) val=$&v10 fall=1 td=$&t0
  if tr < 0 or tf < 0
    echo "error: edge measure failed for $node"
    let ok = 0
  end
  let trp = tr * 1e12
  let tfp = tf * 1e12
  echo "progress: $node rise $&trp ps fall $&tfp ps"
  if trp > edge_max_ps
    let edge_max_ps = trp
  end
  if tfp > edge_max_ps
    let edge_max_ps = tfp
  end
end
echo "edge_max_ps = $&edge_max_ps"

* check that phi1 stays clean while it is low
let p1lo = -1
meas tran p1lo max v(phi1) from=$&t2r to=$&t2f
if p1lo < -0.5
  echo "error: phi1 level measure failed"
  let ok = 0
end
let p1lo_mv = p1lo * 1000
echo "phi1_low_max_mv = $&p1lo_mv"

* average the supply power over four whole cycles
let iavg = 1
let tp1 = t0 + 4 * tcyc
meas tran iavg avg i(vsup) from=$&t0 to=$&tp1
if iavg >= 0
  echo "error: supply current measure failed"
  let ok = 0
end
let power_uw = -iavg * vv * 1e6
echo "power_uw = $&power_uw"

* separate the charge delivered to the loads
let wc0 = t2f - 1e-9
let wc1 = t2f + 5e-9
let wr0 = t1ef - 1e-9
let wr1 = t2r + 5e-9
let qload = 0
foreach src vs1 vs3 vs6 vs8
  let q = -1
  meas tran q integ i($src) from=$&wc0 to=$&wc1
  if q <= 0
    echo "error: load charge measure failed for $src"
    let ok = 0
  end
  let qload = qload + q
end
foreach src vs2 vs4 vs5 vs7
  let q = -1
  meas tran q integ i($src) from=$&wr0 to=$&wr1
  if q <= 0
    echo "error: load charge measure failed for $src"
    let ok = 0
  end
  let qload = qload + q
end
let load_uw = qload * vv / tcyc * 1e6
let own_uw = power_uw - load_uw
echo "load_uw = $&load_uw"
echo "own_uw = $&own_uw"

* measure the clk input charge over one rising edge
let qclk = 1
let wk0 = t0 + 1.5e-9
let wk1 = t0 + 3.5e-9
meas tran qclk integ i(vclk) from=$&wk0 to=$&wk1
if qclk >= 0
  echo "error: clk charge measure failed"
  let ok = 0
end
let clk_cin_ff = -qclk / vv * 1e15
echo "clk_cin_ff = $&clk_cin_ff"

* check the timing limits
let timing_ok = 1
if early_ns < 0.15 or gap12_ns < 0.25 or gap21_ns < 0.25 or smp_margin_ns <= 0 or phi1e_late_ns < 0
  let timing_ok = 0
end
if phi2_ns < 10.35 or phi2_ns > 12.65 or skew_max_ps > 50
  let timing_ok = 0
end
echo "timing_ok = $&timing_ok"

if ok = 0
  echo "error: some figures are missing"
end
echo "measures_ok = $&ok"
rusage time
.endc
.end
