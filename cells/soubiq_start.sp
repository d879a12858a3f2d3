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
xkick  gate   vcm    vreg  vss  sg13_lv_nmos  w=2u  l=10u  ng=1  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ 16 x the unit NMOS W/L, about 0.17 uA at VGS = vcm, L=10u table

.ends soubiq_start
