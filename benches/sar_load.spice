* SAR sampling network for the benches
* Each side tracks the output through a transmission gate while smp is high, holds on 500 fF, and
* is returned to vcm late in phi1 by a second gate, as the DAC of a SAR does after its conversion.
.subckt sar_load outp outn sarp sarn smp smpb rst rstb vcm vdd vss
xtp outp smp sarp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtpp outp smpb sarp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtn outn smp sarn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtnp outn smpb sarn vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcp sarp vss cap_cmim w=18.257u l=18.257u
xcn sarn vss cap_cmim w=18.257u l=18.257u
xrp sarp rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpp sarp rstb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrn sarn rst vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnp sarn rstb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sar_load
