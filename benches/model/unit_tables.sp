SOUBIQ model: unit NMOS and PMOS drain current tables
* ------------------------------------------------------------------------------
* unit_tables.sp   drain current over gate and drain voltage
* ------------------------------------------------------------------------------
.include header.spice
.include unit.spice

* NMOS, source and body on ground
vgn    gn   0 0
vdn    dn   0 0
xn     dn   gn 0 model_nmos

* diode-connected unit for the trip point
xdiode trip trip rail 0 model_unit

* PMOS, source and body on the rail, driven by VSG and VSD
vrail  rail 0 @VRAIL@
vsg    rail gp 0
vsd    rail dp 0
xp     dp   gp rail model_pmos

.control
set wr_singlescale
set wr_vecnames
op
wrdata trip.dat v(trip) v(rail)
dc vdn 0 0.9 5m vgn 0 0.9 5m
wrdata nmos.dat i(vdn)
dc vsd 0 0.9 5m vsg 0 0.9 5m
wrdata pmos.dat i(vsd)
.endc
.end
