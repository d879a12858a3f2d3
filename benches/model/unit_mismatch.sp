SOUBIQ model: unit inverter trip point and gm over mismatch
* ------------------------------------------------------------------------------
* unit_mismatch.sp   copies of the unit with their own mismatch draws
* ------------------------------------------------------------------------------
.include header_mismatch.spice
.include unit.spice

vrail  rail 0 @VRAIL@
vin    in   0 @VTRIP@

* each copy's output held at the nominal trip point
@COPIES@

.control
set wr_singlescale
set wr_vecnames
op
wrdata copies_at_trip.dat @CURRENTS@
alter vin = @VSTEP@
op
wrdata copies_stepped.dat @CURRENTS@
.endc
.end
