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
