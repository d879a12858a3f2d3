* ------------------------------------------------------------------------------
* soubiq_inv.sp   unit inverter transconductor on the filter rail
* ------------------------------------------------------------------------------

.subckt soubiq_inv in out vreg vss

* ------------------------------------------------------------------------------
* Transconductor pair
* ------------------------------------------------------------------------------
* Both devices run at the same gm/ID (about 20/V) so that their second-order
* currents cancel. A weak-inversion PMOS against this NMOS gave 6% HD2 per cell.
* The NMOS is 40u long because at 10u the inverter gain is only 40 dB, and the
* long channel also holds the fast_hot trip point at 0.165 V.
xmn  out  in  vss   vss   sg13_lv_nmos  w=0.5u  l=40u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u   $ IC near 1, ID/W 21 nA/um at VGS 0.22 V, 20 um^2
xmp  out  in  vreg  vreg  sg13_lv_pmos  w=1u    l=20u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u   $ ID/W 10 nA/um at VSG 0.37 V (L=10u table halved), 20 um^2

.ends soubiq_inv
