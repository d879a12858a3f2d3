* ------------------------------------------------------------------------------
* nodeset.sp   regulated state as the operating-point guess
* ------------------------------------------------------------------------------
* Without a guess the solver can fall back to a pseudo-transient that stops in
* the dead state (VREP and VREG near zero). These values lie within 0.15 V of
* the working state at every crossing of process, supply and temperature. The
* buffer's start-up latch is bistable at DC, so it is set to its released state.
.nodeset v(ictl)=0.6 v(xbench.xdut.vreg)=0.6 v(vcm)=0.22 v(xbench.xdut.gate)={vdd-0.45}
+ v(xbench.xdut.xreg.diode)={vdd-0.45} v(xbench.xdut.xreg.tail)=0.42
+ v(xbench.xdut.xbuf.boost)=0 v(xbench.xdut.xbuf.boostn)={vdd}

* Regulator and start-up stack nodes. A node left out starts Newton at 0 V,
* and the first iterations then leave the working state. Note that ngspice
* stops with a syntax error on an expression for a node that does not exist,
* so these names must follow the regulator into its extracted netlist.
.nodeset v(xbench.xdut.xreg.comp)={vdd-0.45}
+ v(xbench.xdut.xreg.in1b)=0.455 v(xbench.xdut.xreg.in1c)=0.435
+ v(xbench.xdut.xreg.in2b)=0.455 v(xbench.xdut.xreg.in2c)=0.435
+ v(xbench.xdut.xreg.ld1b)={vdd-0.02} v(xbench.xdut.xreg.ld1c)={vdd-0.05}
+ v(xbench.xdut.xreg.ld2b)={vdd-0.02} v(xbench.xdut.xreg.ld2c)={vdd-0.05}
+ v(xbench.xdut.xreg.t2)=0.05 v(xbench.xdut.xreg.t3)=0.027 v(xbench.xdut.xreg.t4)=0.012
+ v(xbench.xdut.xreg.tsw)=0 v(xbench.xdut.xstart.kick)=0.6

* Core and buffer signal nodes
.nodeset v(xbench.xdut.xcore.u1)=0.25 v(xbench.xdut.xcore.v2)=0.25 v(xbench.xdut.xcore.v2b)=0.25
+ v(xbench.xdut.vo)=0.25 v(vout)=0.6

* Core stack nodes and buffer bias nodes. These too start Newton at 0 V when
* left out, and the regulator's extracted netlist then missed the working state
* at typ. They take plain numbers, since the extracted core has no such nodes.
.nodeset v(xbench.xdut.xcore.xinv2b.n1)=0.012 v(xbench.xdut.xcore.xinv2b.n2)=0.027 v(xbench.xdut.xcore.xinv2b.n3)=0.05 v(xbench.xdut.xcore.xinv2b.p1)=0.6
+ v(xbench.xdut.xcore.xin1.n1)=0.012 v(xbench.xdut.xcore.xin1.n2)=0.027 v(xbench.xdut.xcore.xin1.n3)=0.05 v(xbench.xdut.xcore.xin1.p1)=0.6
+ v(xbench.xdut.xcore.xload2b.n1)=0.012 v(xbench.xdut.xcore.xload2b.n2)=0.027 v(xbench.xdut.xcore.xload2b.n3)=0.05 v(xbench.xdut.xcore.xload2b.p1)=0.6
+ v(xbench.xdut.xcore.xint1.n1)=0.012 v(xbench.xdut.xcore.xint1.n2)=0.027 v(xbench.xdut.xcore.xint1.n3)=0.05 v(xbench.xdut.xcore.xint1.p1)=0.6
+ v(xbench.xdut.xcore.xint2.n1)=0.012 v(xbench.xdut.xcore.xint2.n2)=0.027 v(xbench.xdut.xcore.xint2.n3)=0.05 v(xbench.xdut.xcore.xint2.p1)=0.6
+ v(xbench.xdut.xcore.xdamp.n1)=0.012 v(xbench.xdut.xcore.xdamp.n2)=0.027 v(xbench.xdut.xcore.xdamp.n3)=0.05 v(xbench.xdut.xcore.xdamp.p1)=0.6
+ v(xbench.xdut.xcore.xin2a.n1)=0.012 v(xbench.xdut.xcore.xin2a.n2)=0.027 v(xbench.xdut.xcore.xin2a.n3)=0.05 v(xbench.xdut.xcore.xin2a.p1)=0.6
+ v(xbench.xdut.xcore.xin2b.n1)=0.012 v(xbench.xdut.xcore.xin2b.n2)=0.027 v(xbench.xdut.xcore.xin2b.n3)=0.05 v(xbench.xdut.xcore.xin2b.p1)=0.6
+ v(xbench.xdut.xcore.xsum2a.n1)=0.012 v(xbench.xdut.xcore.xsum2a.n2)=0.027 v(xbench.xdut.xcore.xsum2a.n3)=0.05 v(xbench.xdut.xcore.xsum2a.p1)=0.6
+ v(xbench.xdut.xcore.xsum2b.n1)=0.012 v(xbench.xdut.xcore.xsum2b.n2)=0.027 v(xbench.xdut.xcore.xsum2b.n3)=0.05 v(xbench.xdut.xcore.xsum2b.p1)=0.6
+ v(xbench.xdut.xcore.xsum3a.n1)=0.012 v(xbench.xdut.xcore.xsum3a.n2)=0.027 v(xbench.xdut.xcore.xsum3a.n3)=0.05 v(xbench.xdut.xcore.xsum3a.p1)=0.6
+ v(xbench.xdut.xcore.xsum3b.n1)=0.012 v(xbench.xdut.xcore.xsum3b.n2)=0.027 v(xbench.xdut.xcore.xsum3b.n3)=0.05 v(xbench.xdut.xcore.xsum3b.p1)=0.6
+ v(xbench.xdut.xcore.xloadoa.n1)=0.012 v(xbench.xdut.xcore.xloadoa.n2)=0.027 v(xbench.xdut.xcore.xloadoa.n3)=0.05 v(xbench.xdut.xcore.xloadoa.p1)=0.6
+ v(xbench.xdut.xcore.xloadob.n1)=0.012 v(xbench.xdut.xcore.xloadob.n2)=0.027 v(xbench.xdut.xcore.xloadob.n3)=0.05 v(xbench.xdut.xcore.xloadob.p1)=0.6
+ v(xbench.xdut.xcore.xrep.n1)=0.012 v(xbench.xdut.xcore.xrep.n2)=0.027 v(xbench.xdut.xcore.xrep.n3)=0.05 v(xbench.xdut.xcore.xrep.p1)=0.6
.nodeset v(xbench.xdut.xbuf.nd)=0.35 v(xbench.xdut.xbuf.rel)=0 v(xbench.xdut.xbuf.vbp)=0.5 v(xbench.xdut.xbuf.vbpd)=0.5 v(xbench.xdut.xbuf.vgr)=0.14 v(xbench.xdut.xbuf.vx)=0.75
