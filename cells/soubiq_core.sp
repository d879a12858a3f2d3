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
* Integrating capacitors, fixed part
* ------------------------------------------------------------------------------
* Each fixed part is four equal units, because the kit allows at most
* 5625 um2 of MIM per device (MIM.g). C2 is smaller than C1 because v2 also
* carries four inverter gates (0.81 pF against 0.22 pF on u1), and the ratio
* sets Q to 1.0 at code 16 on the extracted core.
xc1a      u1     vss  cap_cmim  w=37.02u  l=37.02u   $ C1 8.25 pF fixed, 10.40 pF on u1 at code 16
xc1b      u1     vss  cap_cmim  w=37.02u  l=37.02u
xc1c      u1     vss  cap_cmim  w=37.02u  l=37.02u
xc1d      u1     vss  cap_cmim  w=37.02u  l=37.02u
xc2a      v2     vss  cap_cmim  w=34.54u  l=34.54u   $ C2 7.18 pF fixed, 9.89 pF on v2 at code 16
xc2b      v2     vss  cap_cmim  w=34.54u  l=34.54u
xc2c      v2     vss  cap_cmim  w=34.54u  l=34.54u
xc2d      v2     vss  cap_cmim  w=34.54u  l=34.54u

* ------------------------------------------------------------------------------
* Trim bank on u1
* ------------------------------------------------------------------------------
* A unit is 1.09% of the whole node, gates and wiring included, on both nodes,
* so Q holds at every code. Larger units pushed the step into code 2 to 1.5%.
* The switches are hv devices 0.6u long because a minimum lv switch conducts
* 3.7 nS off at fast_hot and an hv switch 0.45u long 0.05 nS, against a budget
* of 0.3 nS for the five switches of a node.
xb1_4a    u1     k1_4  cap_cmim  w=8.655u  l=8.655u   $ 113.8 fF
xb1_4b    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4c    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4d    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4e    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4f    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4g    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4h    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4i    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4j    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4k    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4l    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4m    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4n    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4o    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_4p    u1     k1_4  cap_cmim  w=8.655u  l=8.655u
xb1_3a    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_3b    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_3c    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_3d    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_3e    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_3f    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_3g    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_3h    u1     k1_3  cap_cmim  w=8.655u  l=8.655u
xb1_2a    u1     k1_2  cap_cmim  w=8.655u  l=8.655u
xb1_2b    u1     k1_2  cap_cmim  w=8.655u  l=8.655u
xb1_2c    u1     k1_2  cap_cmim  w=8.655u  l=8.655u
xb1_2d    u1     k1_2  cap_cmim  w=8.655u  l=8.655u
xb1_1a    u1     k1_1  cap_cmim  w=8.655u  l=8.655u
xb1_1b    u1     k1_1  cap_cmim  w=8.655u  l=8.655u
xb1_0a    u1     k1_0  cap_cmim  w=8.655u  l=8.655u
xs1_4     k1_4   trim4  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u   $ 0.008 nS off at fast_hot, 32 kOhm on at slow_cold
xs1_3     k1_3   trim3  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xs1_2     k1_2   trim2  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xs1_1     k1_1   trim1  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xs1_0     k1_0   trim0  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* Trim bank on v2
* ------------------------------------------------------------------------------
xb2_4a    v2     k2_4  cap_cmim  w=8.44u  l=8.44u    $ 108.2 fF
xb2_4b    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4c    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4d    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4e    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4f    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4g    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4h    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4i    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4j    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4k    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4l    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4m    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4n    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4o    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_4p    v2     k2_4  cap_cmim  w=8.44u  l=8.44u
xb2_3a    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_3b    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_3c    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_3d    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_3e    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_3f    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_3g    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_3h    v2     k2_3  cap_cmim  w=8.44u  l=8.44u
xb2_2a    v2     k2_2  cap_cmim  w=8.44u  l=8.44u
xb2_2b    v2     k2_2  cap_cmim  w=8.44u  l=8.44u
xb2_2c    v2     k2_2  cap_cmim  w=8.44u  l=8.44u
xb2_2d    v2     k2_2  cap_cmim  w=8.44u  l=8.44u
xb2_1a    v2     k2_1  cap_cmim  w=8.44u  l=8.44u
xb2_1b    v2     k2_1  cap_cmim  w=8.44u  l=8.44u
xb2_0a    v2     k2_0  cap_cmim  w=8.44u  l=8.44u
xs2_4     k2_4   trim4  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xs2_3     k2_3   trim3  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xs2_2     k2_2   trim2  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xs2_1     k2_1   trim1  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xs2_0     k2_0   trim0  vss  vss  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

.ends soubiq_core
