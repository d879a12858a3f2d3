* ------------------------------------------------------------------------------
* soubiq_core.sp   universal Gm-C biquad core with replica inverter
* ------------------------------------------------------------------------------

.include soubiq_inv.sp

.subckt soubiq_core vreg vrep vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1 trim0

* ------------------------------------------------------------------------------
* Inverting stage
* ------------------------------------------------------------------------------
xinv2b    v2     v2b  vreg  vss  soubiq_inv
xin1      vin1   v2b  vreg  vss  soubiq_inv
xload2b   v2b    v2b  vreg  vss  soubiq_inv

* ------------------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------------------
xint1     v2b    u1   vreg  vss  soubiq_inv

* ------------------------------------------------------------------------------
* Damped second integrator
* ------------------------------------------------------------------------------
xint2     u1     v2   vreg  vss  soubiq_inv
xdamp     v2     v2   vreg  vss  soubiq_inv
xin2a     vin2a  v2   vreg  vss  soubiq_inv
xin2b     vin2b  v2   vreg  vss  soubiq_inv

* ------------------------------------------------------------------------------
* Output summer at double width
* ------------------------------------------------------------------------------
xsum2a    v2     vo   vreg  vss  soubiq_inv
xsum2b    v2     vo   vreg  vss  soubiq_inv
xsum3a    vin3   vo   vreg  vss  soubiq_inv
xsum3b    vin3   vo   vreg  vss  soubiq_inv
xloadoa   vo     vo   vreg  vss  soubiq_inv
xloadob   vo     vo   vreg  vss  soubiq_inv

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
xrep      vcm    vcm  vrep  vss  soubiq_inv

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------
* C2 is drawn smaller than C1 because v2 also carries four inverter gates (about
* 0.9 pF against 0.25 pF on u1). The ratio sets Q to 1.0 at 43 dB inverter gain.
* Each is four equal units, because the kit allows at most 5625 um2 of MIM per
* device (MIM.g). Four units keep the area of one 81.1 um or 77.5 um square.
xc1a      u1     vss  cap_cmim  w=40.55u  l=40.55u   $ C1 9.9 pF in all
xc1b      u1     vss  cap_cmim  w=40.55u  l=40.55u
xc1c      u1     vss  cap_cmim  w=40.55u  l=40.55u
xc1d      u1     vss  cap_cmim  w=40.55u  l=40.55u
xc2a      v2     vss  cap_cmim  w=38.75u  l=38.75u   $ C2 9.0 pF in all
xc2b      v2     vss  cap_cmim  w=38.75u  l=38.75u
xc2c      v2     vss  cap_cmim  w=38.75u  l=38.75u
xc2d      v2     vss  cap_cmim  w=38.75u  l=38.75u

.ends soubiq_core
