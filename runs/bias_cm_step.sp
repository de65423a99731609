gate_bias under a common-mode step of the core gates
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/boot_switch.spice

* load of one gate_bias as the core presents it
.subckt gate_load vbn vbp far en enb vdd vss
rfarp far xp 500
rfarn far xn 500
xcpa gpa xp cap_cmim w=25.8u l=25.8u m=1
xcna gna xp cap_cmim w=25.8u l=25.8u m=1
xcpb gpb xn cap_cmim w=25.8u l=25.8u m=1
xcnb gnb xn cap_cmim w=25.8u l=25.8u m=1
xgrpa gpa vbp en enb vdd vss boot_switch w=2u
xgrna gna vbn en enb vdd vss boot_switch w=2u
xgrpb gpb vbp en enb vdd vss boot_switch w=2u
xgrnb gnb vbn en enb vdd vss boot_switch w=2u
xcwgpa gpa vss cparasitic c=10f
xcwgna gna vss cparasitic c=10f
xcwgpb gpb vss cparasitic c=10f
xcwgnb gnb vss cparasitic c=10f
xcwxp xp vss cparasitic c=20f
xcwxn xn vss cparasitic c=20f
xcwvbn vbn vss cparasitic c=20f
xcwvbp vbp vss cparasitic c=20f
.ends

* phi1e, high for about 10.5 ns of every 25 ns, 100 ps edges through 50 ohm
.param t0=1n period=25n width=10.4n kup=12 kdown=32
ven en_s 0 pulse(0 {vdd} {t0} 0.1n 0.1n {width} {period})
venb enb_s 0 pulse({vdd} 0 {t0} 0.1n 0.1n {width} {period})
ren en_s en 50
renb enb_s enb 50

* loop-filter node, set to the tap once the operating point is known
vset set 0 0.3

* one copy of the block for each step size
* The far plates move as phi1e rises, as the input plates do when the track switch closes, so the
* whole charge of the step reaches vbn and vbp within that phi1e.
.param tup={t0 + kup*period} tdown={t0 + kdown*period}
.subckt stepped set en enb step=0.1
vsup sup 0 {vdd}
rsup sup vdd 1
rset set vctl 10k
x1 vctl vbn vbp vcm vdd 0 gate_bias
xccm vcm 0 cap_cmim w=25.8u l=25.8u m=1
vfar far_s 0 pwl(0 0 {tup} 0 {tup + 0.2n} {step} {tdown} {step} {tdown + 0.2n} 0)
xload vbn vbp far_s en enb vdd 0 gate_load
.ends
xs1 set en enb stepped step=0.01
xs2 set en enb stepped step=0.02
xs3 set en enb stepped step=0.05
xs4 set en enb stepped step=0.1
xs5 set en enb stepped step=0.2
xs6 set en enb stepped step=0.5
xs7 set en enb stepped step={vdd}

* start every reference from its running state, or the first operating point needs gmin stepping at ss_cold
.nodeset v(xs1.x1.vp)={vdd-0.4} v(xs1.x1.vn)=0.3 v(xs1.x1.nres)=0.07 v(xs2.x1.vp)={vdd-0.4} v(xs2.x1.vn)=0.3 v(xs2.x1.nres)=0.07
.nodeset v(xs3.x1.vp)={vdd-0.4} v(xs3.x1.vn)=0.3 v(xs3.x1.nres)=0.07 v(xs4.x1.vp)={vdd-0.4} v(xs4.x1.vn)=0.3 v(xs4.x1.nres)=0.07
.nodeset v(xs5.x1.vp)={vdd-0.4} v(xs5.x1.vn)=0.3 v(xs5.x1.nres)=0.07 v(xs6.x1.vp)={vdd-0.4} v(xs6.x1.vn)=0.3 v(xs6.x1.nres)=0.07
.nodeset v(xs7.x1.vp)={vdd-0.4} v(xs7.x1.vn)=0.3 v(xs7.x1.nres)=0.07

.option method=gear reltol=1e-4

.control
save xs1.x1.tap @n.xs1.x1.xmp10.nsg13_lv_pmos[ids] @n.xs1.x1.xmp11.nsg13_lv_pmos[ids] @n.xs1.x1.xmp12.nsg13_lv_pmos[ids] @n.xs1.x1.xmp16.nsg13_lv_pmos[ids] @n.xs1.x1.xmp13.nsg13_lv_pmos[ids] @n.xs1.x1.xmp14.nsg13_lv_pmos[ids] @n.xs1.x1.xmp15.nsg13_lv_pmos[ids] @n.xs1.x1.xmp18.nsg13_lv_pmos[ids] @n.xs1.x1.xmp19.nsg13_lv_pmos[ids]

* put vctl at the tap and read the drive currents there
op
let tap = v(xs1.x1.tap)
set tap = "$&tap"
alter vset dc = $tap
echo "tap_v = $tap"
op
let drive_n = 1e6 * (@n.xs1.x1.xmp10.nsg13_lv_pmos[ids] + @n.xs1.x1.xmp11.nsg13_lv_pmos[ids] + @n.xs1.x1.xmp12.nsg13_lv_pmos[ids] + @n.xs1.x1.xmp16.nsg13_lv_pmos[ids])
let drive_p = 1e6 * (@n.xs1.x1.xmp13.nsg13_lv_pmos[ids] + @n.xs1.x1.xmp14.nsg13_lv_pmos[ids] + @n.xs1.x1.xmp15.nsg13_lv_pmos[ids] + @n.xs1.x1.xmp18.nsg13_lv_pmos[ids] + @n.xs1.x1.xmp19.nsg13_lv_pmos[ids])
echo "drive_vbn_ua = $&drive_n"
echo "drive_vbp_ua = $&drive_p"

save xs1.vbn xs1.vbp xs2.vbn xs2.vbp xs3.vbn xs3.vbp xs4.vbn xs4.vbp xs5.vbn xs5.vbp xs6.vbn xs6.vbp xs7.vbn xs7.vbp
tran 0.1n 1.301u

* sample both bias nodes 100 ps before each fall of phi1e, from a uniform 0.1 ns grid
linearize
let ncycles = 52
let failed = 0
let largest = 0
let broken = 0
let copy = 0
foreach step 10 20 50 100 200 500 rail
  let copy = copy + 1
  set c = "$&copy"
  let samples_n = vector(ncycles)
  let samples_p = vector(ncycles)
  let k = 0
  while k < ncycles
    let index = 114 + 250 * k
    let samples_n[k] = v(xs{$c}.vbn)[index]
    let samples_p[k] = v(xs{$c}.vbp)[index]
    let k = k + 1
  end
  if abs(time[114] - 11.4n) > 1p or abs(time[114 + 250 * 51] - 1.2864u) > 1p
    echo "Error: the sample grid is off"
    quit 1
  end

  * read the step up in cycle 12 and the step down in cycle 32
  let settles = 1
  foreach first 12 32
    set edge = up
    if $first = 32
      set edge = down
    end
    let before_n = samples_n[$first - 1]
    let before_p = samples_p[$first - 1]
    if abs(before_n - samples_n[$first - 2]) > 0.2m or abs(before_p - samples_p[$first - 2]) > 0.2m
      echo "Error: copy $c has not settled before the $edge step"
      let failed = 1
    end
    let dev_n = 1000 * (samples_n[$first] - before_n)
    let dev_p = 1000 * (samples_p[$first] - before_p)
    let last = $first - 1
    let k = $first
    while k < $first + 20
      if abs(samples_n[k] - before_n) > 1m or abs(samples_p[k] - before_p) > 1m
        let last = k
      end
      let k = k + 1
    end
    if last = $first + 19
      echo "Error: the $step mV $edge step is not back within 1 mV after 20 cycles"
      let failed = 1
    end
    let cycles = last - $first + 1
    if cycles > 0
      let settles = 0
    end
    echo "dvbn_{$step}_{$edge}_mv = $&dev_n"
    echo "dvbp_{$step}_{$edge}_mv = $&dev_p"
    echo "cycles_{$step}_{$edge} = $&cycles"
  end

  * keep the largest step below which every step settles within its own phi1e
  if settles = 0
    let broken = 1
  end
  if broken = 0 and copy < 7
    let largest = $step
  end
end
echo "largest_step_one_phase_mv = $&largest"
if failed = 1
  quit 1
end
.endc
.end
