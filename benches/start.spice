* godfia defined start
* Include this after the instance xdut and a .param vctl_start. Every node that has two stable
* states or none at DC is named here, so the operating point does not depend on the surroundings.

* phase generator latch and drivers in phase 1
.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0
+ v(xdut.xphase.ck)=0 v(xdut.xphase.ckb)={vdd} v(xdut.xphase.na)={vdd} v(xdut.xphase.nb)=0
+ v(xdut.xphase.d1_1)=0 v(xdut.xphase.d1_2)={vdd} v(xdut.xphase.x1)=0 v(xdut.xphase.x2)={vdd}
+ v(xdut.xphase.fb1_1)=0 v(xdut.xphase.fb1)={vdd} v(xdut.xphase.fb2_1)={vdd} v(xdut.xphase.fb2)=0
+ v(xdut.xphase.p1_t1)={vdd} v(xdut.xphase.p1_t2)=0 v(xdut.xphase.p1_c1)=0 v(xdut.xphase.p1_c2)={vdd}
+ v(xdut.xphase.p2_t1)=0 v(xdut.xphase.p2_t2)={vdd} v(xdut.xphase.p2_c1)={vdd} v(xdut.xphase.p2_c2)=0
+ v(xdut.xphase.pe_t1)={vdd} v(xdut.xphase.pe_t2)=0 v(xdut.xphase.pe_c1)=0 v(xdut.xphase.pe_c2)={vdd}
+ v(xdut.xphase.ps_t1)=0 v(xdut.xphase.ps_t2)={vdd} v(xdut.xphase.ps_c1)={vdd} v(xdut.xphase.ps_c2)=0
+ v(xdut.xphase.ne)=0 v(xdut.xphase.p1tap)={vdd} v(xdut.xphase.prer)={vdd}
+ v(xdut.pre)=0 v(xdut.preb)={vdd}

* started reference, bias nodes and the power-up precharge over
.nodeset v(xdut.xbias.vp)={vdd-0.4} v(xdut.xbias.vn)=0.3 v(xdut.xbias.start)=0
+ v(xdut.vbn)=0.44 v(xdut.vbp)={vdd-0.4} v(vcm)={vdd/2} v(xdut.xbias.half)={vdd/2} v(xdut.xbias.tap)={vdd/4}
+ v(xdut.xbias.ready)={vdd} v(xdut.xbias.rdb)=0 v(xdut.xbias.rd)={vdd}

* loop filter and detector holds
* These three nodes see only open switches in phase 1, so leakage alone would set them. vctl
* starts near the loop's balance and the holds start cleared.
.ic v(xdut.vctl)={vctl_start} v(xdut.xdet.hold)=0 v(xdut.xdet.hold2)=0
