* ------------------------------------------------------------------------------
* nodeset.sp   regulated state as the operating-point guess
* ------------------------------------------------------------------------------
* Without a guess the solver can fall back to a pseudo-transient that stops in
* the dead state (VREP and VREG near zero). These values lie within 0.15 V of
* the working state at every crossing of process, supply and temperature. The
* buffer's start-up latch is bistable at DC, so it is set to its released state.
.nodeset v(ictl)=0.6 v(xbench.xdut.vreg)=0.6 v(vcm)=0.22 v(xbench.xdut.gate)={vdd-0.45}
+ v(xbench.xdut.xreg.diode)={vdd-0.45} v(xbench.xdut.xreg.tail)=0.15
+ v(xbench.xdut.xbuf.boost)=0 v(xbench.xdut.xbuf.boostn)={vdd}
