v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {* Start the precharge chain in its idle state. From an all-zero guess the operating point met a singular matrix.
* Guess the divider at its 1.2 V ratios. With 40 pF on div, gain and se_psrr at ss_cold met a singular matrix at tap without it.
.nodeset v(pre)=0 v(rdb)=0 v(div)=0.9 v(vcm)=0.6 v(tap)=0.3 v(topd)=0.9 v(botd)=0.9}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=vctl}
C {opin.sym} -200 -360 0 0 {name=p2 lab=vbn}
C {opin.sym} -200 -320 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
T {beta-multiplier reference} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.43p ad=2.43p ps=17.86u pd=17.86u}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {12 x 1u/1u, 0.25 uA a finger} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=1u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.43p ad=2.43p ps=17.86u pd=17.86u}
C {lab_pin.sym} 270 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 30 0 1 {name=l21 sig_type=std_logic lab=vp}
C {lab_pin.sym} 230 0 0 0 {name=l22 sig_type=std_logic lab=vp}
C {lab_pin.sym} 270 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {matches MP1} 190 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN1 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {lab_pin.sym} 20 220 0 1 {name=l26 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 280 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l28 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 250 0 1 {name=l29 sig_type=std_logic lab=vss}
T {4 x 1u/1u, 0.75 uA a finger} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=MN2 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.19p ad=3.19p ps=23.38u pd=23.38u}
C {lab_pin.sym} 270 220 0 1 {name=l32 sig_type=std_logic lab=vp}
C {lab_pin.sym} 270 280 0 1 {name=l33 sig_type=std_logic lab=nres}
C {lab_pin.sym} 230 250 0 0 {name=l34 sig_type=std_logic lab=vn}
C {lab_pin.sym} 270 250 0 1 {name=l35 sig_type=std_logic lab=vss}
T {K = 4 against MN1} 190 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 450 0 0 {name=R1 w=1u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 270 420 0 0 {name=l38 sig_type=std_logic lab=nres}
C {lab_pin.sym} 270 480 0 0 {name=l39 sig_type=std_logic lab=vss}
T {22 kohm sets Iref near 3 uA at tt} 210 495 0 0 0.2 0.2 {}
T {start-up} 540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MS1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 620 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l44 sig_type=std_logic lab=start}
C {lab_pin.sym} 580 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.15 uA} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MS2 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {lab_pin.sym} 620 220 0 1 {name=l49 sig_type=std_logic lab=start}
C {lab_pin.sym} 620 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l51 sig_type=std_logic lab=vn}
C {lab_pin.sym} 620 250 0 1 {name=l52 sig_type=std_logic lab=vss}
T {copies MN1, pulls start low} 540 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 250 0 0 {name=MS3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 870 220 0 1 {name=l55 sig_type=std_logic lab=vp}
C {lab_pin.sym} 870 280 0 1 {name=l56 sig_type=std_logic lab=vn}
C {lab_pin.sym} 830 250 0 0 {name=l57 sig_type=std_logic lab=start}
C {lab_pin.sym} 870 250 0 1 {name=l58 sig_type=std_logic lab=vss}
T {kicks the mirror when start is high} 790 295 0 0 0.2 0.2 {}
T {fixed shares and steering tail} 1090 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 0 0 0 {name=MP3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1170 -30 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 30 0 1 {name=l63 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1130 0 0 0 {name=l64 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1170 0 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {Iref/96 into the nmos replica,\nthe floor of the steering range} 1090 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4 l=1u w=36u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.99p ad=6.99p ps=51.54u pd=51.54u}
C {lab_pin.sym} 1420 -30 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l70 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1420 0 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {3 Iref as steered tail, so that the loop\ncan hold the midpoint 100 mV off} 1340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 250 0 0 {name=MN3 l=8u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.112p ad=0.112p ps=1.34u pd=1.34u}
C {lab_pin.sym} 1170 220 0 1 {name=l74 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1170 280 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 250 0 0 {name=l76 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1170 250 0 1 {name=l77 sig_type=std_logic lab=vss}
T {Iref/96 out of the pmos replica} 1090 295 0 0 0.2 0.2 {}
T {steering pair against the divider tap} 1640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MP5 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {lab_pin.sym} 1720 -30 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 30 0 1 {name=l82 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1680 0 0 0 {name=l83 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1720 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {deep weak inversion, narrow range} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=MP6 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {lab_pin.sym} 1970 -30 0 1 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1970 30 0 1 {name=l88 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1930 0 0 0 {name=l89 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1970 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {matches MP5} 1890 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 220 0 1 {name=l93 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1720 280 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 250 0 0 {name=l95 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1720 250 0 1 {name=l96 sig_type=std_logic lab=vss}
T {1:1 mirror of the vctl side} 1640 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 250 0 0 {name=MN5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1970 220 0 1 {name=l99 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1970 280 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1930 250 0 0 {name=l101 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1970 250 0 1 {name=l102 sig_type=std_logic lab=vss}
T {matches MN4} 1890 295 0 0 0.2 0.2 {}
T {core replicas, unloaded} 2190 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MP7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2270 -30 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 30 0 1 {name=l107 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2230 0 0 0 {name=l108 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2270 0 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {one core pmos unit} 2190 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 250 0 0 {name=MN6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2270 220 0 1 {name=l112 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2270 280 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2230 250 0 0 {name=l114 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2270 250 0 1 {name=l115 sig_type=std_logic lab=vss}
T {one core nmos unit} 2190 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2550 0 0 0 {name=C1 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 2550 -30 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 30 0 0 {name=l119 sig_type=std_logic lab=vbp}
T {4.5 pF, halves the jump of a gate step} 2490 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2550 250 0 0 {name=C2 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 2550 220 0 0 {name=l122 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2550 280 0 0 {name=l123 sig_type=std_logic lab=vss}
T {4.5 pF, halves the jump of a gate step} 2490 295 0 0 0.2 0.2 {}
T {vcm divider, tap at vdd/4} 2790 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2850 0 0 0 {name=R2 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 -30 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2850 30 0 0 {name=l128 sig_type=std_logic lab=div}
T {30 kohm each, 10 uA} 2790 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2850 150 0 0 {name=R3 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 120 0 0 {name=l131 sig_type=std_logic lab=div}
C {lab_pin.sym} 2850 180 0 0 {name=l132 sig_type=std_logic lab=vcm}
T {30 kohm} 2790 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2850 300 0 0 {name=R4 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 270 0 0 {name=l135 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2850 330 0 0 {name=l136 sig_type=std_logic lab=tap}
T {30 kohm} 2790 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2850 450 0 0 {name=R5 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 420 0 0 {name=l139 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2850 480 0 0 {name=l140 sig_type=std_logic lab=vss}
T {30 kohm} 2790 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=C3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l143 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3100 30 0 0 {name=l144 sig_type=std_logic lab=vss}
T {5 pF each, 250 kHz} 3040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=C4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l147 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3300 30 0 0 {name=l148 sig_type=std_logic lab=vss}
T {5 pF each, 250 kHz} 3240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 250 0 0 {name=C5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 220 0 0 {name=l151 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3100 280 0 0 {name=l152 sig_type=std_logic lab=vss}
T {5 pF each, 250 kHz} 3040 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 250 0 0 {name=C6 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 220 0 0 {name=l155 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3300 280 0 0 {name=l156 sig_type=std_logic lab=vss}
T {5 pF each, 250 kHz} 3240 295 0 0 0.2 0.2 {}
T {sink cascode: lv nmos DIBL gave a 35% mirror error at the vbp drain voltage} 1090 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 600 0 0 {name=MP8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1170 570 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 630 0 1 {name=l161 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1130 600 0 0 {name=l162 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1170 600 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {Iref/12 into the diode stack} 1090 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 850 0 0 {name=MN7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1170 820 0 1 {name=l166 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1170 880 0 1 {name=l167 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1130 850 0 0 {name=l168 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1170 850 0 1 {name=l169 sig_type=std_logic lab=vss}
T {two stacked diodes hold sink near vn} 1090 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1100 0 0 {name=MN8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1170 1070 0 1 {name=l172 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1170 1130 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 1100 0 0 {name=l174 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1170 1100 0 1 {name=l175 sig_type=std_logic lab=vss}
T {lower diode of the stack} 1090 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=MN9 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {lab_pin.sym} 1420 820 0 1 {name=l178 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1420 880 0 1 {name=l179 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1380 850 0 0 {name=l180 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1420 850 0 1 {name=l181 sig_type=std_logic lab=vss}
T {cascode, same density as MN7} 1340 895 0 0 0.2 0.2 {}
T {vbn drive: output diode, current comparison, pull-up and pull-down boost} 3590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 250 0 0 {name=MN10 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.53p ad=0.53p ps=4.06u pd=4.06u}
C {lab_pin.sym} 3670 220 0 1 {name=l301 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3670 280 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3630 250 0 0 {name=l303 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3670 250 0 1 {name=l304 sig_type=std_logic lab=vss}
T {two replica units, twice the replica current at rest} 3590 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 0 0 0 {name=MP10 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3670 30 0 1 {name=l305 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3670 -30 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3630 0 0 0 {name=l307 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 3670 0 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {pull-up, near off at rest,\nhundreds of uA with pgn low} 3590 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 250 0 0 {name=MN11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3920 220 0 1 {name=l309 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3920 280 0 1 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 250 0 0 {name=l311 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3920 250 0 1 {name=l312 sig_type=std_logic lab=vss}
T {senses vbn} 3840 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 250 0 0 {name=MN12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4170 220 0 1 {name=l313 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 4170 280 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4130 250 0 0 {name=l315 sig_type=std_logic lab=refn}
C {lab_pin.sym} 4170 250 0 1 {name=l316 sig_type=std_logic lab=vss}
T {matches MN11, senses refn} 4090 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MP11 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3920 30 0 1 {name=l317 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3920 -30 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l319 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3920 0 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {density of MP10, so sn sits at pgn} 3840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4150 0 0 0 {name=MP12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4170 30 0 1 {name=l321 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 4170 -30 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4130 0 0 0 {name=l323 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4170 0 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {matches MP11} 4090 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MP16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4420 30 0 1 {name=l325 sig_type=std_logic lab=qn}
C {lab_pin.sym} 4420 -30 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 0 0 0 {name=l327 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4420 0 0 1 {name=l328 sig_type=std_logic lab=vdd}
T {matches MP11} 4340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 250 0 0 {name=MN16 l=2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 4420 220 0 1 {name=l329 sig_type=std_logic lab=qn}
C {lab_pin.sym} 4420 280 0 1 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 250 0 0 {name=l331 sig_type=std_logic lab=refn}
C {lab_pin.sym} 4420 250 0 1 {name=l332 sig_type=std_logic lab=vss}
T {1.5 x MN12 holds qn low\nwithin about 15 mV of balance} 4340 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 250 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4670 220 0 1 {name=l333 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4670 280 0 1 {name=l334 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4630 250 0 0 {name=l335 sig_type=std_logic lab=qn}
C {lab_pin.sym} 4670 250 0 1 {name=l336 sig_type=std_logic lab=vss}
T {pull-down boost} 4590 295 0 0 0.2 0.2 {}
T {vbp drive, the same with the polarities swapped} 4890 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 0 0 0 {name=MP13 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {lab_pin.sym} 4970 30 0 1 {name=l337 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4970 -30 0 1 {name=l338 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4930 0 0 0 {name=l339 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4970 0 0 1 {name=l340 sig_type=std_logic lab=vdd}
T {two replica units} 4890 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 250 0 0 {name=MN13 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4970 220 0 1 {name=l341 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4970 280 0 1 {name=l342 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4930 250 0 0 {name=l343 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 4970 250 0 1 {name=l344 sig_type=std_logic lab=vss}
T {pull-down} 4890 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=MP14 l=1.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 5220 30 0 1 {name=l345 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5220 -30 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 0 0 0 {name=l347 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5220 0 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {senses vbp} 5140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 0 0 0 {name=MP15 l=1.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 5470 30 0 1 {name=l349 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 5470 -30 0 1 {name=l350 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5430 0 0 0 {name=l351 sig_type=std_logic lab=refp}
C {lab_pin.sym} 5470 0 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {matches MP14, senses refp} 5390 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 250 0 0 {name=MN14 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 5220 220 0 1 {name=l353 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5220 280 0 1 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 250 0 0 {name=l355 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5220 250 0 1 {name=l356 sig_type=std_logic lab=vss}
T {density of MN13} 5140 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 250 0 0 {name=MN15 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 5470 220 0 1 {name=l357 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 5470 280 0 1 {name=l358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5430 250 0 0 {name=l359 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5470 250 0 1 {name=l360 sig_type=std_logic lab=vss}
T {matches MN14} 5390 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 250 0 0 {name=MN18 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 5720 220 0 1 {name=l361 sig_type=std_logic lab=qp}
C {lab_pin.sym} 5720 280 0 1 {name=l362 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5680 250 0 0 {name=l363 sig_type=std_logic lab=sp}
C {lab_pin.sym} 5720 250 0 1 {name=l364 sig_type=std_logic lab=vss}
T {matches MN14} 5640 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=MP18 l=1.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 5720 30 0 1 {name=l365 sig_type=std_logic lab=qp}
C {lab_pin.sym} 5720 -30 0 1 {name=l366 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5680 0 0 0 {name=l367 sig_type=std_logic lab=refp}
C {lab_pin.sym} 5720 0 0 1 {name=l368 sig_type=std_logic lab=vdd}
T {2.5 x MP15, wider than the\nn side against MN18 DIBL at ff_hot} 5640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5950 0 0 0 {name=MP19 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 5970 30 0 1 {name=l369 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 5970 -30 0 1 {name=l370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5930 0 0 0 {name=l371 sig_type=std_logic lab=qp}
C {lab_pin.sym} 5970 0 0 1 {name=l372 sig_type=std_logic lab=vdd}
T {pull-up boost} 5890 45 0 0 0.2 0.2 {}
T {vcm precharge after power-up} 6190 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6250 0 0 0 {name=MP22 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 6270 30 0 1 {name=l373 sig_type=std_logic lab=ready}
C {lab_pin.sym} 6270 -30 0 1 {name=l374 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6230 0 0 0 {name=l375 sig_type=std_logic lab=vp}
C {lab_pin.sym} 6270 0 0 1 {name=l376 sig_type=std_logic lab=vdd}
T {Iref/12 into C7} 6190 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6250 250 0 0 {name=C7 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 6250 220 0 0 {name=l377 sig_type=std_logic lab=ready}
C {lab_pin.sym} 6250 280 0 0 {name=l378 sig_type=std_logic lab=vss}
T {0.4 pF, precharge ends 1.03 us (ff_hot)\nto 2.57 us (ss_cold) after a 1 us ramp starts} 6190 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 0 0 0 {name=MP26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6520 30 0 1 {name=l379 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 6520 -30 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6480 0 0 0 {name=l381 sig_type=std_logic lab=ready}
C {lab_pin.sym} 6520 0 0 1 {name=l382 sig_type=std_logic lab=vdd}
T {four inverters,\nso the switches open within 1 ns} 6440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 250 0 0 {name=MN26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 6520 220 0 1 {name=l383 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 6520 280 0 1 {name=l384 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 250 0 0 {name=l385 sig_type=std_logic lab=ready}
C {lab_pin.sym} 6520 250 0 1 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6750 0 0 0 {name=MP27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6770 30 0 1 {name=l387 sig_type=std_logic lab=rd}
C {lab_pin.sym} 6770 -30 0 1 {name=l388 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6730 0 0 0 {name=l389 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 6770 0 0 1 {name=l390 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6750 250 0 0 {name=MN27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 6770 220 0 1 {name=l391 sig_type=std_logic lab=rd}
C {lab_pin.sym} 6770 280 0 1 {name=l392 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6730 250 0 0 {name=l393 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 6770 250 0 1 {name=l394 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MP23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 7020 30 0 1 {name=l395 sig_type=std_logic lab=pre}
C {lab_pin.sym} 7020 -30 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6980 0 0 0 {name=l397 sig_type=std_logic lab=rd}
C {lab_pin.sym} 7020 0 0 1 {name=l398 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 250 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7020 220 0 1 {name=l399 sig_type=std_logic lab=pre}
C {lab_pin.sym} 7020 280 0 1 {name=l400 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6980 250 0 0 {name=l401 sig_type=std_logic lab=rd}
C {lab_pin.sym} 7020 250 0 1 {name=l402 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7250 0 0 0 {name=MP24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 7270 30 0 1 {name=l403 sig_type=std_logic lab=preb}
C {lab_pin.sym} 7270 -30 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7230 0 0 0 {name=l405 sig_type=std_logic lab=pre}
C {lab_pin.sym} 7270 0 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7250 250 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 7270 220 0 1 {name=l407 sig_type=std_logic lab=preb}
C {lab_pin.sym} 7270 280 0 1 {name=l408 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7230 250 0 0 {name=l409 sig_type=std_logic lab=pre}
C {lab_pin.sym} 7270 250 0 1 {name=l410 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7500 0 0 0 {name=MP25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {lab_pin.sym} 7520 30 0 1 {name=l411 sig_type=std_logic lab=top}
C {lab_pin.sym} 7520 -30 0 1 {name=l412 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7480 0 0 0 {name=l413 sig_type=std_logic lab=preb}
C {lab_pin.sym} 7520 0 0 1 {name=l414 sig_type=std_logic lab=vdd}
T {header, twice the footer: its weaker\ndrive offsets its larger junction} 7440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7750 0 0 0 {name=R6 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7750 -30 0 0 {name=l415 sig_type=std_logic lab=top}
C {lab_pin.sym} 7750 30 0 0 {name=l416 sig_type=std_logic lab=vcm}
T {20 kohm, vcm within 1 mV at the end} 7690 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7750 250 0 0 {name=R7 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7750 220 0 0 {name=l417 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 7750 280 0 0 {name=l418 sig_type=std_logic lab=bot}
T {20 kohm} 7690 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 250 0 0 {name=MN25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 7520 220 0 1 {name=l419 sig_type=std_logic lab=bot}
C {lab_pin.sym} 7520 280 0 1 {name=l420 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7480 250 0 0 {name=l421 sig_type=std_logic lab=pre}
C {lab_pin.sym} 7520 250 0 1 {name=l422 sig_type=std_logic lab=vss}
T {footer} 7440 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6250 500 0 0 {name=MN28 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 6270 470 0 1 {name=l400 sig_type=std_logic lab=ready}
C {lab_pin.sym} 6270 530 0 1 {name=l401 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6230 500 0 0 {name=l402 sig_type=std_logic lab=start}
C {lab_pin.sym} 6270 500 0 1 {name=l403 sig_type=std_logic lab=vss}
T {holds ready low while the reference is off,\nso the precharge has one DC state} 6190 545 0 0 0.2 0.2 {}
T {second pole of the vcm filter on div} 3040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 600 0 0 {name=C8 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l1001 sig_type=std_logic lab=div}
C {lab_pin.sym} 3100 630 0 0 {name=l1002 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 600 0 0 {name=C9 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 570 0 0 {name=l1003 sig_type=std_logic lab=div}
C {lab_pin.sym} 3300 630 0 0 {name=l1004 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3500 600 0 0 {name=C10 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l1005 sig_type=std_logic lab=div}
C {lab_pin.sym} 3500 630 0 0 {name=l1006 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 600 0 0 {name=C11 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 570 0 0 {name=l1007 sig_type=std_logic lab=div}
C {lab_pin.sym} 3700 630 0 0 {name=l1008 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 850 0 0 {name=C12 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 820 0 0 {name=l1009 sig_type=std_logic lab=div}
C {lab_pin.sym} 3100 880 0 0 {name=l1010 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 850 0 0 {name=C13 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 820 0 0 {name=l1011 sig_type=std_logic lab=div}
C {lab_pin.sym} 3300 880 0 0 {name=l1012 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3500 850 0 0 {name=C14 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 820 0 0 {name=l1013 sig_type=std_logic lab=div}
C {lab_pin.sym} 3500 880 0 0 {name=l1014 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 850 0 0 {name=C15 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 820 0 0 {name=l1015 sig_type=std_logic lab=div}
C {lab_pin.sym} 3700 880 0 0 {name=l1016 sig_type=std_logic lab=vss}
T {5 pF each: with the vcm caps, 0.031 of a 1 MHz\nripple reaches vcm (0.128 with vcm's alone)} 3040 965 0 0 0.2 0.2 {}
T {div precharge, its own header and footer} 7990 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8050 0 0 0 {name=MP29 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {lab_pin.sym} 8070 30 0 1 {name=l1017 sig_type=std_logic lab=topd}
C {lab_pin.sym} 8070 -30 0 1 {name=l1018 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8030 0 0 0 {name=l1019 sig_type=std_logic lab=preb}
C {lab_pin.sym} 8070 0 0 1 {name=l1020 sig_type=std_logic lab=vdd}
T {as MP25; no path from div\nto vcm once both are off} 7990 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8050 250 0 0 {name=MN29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 8070 220 0 1 {name=l1021 sig_type=std_logic lab=botd}
C {lab_pin.sym} 8070 280 0 1 {name=l1022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8030 250 0 0 {name=l1023 sig_type=std_logic lab=pre}
C {lab_pin.sym} 8070 250 0 1 {name=l1024 sig_type=std_logic lab=vss}
T {as MN25} 7990 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8300 0 0 0 {name=R8 w=1u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 -30 0 0 {name=l1025 sig_type=std_logic lab=topd}
C {lab_pin.sym} 8300 30 0 0 {name=l1026 sig_type=std_logic lab=div}
T {10 kohm} 8240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8300 250 0 0 {name=R9 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8300 220 0 0 {name=l1027 sig_type=std_logic lab=div}
C {lab_pin.sym} 8300 280 0 0 {name=l1028 sig_type=std_logic lab=botd}
T {30 kohm: 1 to 3 with R8 holds div at\n3/4 vdd against R2 and R3} 8240 295 0 0 0.2 0.2 {}
