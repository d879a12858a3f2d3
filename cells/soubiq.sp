* ------------------------------------------------------------------------------
* soubiq.sp   SOUBIQ top level, wiring only
* ------------------------------------------------------------------------------

.subckt soubiq vdd vss ictl en trim4 trim3 trim2 trim1 trim0 vin1 vin2a vin2b vin3 vcm vout
xcore  vreg ictl vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1 trim0 soubiq_core
xreg   vdd vss ictl vreg vreg vcm gate en enb   soubiq_reg
xstart vdd vss ictl vreg gate vcm en            soubiq_start
xdec   vreg vss                                 soubiq_dec
xbuf   vdd vss vcm vo vout en enb               soubiq_buf

* wire loads between blocks, about 0.1 fF/um
cw_vreg vreg vss 25f    $ 250 um, regulator to core
cw_vcm  vcm  vss 20f    $ 200 um, core to regulator and buffer
cw_vo   vo   vss 8f     $ 80 um, core to buffer
.ends
