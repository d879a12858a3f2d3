* ------------------------------------------------------------------------------
* soubiq_core.sp   universal Gm-C biquad core with replica inverter
* ------------------------------------------------------------------------------

.include soubiq_inv.sp

.subckt soubiq_core vreg vrep vss vin1 vin2a vin2b vin3 vo vcm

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
xc1       u1     vss  cap_cmim  w=81.1u  l=81.1u   $ 9.9 pF
xc2       v2     vss  cap_cmim  w=77.5u  l=77.5u   $ 9.0 pF

.ends soubiq_core
