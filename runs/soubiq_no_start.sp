* ------------------------------------------------------------------------------
* soubiq_no_start.sp   top level with soubiq_start removed
* ------------------------------------------------------------------------------

.subckt soubiq vdd vss ictl en trim4 trim3 trim2 trim1 trim0 vin1 vin2a vin2b vin3 vcm vout
xcore  vreg ictl vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1 trim0 soubiq_core
xreg   vdd vss ictl vreg vreg vcm gate en enb soubiq_reg
xdec   vreg vss                               soubiq_dec
xbuf   vdd vss vcm vo vout en enb             soubiq_buf

* wire loads between blocks, as in soubiq
cw_vreg vreg vss 25f
cw_vcm  vcm  vss 20f
cw_vo   vo   vss 8f
.ends
