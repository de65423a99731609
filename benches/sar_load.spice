* SAR sampling network for the benches
* Each side tracks the output while smp is high, holds on 500 fF, and is returned to vcm late in
* phi1, as the DAC of a SAR does after its conversion. Every switch is bootstrapped, as a SAR's
* own switches are, because a plain transmission gate at mid-rail barely conducts at ss_cold.
.subckt sar_load outp outn sarp sarn smp smpb rst rstb vcm vdd vss

* own supply
* The switch drivers take their bootstrap charge from a supply of their own, so that the rail
* current of every bench, and the power figure, stay the amplifier's.
vsar sarvdd vss {vdd}

* track
xtp sarp outp smp smpb sarvdd vss boot_switch w=2u
xtn sarn outn smp smpb sarvdd vss boot_switch w=2u

* hold
xcp sarp vss cap_cmim w=18.257u l=18.257u
xcn sarn vss cap_cmim w=18.257u l=18.257u

* bleed to vcm
* Both hold nodes float in the operating point, where leakage alone would set them (about 0.1 V
* at tt). The first return would then pull vcm down by about 25 mV, and vcm takes about a
* microsecond to recover. 1 Gohm starts them at vcm and moves a held sample by under 0.01%.
rbp sarp vcm 1g
rbn sarn vcm 1g

* return to vcm
xrp sarp vcm rst rstb sarvdd vss boot_switch w=2u
xrn sarn vcm rst rstb sarvdd vss boot_switch w=2u
.ends sar_load
