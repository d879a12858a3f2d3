* ------------------------------------------------------------------------------
* soubiq_inv.sp   unit inverter transconductor on the filter rail
* ------------------------------------------------------------------------------

.subckt soubiq_inv in out vreg vss

* ------------------------------------------------------------------------------
* Transconductor pair
* ------------------------------------------------------------------------------
* Both devices run at the same gm/ID (about 20/V) so that their second-order
* currents cancel. A weak-inversion PMOS against this NMOS gave 6% HD2 per cell.
* The NMOS is 40u long in all because at 10u the inverter gain is only 40 dB,
* and the long channel also holds the fast_hot trip point near 0.17 V.
*
* The models are fitted up to L = 10u, so each channel is a series stack of
* equal 10u devices with one gate. The stack nodes are 0.4u gaps of shared
* diffusion without contacts, and each device takes half of a gap's area and
* perimeter.

* NMOS, 4 x 0.5u x 10u from vss up to out
xmn1  n1   in  vss   vss   sg13_lv_nmos  w=0.5u  l=10u  ng=1  ad=0.1p   as=0.15p  pd=0.9u  ps=1.6u   $ IC near 1, ID/W 21 nA/um at VGS 0.22 V
xmn2  n2   in  n1    vss   sg13_lv_nmos  w=0.5u  l=10u  ng=1  ad=0.1p   as=0.1p   pd=0.9u  ps=0.9u
xmn3  n3   in  n2    vss   sg13_lv_nmos  w=0.5u  l=10u  ng=1  ad=0.1p   as=0.1p   pd=0.9u  ps=0.9u
xmn4  out  in  n3    vss   sg13_lv_nmos  w=0.5u  l=10u  ng=1  ad=0.15p  as=0.1p   pd=1.6u  ps=0.9u   $ 20 um^2 of gate in the stack

* PMOS, 2 x 1u x 10u from vreg down to out
xmp1  p1   in  vreg  vreg  sg13_lv_pmos  w=1u    l=10u  ng=1  ad=0.2p   as=0.3p   pd=1.4u  ps=2.6u   $ ID/W 10 nA/um at VSG 0.37 V for 20u in all
xmp2  out  in  p1    vreg  sg13_lv_pmos  w=1u    l=10u  ng=1  ad=0.3p   as=0.2p   pd=2.6u  ps=1.4u   $ 20 um^2 of gate in the stack

.ends soubiq_inv
