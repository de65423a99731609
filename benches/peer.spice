* Plain inverter peer for the single-ended supply rejection bench
* Pseudo-differential pair of CMOS inverters at the core's channel length, AC coupled through
* cap_cmim and self-biased at the trip point through a long nmos. The finger count nf sets the
* current, which the bench matches to the amplifier's average current.
.subckt peer inp inn outp outn vdd vss nf=8
xcp gp inp cap_cmim w=25.8u l=25.8u
xcn gn inn cap_cmim w=25.8u l=25.8u
xpp outp gp vdd vdd sg13_lv_pmos w={2u*nf} l=0.3u ng={nf} as={2u*(0.34u+(nf-1)/2*0.38u)} ad={2u*(0.34u+(nf-1)/2*0.38u)} ps={2*(2u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(2u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
xnp outp gp vss vss sg13_lv_nmos w={1u*nf} l=0.3u ng={nf} as={1u*(0.34u+(nf-1)/2*0.38u)} ad={1u*(0.34u+(nf-1)/2*0.38u)} ps={2*(1u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(1u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
xpn outn gn vdd vdd sg13_lv_pmos w={2u*nf} l=0.3u ng={nf} as={2u*(0.34u+(nf-1)/2*0.38u)} ad={2u*(0.34u+(nf-1)/2*0.38u)} ps={2*(2u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(2u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
xnn outn gn vss vss sg13_lv_nmos w={1u*nf} l=0.3u ng={nf} as={1u*(0.34u+(nf-1)/2*0.38u)} ad={1u*(0.34u+(nf-1)/2*0.38u)} ps={2*(1u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)} pd={2*(1u*((nf-1)/2+1)+0.34u+(nf-1)/2*0.38u)}
xfp outp vdd gp vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn outn vdd gn vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends peer
