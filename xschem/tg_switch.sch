v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param wn=1u wp=1u}
E {}

T {Transmission-gate switch} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -160 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 -130 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 -100 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -70 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -10 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=0.13u w=\{wn\} ng=\{(floor((wn-1n)/5u)+1)\} m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{(wn/(floor((wn-1n)/5u)+1))*(0.34u+(((floor((wn-1n)/5u)+1)-1)/2)*0.38u)\} ad=\{(wn/(floor((wn-1n)/5u)+1))*(0.34u+(((floor((wn-1n)/5u)+1)-1)/2)*0.38u)\} ps=\{2*((wn/(floor((wn-1n)/5u)+1))*(((floor((wn-1n)/5u)+1)-1)/2+1)+0.34u+(((floor((wn-1n)/5u)+1)-1)/2)*0.38u)\} pd=\{2*((wn/(floor((wn-1n)/5u)+1))*(((floor((wn-1n)/5u)+1)-1)/2+1)+0.34u+(((floor((wn-1n)/5u)+1)-1)/2)*0.38u)\}}
T {nmos half, w = wn per instance, 0.15u where\nthe node sits within 0.4 V of vdd,\nsplit into fingers of at most 5 um} 360 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M2 l=0.13u w=\{wp\} ng=\{(floor((wp-1n)/5u)+1)\} m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{(wp/(floor((wp-1n)/5u)+1))*(0.34u+(((floor((wp-1n)/5u)+1)-1)/2)*0.38u)\} ad=\{(wp/(floor((wp-1n)/5u)+1))*(0.34u+(((floor((wp-1n)/5u)+1)-1)/2)*0.38u)\} ps=\{2*((wp/(floor((wp-1n)/5u)+1))*(((floor((wp-1n)/5u)+1)-1)/2+1)+0.34u+(((floor((wp-1n)/5u)+1)-1)/2)*0.38u)\} pd=\{2*((wp/(floor((wp-1n)/5u)+1))*(((floor((wp-1n)/5u)+1)-1)/2+1)+0.34u+(((floor((wp-1n)/5u)+1)-1)/2)*0.38u)\}}
T {pmos half, w = wp per instance, 0.15u where\nthe node sits within 0.4 V of vss,\nsplit into fingers of at most 5 um} 360 50 0 0 0.18 0.18 {}
T {Keep every finger at or below 5 um. A single sg13_lv_pmos finger of 28 um\nmodels at 20 kohm where 14 fingers of 2 um give 0.6 kohm (ss_cold, 0.68 V).} 0 290 0 0 0.2 0.2 {}
T {The .param line in the spice attribute gives the defaults of wn and wp.\nThe top-level netlister writes no parameters on the .subckt line,\nand ngspice lets an instance line override these .param values.} 0 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 70 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
