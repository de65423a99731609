* plain inverter peer
* Pseudo-differential pair of CMOS inverters at the core's channel length, AC coupled through
* cap_cmim and self-biased at the trip point through a long nmos. The width scale sets the current,
* which the bench matches to the amplifier's average current.
.subckt peer inp inn outp outn vdd vss scale=1
xcp gp inp cap_cmim w=25.8u l=25.8u
xcn gn inn cap_cmim w=25.8u l=25.8u
xpp outp gp vdd vdd sg13_lv_pmos w={2u*scale} l=0.3u ng=1 as={2u*scale*0.34u} ad={2u*scale*0.34u} ps={2*(2u*scale+0.34u)} pd={2*(2u*scale+0.34u)}
xnp outp gp vss vss sg13_lv_nmos w={1u*scale} l=0.3u ng=1 as={1u*scale*0.34u} ad={1u*scale*0.34u} ps={2*(1u*scale+0.34u)} pd={2*(1u*scale+0.34u)}
xpn outn gn vdd vdd sg13_lv_pmos w={2u*scale} l=0.3u ng=1 as={2u*scale*0.34u} ad={2u*scale*0.34u} ps={2*(2u*scale+0.34u)} pd={2*(2u*scale+0.34u)}
xnn outn gn vss vss sg13_lv_nmos w={1u*scale} l=0.3u ng=1 as={1u*scale*0.34u} ad={1u*scale*0.34u} ps={2*(1u*scale+0.34u)} pd={2*(1u*scale+0.34u)}
xfp outp vdd gp vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn outn vdd gn vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends peer
