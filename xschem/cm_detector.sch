v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vctl}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=phi1}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=phi1e}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=phi2}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=phi2b}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=vss}
T {cm_detector} -400 -660 0 0 0.4 0.4 {}
T {sense capacitors} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -560 0 0 {name=CDP model=cap_cmim w=4.082u l=4.082u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l11 sig_type=std_logic lab=sns}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l12 sig_type=std_logic lab=outp}
T {25 fF: small load on the output, sense node on the top plate} 60 -570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 -560 0 0 {name=CDN model=cap_cmim w=4.082u l=4.082u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -590 0 1 {name=l13 sig_type=std_logic lab=sns}
C {devices/lab_pin.sym} 250 -530 0 1 {name=l14 sig_type=std_logic lab=outn}
T {matched to CDP} 310 -570 0 0 0.25 0.25 {}
T {sense reset and track} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l15 sig_type=std_logic lab=sns}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l17 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l18 sig_type=std_logic lab=vss}
T {resets the sense node to vss until phi1e falls, before the output reset opens,\nso the outputs' turn-off step is sensed too; rail-side, so a plain nmos conducts} 90 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l19 sig_type=std_logic lab=sns}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l20 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l21 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l22 sig_type=std_logic lab=vss}
T {tracks in phi2 and holds the change at its end} 90 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -260 0 0 {name=CH model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l23 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {30 fF, large against the switch charge} 760 -270 0 0 0.25 0.25 {}
T {transconductor} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MTL l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=2.65p ps=16.06u pd=16.06u}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l26 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {five pmos replica units, about 9 uA at tt. The pair integrates only\nin phi2, so it needs 2.5 times the current of an always-on integrator} 90 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 190 0 1 {name=l34 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l35 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 20 160 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {4 um2 for about 2 mV of offset} 90 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 130 0 1 {name=l37 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 620 190 0 1 {name=l38 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 580 160 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 160 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {reference side, gate at the sense reset level} 690 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MM1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 20 250 0 1 {name=l41 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 310 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 280 0 0 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 280 0 1 {name=l44 sig_type=std_logic lab=vss}
T {mirror diode, long for matching} 90 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=MM2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 620 250 0 1 {name=l45 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} 620 310 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 280 0 0 {name=l47 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 280 0 1 {name=l48 sig_type=std_logic lab=vss}
T {mirror output drives the loop filter} 690 270 0 0 0.25 0.25 {}
T {loop filter} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 460 0 0 {name=CCTL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 430 0 1 {name=l49 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 0 490 0 1 {name=l50 sig_type=std_logic lab=vss}
T {600 fF, sets the per-cycle loop gain with the tail current,\nfor 8 to 11% overshoot} 60 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=MT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l51 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l52 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l53 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l54 sig_type=std_logic lab=vss}
T {passes the held change on in phi1, so the\ntransconductor never sees the tracking in phi2} 1290 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -260 0 0 {name=CH2 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -290 0 1 {name=l55 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matched to CH} 1960 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_MSA_0 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_MSA_1 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_MSA_2 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_MSA_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 320 570 0 1 {name=l_MSB_0 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} 280 600 0 0 {name=l_MSB_1 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 320 630 0 1 {name=l_MSB_2 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 320 600 0 1 {name=l_MSB_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 620 570 0 1 {name=l_MSC_0 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 580 600 0 0 {name=l_MSC_1 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 620 630 0 1 {name=l_MSC_2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 600 0 1 {name=l_MSC_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MSD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 920 570 0 1 {name=l_MSD_0 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} 880 600 0 0 {name=l_MSD_1 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 920 630 0 1 {name=l_MSD_2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 600 0 1 {name=l_MSD_3 sig_type=std_logic lab=vss}
T {output branch onto vctl in an amplified phi2, folded onto the mirror diode otherwise,\nso the tail never switches and vctl moves once per amplification.\nMinimum switches keep the charge passed while phi2 and phi2b cross small} -90 450 0 0 0.25 0.25 {}
