* ------------------------------------------------------------------------------
* soubiq_start.sp   start-up pull-down on the pass gate
* ------------------------------------------------------------------------------

.subckt soubiq_start vdd vss vrep vreg gate vcm en
* vdd and vrep are not used by this circuit and are kept for the block's ports.

* ------------------------------------------------------------------------------
* Gate pull-down
* ------------------------------------------------------------------------------
* The source is on vreg rather than vss. While the rail is low, vcm turns the
* device on, and once the rail passes vcm its VGS goes negative, which holds the
* released leakage to a few pA at fast_hot.
xkick  gate   vcm    kick  vss  sg13_lv_nmos  w=2u    l=10u    ng=1  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ 16 x the unit NMOS W/L, about 0.17 uA at VGS = vcm, L=10u table

* The switch opens the kick path while en is low, so that the kick cannot
* fight the pull-up on the pass gate. It sits on the source side, away from the
* pass gate, and has a thick gate, which leaks nothing into the gate node.
xkoff  kick   en     vreg  vss  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1  ad=0.18p  as=0.18p  pd=1.8u  ps=1.8u   $ 11 kOhm on at ss, 0 C, 1.08 V, against the kick's 1 MOhm and more

.ends soubiq_start
