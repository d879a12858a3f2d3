* ------------------------------------------------------------------------------
* soubiq.sp   SOUBIQ top level, wiring only
* ------------------------------------------------------------------------------

.subckt soubiq vdd vss ictl en trim4 trim3 trim2 trim1 trim0 vin1 vin2a vin2b vin3 vcm vout
xcore  vreg ictl vss vin1 vin2a vin2b vin3 vo vcm trim4 trim3 trim2 trim1 trim0 soubiq_core
xreg   vdd vss ictl vreg vreg vcm gate en enb   soubiq_reg
xstart vdd vss ictl vreg gate vcm en            soubiq_start
xdec   vreg vss                                 soubiq_dec
xbuf   vdd vss vcm vo vout en enb               soubiq_buf

* Wire loads between blocks, taken from the drawn macro: its extraction less
* each leaf's own (make wires, extracted layout, capacitance only). The macro's
* own simulation reads the drawn wires instead, and its LVS view leaves these out.
cw_vreg vreg vss 52f    $ bank spine, core rail and regulator track on one Metal4 line
cw_vcm  vcm  vss 84f    $ core to regulator, start-up, buffer and the vcm pin
cw_vo   vo   vss 17f    $ core to buffer under C2
.ends
