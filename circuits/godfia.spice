* godfia top level
.subckt godfia vdd vss clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm

* phases and bias
xphase clk trk phi1 phi1b phi1e phi1eb phi2 phi2b smp smpb pre preb vdd vss phase_gen
xbias vctl vbn vbp vcm vdd vss gate_bias

* core and common-mode detector
xcore vdd vss xp xn outp outn gpa gna gpb gnb srct srcb ctop cbot g1 g2 g3 g4 fia_core
xdet outp outn vctl vbp phi1 phi1e phi2 phi2b vdd vss cm_detector

* reservoir recharge to the rails in phi1
xs1t ctop vdd phi1 phi1b vdd vss tg_switch wn=0.15u wp=32u
xs1b cbot vss phi1 phi1b vdd vss tg_switch wn=10u wp=0.15u

* reservoir onto the inverter sources in phi2
* The nmos half is twice as wide as its resistance needs. Its turn-on charge and junctions then
* balance the pmos half's, so the outputs leave phi2 within about 10 mV of vcm, not 40 mV below.
xs2t ctop srct phi2 phi2b vdd vss tg_switch wn=0.15u wp=76u
xs2b cbot srcb phi2 phi2b vdd vss tg_switch wn=55u wp=0.15u

* source nodes to the rails until phi2 starts, in cycles that amplify
* They would otherwise droop towards the bias levels while S2 is open, by more the longer trk stays low.
xmpre srct preb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnre srcb pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output reset to vcm, bootstrapped from the output side
xrstp outp vcm phi1 phi1b vdd vss boot_switch w=1u
xrstn outn vcm phi1 phi1b vdd vss boot_switch w=1u

* gate reset to the replica bias, released early
xgrpa gpa vbp phi1e phi1eb vdd vss boot_switch w=2u
xgrna gna vbn phi1e phi1eb vdd vss boot_switch w=2u
xgrpb gpb vbp phi1e phi1eb vdd vss boot_switch w=2u
xgrnb gnb vbn phi1e phi1eb vdd vss boot_switch w=2u

* input track and input short, bootstrapped because the inputs may sit anywhere between the rails
xtrp inp xp phi1 phi1b vdd vss boot_switch w=5u
xtrn inn xn phi1 phi1b vdd vss boot_switch w=5u
xsh xp xn phi2 phi2b vdd vss boot_switch w=3u

* track charge dummies, on while the track switches are off
* The outer plates float in phi2, so the channel and overlap charge that the track switches leave
* there reaches all four gates. Each dummy takes it back as phi1b rises. Its gate swings only to
* vdd against the bootstrapped gate of the switch, so it is 1.5 times, not half, the switch width.
xdtp xp phi1b xp vss sg13_lv_nmos w=7.5u l=0.13u ng=2 as=1.988p ad=1.988p ps=12.31u pd=12.31u
xdtn xn phi1b xn vss sg13_lv_nmos w=7.5u l=0.13u ng=2 as=1.988p ad=1.988p ps=12.31u pd=12.31u

* estimated wire loads between the blocks; the core's own come from its extraction
xcwvctl vctl vss cparasitic c=5f
xcwvbn vbn vss cparasitic c=20f
xcwvbp vbp vss cparasitic c=20f
xcwvcm vcm vss cparasitic c=20f
xcwphi1 phi1 vss cparasitic c=30f
xcwphi1b phi1b vss cparasitic c=30f
xcwphi1e phi1e vss cparasitic c=30f
xcwphi1eb phi1eb vss cparasitic c=30f
xcwphi2 phi2 vss cparasitic c=30f
xcwphi2b phi2b vss cparasitic c=30f
xcwpre pre vss cparasitic c=10f
xcwpreb preb vss cparasitic c=10f
.ends godfia
