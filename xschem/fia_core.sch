v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=xn}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=gpa}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=gna}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=gpb}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=gnb}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=srct}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=srcb}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=ctop}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=cbot}
C {devices/ipin.sym} -400 -320 0 0 {name=p15 lab=g1}
C {devices/ipin.sym} -400 -300 0 0 {name=p16 lab=g2}
C {devices/ipin.sym} -400 -280 0 0 {name=p17 lab=g3}
C {devices/ipin.sym} -400 -260 0 0 {name=p18 lab=g4}
T {fia_core} -400 -660 0 0 0.4 0.4 {}
T {inverters} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MPA l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=13.36p ps=75.34u pd=75.34u}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l19 sig_type=std_logic lab=srct}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l20 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l21 sig_type=std_logic lab=gpa}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {32 units of 2u/0.3u, the pmos replica unit; sets start current and gain} 90 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -460 0 0 {name=MNA l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.68p ps=39.34u pd=39.34u}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l24 sig_type=std_logic lab=srcb}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l25 sig_type=std_logic lab=gna}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l26 sig_type=std_logic lab=vss}
T {32 units of 1u/0.3u, the nmos replica unit} 90 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPB l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=13.36p ps=75.34u pd=75.34u}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l27 sig_type=std_logic lab=srct}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l28 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l29 sig_type=std_logic lab=gpb}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {matched to MPA} 90 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MNB l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.68p ad=6.68p ps=39.34u pd=39.34u}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l32 sig_type=std_logic lab=srcb}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l33 sig_type=std_logic lab=gnb}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l34 sig_type=std_logic lab=vss}
T {matched to MNA} 90 -250 0 0 0.25 0.25 {}
T {input capacitors} 700 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 -560 0 0 {name=CPA model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -590 0 1 {name=l35 sig_type=std_logic lab=gpa}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l36 sig_type=std_logic lab=xp}
T {1 pF: gate-node kT/C and 0.9 coupling against the gate load} 760 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -460 0 0 {name=CNA model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -490 0 1 {name=l37 sig_type=std_logic lab=gna}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l38 sig_type=std_logic lab=xp}
T {same as CPA} 760 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -340 0 0 {name=CPB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l39 sig_type=std_logic lab=gpb}
C {devices/lab_pin.sym} 700 -310 0 1 {name=l40 sig_type=std_logic lab=xn}
T {same as CPA} 760 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -240 0 0 {name=CNB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l41 sig_type=std_logic lab=gnb}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l42 sig_type=std_logic lab=xn}
T {same as CPA} 760 -250 0 0 0.25 0.25 {}
T {reservoir base} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=CB1 model=cap_cmim w=8.98u l=8.98u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l43 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l44 sig_type=std_logic lab=cbot}
T {base 0.242 pF in two anti-parallel halves, lowest setting} 60 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=CB2 model=cap_cmim w=8.98u l=8.98u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 1 {name=l45 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 0 90 0 1 {name=l46 sig_type=std_logic lab=ctop}
T {second half of the base} 60 50 0 0 0.25 0.25 {}
T {segment 1} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CS1A model=cap_cmim w=6.16u l=6.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l47 sig_type=std_logic lab=s1t}
C {devices/lab_pin.sym} 0 270 0 1 {name=l48 sig_type=std_logic lab=s1b}
T {0.114 pF, from the whole-circuit gain sweep} 60 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 240 0 0 {name=CS1B model=cap_cmim w=6.16u l=6.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 210 0 1 {name=l49 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 250 270 0 1 {name=l50 sig_type=std_logic lab=s1t}
T {anti-parallel half} 310 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 240 0 0 {name=MS1T l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 520 210 0 1 {name=l51 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 520 270 0 1 {name=l52 sig_type=std_logic lab=s1t}
C {devices/lab_pin.sym} 480 240 0 0 {name=l53 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 520 240 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {rail-side switch, Ron small against the segment drain current} 590 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MS1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 520 330 0 1 {name=l55 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 520 390 0 1 {name=l56 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 480 360 0 0 {name=l57 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 520 360 0 1 {name=l58 sig_type=std_logic lab=vss}
T {rail-side switch} 590 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 240 0 0 {name=MT1T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 210 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 270 0 1 {name=l60 sig_type=std_logic lab=s1t}
C {devices/lab_pin.sym} 1130 240 0 0 {name=l61 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1170 240 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {tie-off, carries no signal current} 1240 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 360 0 0 {name=MT1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 330 0 1 {name=l63 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1170 390 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 360 0 0 {name=l65 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1170 360 0 1 {name=l66 sig_type=std_logic lab=vss}
T {tie-off} 1240 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 240 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l68 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l69 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {local enable inverter} 1790 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l71 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l73 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1720 360 0 1 {name=l74 sig_type=std_logic lab=vss}
T {local enable inverter} 1790 350 0 0 0.25 0.25 {}
T {segment 2} 0 490 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 570 0 0 {name=CS2A model=cap_cmim w=8.35u l=8.35u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 540 0 1 {name=l75 sig_type=std_logic lab=s2t}
C {devices/lab_pin.sym} 0 600 0 1 {name=l76 sig_type=std_logic lab=s2b}
T {0.209 pF, from the whole-circuit gain sweep} 60 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 570 0 0 {name=CS2B model=cap_cmim w=8.35u l=8.35u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 540 0 1 {name=l77 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 250 600 0 1 {name=l78 sig_type=std_logic lab=s2t}
T {anti-parallel half} 310 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 570 0 0 {name=MS2T l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 520 540 0 1 {name=l79 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 520 600 0 1 {name=l80 sig_type=std_logic lab=s2t}
C {devices/lab_pin.sym} 480 570 0 0 {name=l81 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 520 570 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {rail-side switch, Ron small against the segment drain current} 590 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 690 0 0 {name=MS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 520 660 0 1 {name=l83 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 520 720 0 1 {name=l84 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 480 690 0 0 {name=l85 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 520 690 0 1 {name=l86 sig_type=std_logic lab=vss}
T {rail-side switch} 590 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 570 0 0 {name=MT2T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 540 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 600 0 1 {name=l88 sig_type=std_logic lab=s2t}
C {devices/lab_pin.sym} 1130 570 0 0 {name=l89 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1170 570 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {tie-off, carries no signal current} 1240 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 690 0 0 {name=MT2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 660 0 1 {name=l91 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1170 720 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 690 0 0 {name=l93 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1170 690 0 1 {name=l94 sig_type=std_logic lab=vss}
T {tie-off} 1240 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 570 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l96 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l97 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {local enable inverter} 1790 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 690 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l99 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l101 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l102 sig_type=std_logic lab=vss}
T {local enable inverter} 1790 680 0 0 0.25 0.25 {}
T {segment 3} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CS3A model=cap_cmim w=12.04u l=12.04u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l103 sig_type=std_logic lab=s3t}
C {devices/lab_pin.sym} 0 930 0 1 {name=l104 sig_type=std_logic lab=s3b}
T {0.435 pF, from the whole-circuit gain sweep} 60 890 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 900 0 0 {name=CS3B model=cap_cmim w=12.04u l=12.04u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 870 0 1 {name=l105 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 250 930 0 1 {name=l106 sig_type=std_logic lab=s3t}
T {anti-parallel half} 310 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MS3T l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 520 870 0 1 {name=l107 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 520 930 0 1 {name=l108 sig_type=std_logic lab=s3t}
C {devices/lab_pin.sym} 480 900 0 0 {name=l109 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 520 900 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {rail-side switch, Ron small against the segment drain current} 590 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1020 0 0 {name=MS3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 520 990 0 1 {name=l111 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 520 1050 0 1 {name=l112 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 480 1020 0 0 {name=l113 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 520 1020 0 1 {name=l114 sig_type=std_logic lab=vss}
T {rail-side switch} 590 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 900 0 0 {name=MT3T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 870 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 930 0 1 {name=l116 sig_type=std_logic lab=s3t}
C {devices/lab_pin.sym} 1130 900 0 0 {name=l117 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1170 900 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {tie-off, carries no signal current} 1240 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1020 0 0 {name=MT3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 990 0 1 {name=l119 sig_type=std_logic lab=s3b}
C {devices/lab_pin.sym} 1170 1050 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 1020 0 0 {name=l121 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 1170 1020 0 1 {name=l122 sig_type=std_logic lab=vss}
T {tie-off} 1240 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l124 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l125 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {local enable inverter} 1790 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1020 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1720 990 0 1 {name=l127 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 1720 1050 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1020 0 0 {name=l129 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1720 1020 0 1 {name=l130 sig_type=std_logic lab=vss}
T {local enable inverter} 1790 1010 0 0 0.25 0.25 {}
T {segment 4} 0 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1230 0 0 {name=CS4A model=cap_cmim w=19.32u l=19.32u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1200 0 1 {name=l131 sig_type=std_logic lab=s4t}
C {devices/lab_pin.sym} 0 1260 0 1 {name=l132 sig_type=std_logic lab=s4b}
T {1.12 pF, from the whole-circuit gain sweep} 60 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 1230 0 0 {name=CS4B model=cap_cmim w=19.32u l=19.32u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 1200 0 1 {name=l133 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 250 1260 0 1 {name=l134 sig_type=std_logic lab=s4t}
T {anti-parallel half} 310 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1230 0 0 {name=MS4T l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l135 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 520 1260 0 1 {name=l136 sig_type=std_logic lab=s4t}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l137 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {rail-side switch, Ron small against the segment drain current} 590 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=MS4B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 520 1320 0 1 {name=l139 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 520 1380 0 1 {name=l140 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l141 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l142 sig_type=std_logic lab=vss}
T {rail-side switch} 590 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1230 0 0 {name=MT4T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 1200 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 1260 0 1 {name=l144 sig_type=std_logic lab=s4t}
C {devices/lab_pin.sym} 1130 1230 0 0 {name=l145 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1170 1230 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {tie-off, carries no signal current} 1240 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1350 0 0 {name=MT4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1170 1320 0 1 {name=l147 sig_type=std_logic lab=s4b}
C {devices/lab_pin.sym} 1170 1380 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 1350 0 0 {name=l149 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 1170 1350 0 1 {name=l150 sig_type=std_logic lab=vss}
T {tie-off} 1240 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1230 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1260 0 1 {name=l152 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l153 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {local enable inverter} 1790 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1350 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l155 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 1720 1380 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1350 0 0 {name=l157 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1720 1350 0 1 {name=l158 sig_type=std_logic lab=vss}
T {local enable inverter} 1790 1340 0 0 0.25 0.25 {}
