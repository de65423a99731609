* godfia single-ended rejection
.include $ROOT/circuits/fia_core.spice
.include $ROOT/circuits/tg_switch.spice
.include $ROOT/circuits/boot_switch.spice
.include $ROOT/circuits/phase_gen.spice
.include $ROOT/circuits/cm_detector.spice
.include $ROOT/circuits/gate_bias.spice
.include $ROOT/circuits/godfia.spice
.include $ROOT/benches/sar_load.spice
.include $ROOT/benches/peer.spice

* tone over cycles 20 to 59, ripple from cycle 60, recorded over cycles 63 to 102
* The gains come from a tone, not from held levels, because the AC-coupled peer has no DC gain.
.param vin_amp=10m vin_f=1meg vin_stop=1.5u vin_cm={vdd/2}
.param rip_amp=20m rip_f=1meg rip_start=1.5u vdd_start={vdd} t_ramp=1n
.param peer_scale=2
.include $ROOT/benches/harness.spice

* maximum gain
vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k
rtrk g_s trk 1k

* peer current sensed in its own branch
* The amplifier's current is the rail current less the peer's. A sense source in the amplifier's
* branch as well made the operating point at tt fall back to the transient one.
vipeer vdd vdd_peer 0
xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

* peer from the same sources into its own SAR network
rpinp inp_s peer_inp 500
rpinn inn_s peer_inn 500
xpeer peer_inp peer_inn peer_outp peer_outn vdd_peer 0 peer scale={peer_scale}
xpsar peer_outp peer_outn peer_sarp peer_sarn smp smpb rst rstb vcm vdd 0 sar_load

* phase generator in its phase 1 state
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

* reltol 1e-3: in a paired run against 1e-4 the advantage moved 0.11 dB, under a tenth of its margin
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
save v(sarp) v(sarn) v(peer_sarp) v(peer_sarn) v(vdd) v(vdd_s) v(inp) v(inn) i(vipeer)

* scale the peer from its first-run scale of 2 to the amplifier current; its current follows its width
tran 1n 0.5u
let i_amp = (v(vdd_s) - v(vdd))/1 - i(vipeer)
meas tran i_fia avg i_amp from=0.25u to=0.5u
meas tran i_peer avg i(vipeer) from=0.25u to=0.5u
let peer_scale_new = 2*i_fia/i_peer
alterparam peer_scale = $&peer_scale_new
reset
tran 1n 2.58u
* average currents over the tone record, cycles 20 to 59
let i_amp = (v(vdd_s) - v(vdd))/1 - i(vipeer)
meas tran i_fia avg i_amp from=0.5u to=1.5u
meas tran i_peer avg i(vipeer) from=0.5u to=1.5u
let peer_current_ratio = i_peer/i_fia
print peer_current_ratio
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(sarp) v(sarn) v(peer_sarp) v(peer_sarn) v(inp) v(inn) v(vdd)
.endc
.end
