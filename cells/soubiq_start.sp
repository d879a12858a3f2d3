* ------------------------------------------------------------------------------
* soubiq_start.sp   start-up pull-down on the pass gate
* ------------------------------------------------------------------------------

.subckt soubiq_start vdd vss vrep vreg gate vcm en
* vdd and vcm are not used by this circuit and are kept for the block's ports.

* ------------------------------------------------------------------------------
* Gate pull-down
* ------------------------------------------------------------------------------
* The gate is on vrep and the source on vreg, so the device conducts whenever
* the rail sits a threshold below VREP. The control current holds VREP up in
* every DC solution, so a dead rail is never one, and no chain through vcm and
* the amplifier's tail has to wake first. Regulated, VGS is zero or a little
* negative, and the thick gate then leaks femtoamperes where a thin one leaks
* 0.16 nA at fast_hot.
xkick  gate   vrep   kick  vss  sg13_hv_nmos  w=0.6u  l=1u     ng=1  ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u   $ 37 nA to 0.33 uA at VGS = VREP with vreg at vss, under 0.01 pA at VGS = 0

* The switch opens the kick path while en is low, so that the kick cannot
* fight the pull-up on the pass gate. It sits on the source side, away from the
* pass gate, and has a thick gate, which leaks nothing into the gate node.
xkoff  kick   en     vreg  vss  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1  ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u   $ 11 kOhm on at ss, 0 C, 1.08 V, against the kick's 1 MOhm and more

.ends soubiq_start
