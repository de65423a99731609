fia_core one amplification
.include $ROOT/circuits/fia_core.spice

.param tr=0.1n
vdd vdd 0 {vdd}

* replica gate bias, 2 uA each
ibn vdd vbn 2u
xrn vbn vbn 0 0 sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibp vbp 0 2u
xrp vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cbn vbn 0 20p
cbp vbp vdd 20p
vcm vcm 0 {vdd/2}

* phases: phi1e to 10.7 ns, phi1 to 11.7 ns, source precharge 10.5 to 12.4 ns, phi2 12.5 to
* 24.2 ns; phi1 high at the operating point
vp1 p1 0 pulse(1 0 11.7n {tr} {tr} 13.3n 25n)
vp1e p1e 0 pulse(1 0 10.7n {tr} {tr} 14.3n 25n)
vp2 p2 0 pulse(0 1 12.5n {tr} {tr} 11.7n 25n)
vpre pre 0 pulse(0 1 10.5n {tr} {tr} 1.8n 25n)

* input, +10 mV differential in cycles 0 and 1, -10 mV in cycles 2 and 3
vind ind 0 pwl(0 10m 49n 10m 49.1n -10m)
binp inp 0 v = {vdd/2} + v(ind)/2
binn inn 0 v = {vdd/2} - v(ind)/2

* bench switches around the core
.model swm sw vt=0.5 vh=0 ron=100 roff=1e12
s1t ctop vdd p1 0 swm
s1b cbot 0 p1 0 swm
s2t ctop srct p2 0 swm
s2b cbot srcb p2 0 swm
spt srct vdd pre 0 swm
spb srcb 0 pre 0 swm
srp outp vcm p1 0 swm
srn outn vcm p1 0 swm
sgpa gpa vbp p1e 0 swm
sgna gna vbn p1e 0 swm
sgpb gpb vbp p1e 0 swm
sgnb gnb vbn p1e 0 swm
stp inp xp p1 0 swm
stn inn xn p1 0 swm
ssh xp xn p2 0 swm

* SAR load
clp outp 0 500f
cln outn 0 500f

* maximum setting
xdut vdd 0 xp xn outp outn gpa gna gpb gnb srct srcb ctop cbot vdd vdd vdd vdd fia_core

.option method=gear reltol=1e-4 rshunt=1e12
.control
tran 0.05n 100n
let outd = v(outp) - v(outn)
meas tran high find outd at=49n
meas tran low find outd at=99n
let gain = (high - low) / 20m
let gain4_db = 20 * log10(gain)
print gain4_db
.endc
.end
