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
xc1       u1     vss  cap_cmim  w=82.3u  l=82.3u   $ 10.2 pF
xc2       v2     vss  cap_cmim  w=78.7u  l=78.7u   $ 9.3 pF

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwu1      u1     vss  15f   $ 150 um, inverter row to C1
cwv2      v2     vss  30f   $ 300 um, C2 and four gates along the row
cwv2b     v2b    vss  10f   $ 100 um within the row
cwvo      vo     vss  10f   $ 100 um to the core edge
cwvreg    vreg   vss  40f   $ 400 um of rail along the inverter row

.ends soubiq_core
