v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param w=1u}
E {}

T {Bootstrapped nmos switch} 0 -360 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -260 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 -230 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 -200 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -170 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -110 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 l=0.13u w=\{w\} ng=\{(floor((w-1n)/5u)+1)\} m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{(w/(floor((w-1n)/5u)+1))*(0.34u+(((floor((w-1n)/5u)+1)-1)/2)*0.38u)\} ad=\{(w/(floor((w-1n)/5u)+1))*(0.34u+(((floor((w-1n)/5u)+1)-1)/2)*0.38u)\} ps=\{2*((w/(floor((w-1n)/5u)+1))*(((floor((w-1n)/5u)+1)-1)/2+1)+0.34u+(((floor((w-1n)/5u)+1)-1)/2)*0.38u)\} pd=\{2*((w/(floor((w-1n)/5u)+1))*(((floor((w-1n)/5u)+1)-1)/2+1)+0.34u+(((floor((w-1n)/5u)+1)-1)/2)*0.38u)\}}
T {main switch, w per instance, about 1.8 kohm um\nat ss_cold with a at vdd, fingers of at most 5 um} 360 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {lifts the capacitor bottom to a,\nsmall because it only carries the\ngate charge} 710 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {recharges the capacitor while off,\nthrough M17, bulk on top} 1060 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {connects top to gate when on,\nwide enough that the gate rises\nbefore the bottom plate does} 1410 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {resets the bottom plate, in series\nwith M12, kept small} 360 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {starts turn-on: pulls pgate\ndown to bottom, minimum} 710 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {holds pgate at bottom while on,\nM6 loses its drive near vdd, minimum} 1060 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 100 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {lifts pgate to vdd while off,\nminimum} 1410 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {cascode of the gate pull-down,\nkeeps M8 within vdd} 360 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {gate pull-down, sized with M7\nfor turn-off inside the 0.5 ns gap} 710 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {holds stack at vdd while on so\nM7 never sees more than vdd, minimum} 1060 350 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1350 400 0 0 {name=C1 model=cap_cmim w=\{sqrt(14p+9u*w)\} l=\{sqrt(14p+9u*w)\} m=1 spiceprefix=X}
T {bootstrap capacitor, 21 fF plus 13.5 fF per um of w,\nso the gate sits 0.95 V above a at ss_cold\n(1.19 V at ff_hot, never above vdd)} 1410 350 0 0 0.18 0.18 {}
T {Bootstrap exception: while on, the gate reaches a + 1.19 V (2.4 V at ff_hot), so M1, M5 and M9 see up to 2.4 V\nfrom gate to bulk and M7 the same from drain to bulk. Every gate-source and gate-drain voltage stays within vdd,\nand every drain-source voltage but M2's: bot2 floats below vss while on, so with a near vdd M2 holds more than vdd.\nThe n-wells of M3 and M4 sit on top, which follows the gate.} 0 560 0 0 0.2 0.2 {}
T {The .param line in the spice attribute gives the default of w.\nThe top-level netlister writes no parameters on the .subckt line,\nand ngspice lets an instance line override this .param value.} 0 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 -230 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 630 -200 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 670 -170 0 1 {name=l7 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 670 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l12 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l16 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 70 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 630 100 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 670 130 0 1 {name=l23 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 670 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 980 100 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l27 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1370 130 0 1 {name=l31 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 370 0 1 {name=l37 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 630 400 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 670 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l43 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1350 370 0 1 {name=l45 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1350 430 0 1 {name=l46 sig_type=std_logic lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {releases the bottom-plate reset only after\nthe delayed enb, so the gate is low first} 360 750 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 320 770 0 1 {name=l47 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 280 800 0 0 {name=l48 sig_type=std_logic lab=enbd}
C {devices/lab_pin.sym} 320 830 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 800 0 0 {name=M13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {delay, long channel for\nabout 0.2 ns at tt} 710 750 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 670 770 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 800 0 0 {name=l52 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 670 830 0 1 {name=l53 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 670 800 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {delay, long channel} 1060 750 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 800 0 0 {name=l56 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 800 0 0 {name=M15 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {delay, long channel} 1410 750 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1370 770 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l60 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l61 sig_type=std_logic lab=enbd}
C {devices/lab_pin.sym} 1370 800 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M16 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {delay, long channel} 360 1050 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l63 sig_type=std_logic lab=enbd}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l64 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1100 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {lets M3 recharge the top only after\nthe delay, so the top does not pull\nthe bottom and a while M5 conducts;\nbulk on top like M3} 710 1050 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 670 1070 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 1100 0 0 {name=l68 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 670 1130 0 1 {name=l69 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 670 1100 0 1 {name=l70 sig_type=std_logic lab=top}
T {Turn-off order: the gate discharges through M7 and M8 first. The capacitor is recharged\n(M2 with M12, M3 with M17) only after the delayed enb, once M5 and M1 are off, so the\nrecharge draws no charge from a or b.} 0 1260 0 0 0.2 0.2 {}
