* ------------------------------------------------------------------------------
* soubiq_ideal_rail.sp   top level with VREG an ideal copy of VREP
* ------------------------------------------------------------------------------

.subckt soubiq vdd vss ictl en trim4 trim3 trim2 trim1 trim0 vin1 vin2a vin2b vin3 vcm vout
xcore  vreg ictl vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1 trim0 soubiq_core
erail  vreg vss ictl vss 1

* The regulator still holds C_ref and C_cm, but its own rail feeds nothing.
xreg   vdd vss ictl spare spare vcm gate en enb soubiq_reg
xstart vdd vss ictl spare gate vcm en      soubiq_start
xdec   spare vss                          soubiq_dec
xbuf   vdd vss vcm vo vout en enb             soubiq_buf

* wire loads between blocks, as in soubiq
cw_vreg vreg vss 25f
cw_vcm  vcm  vss 20f
cw_vo   vo   vss 8f
.ends
