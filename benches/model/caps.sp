SOUBIQ model: MIM capacitor values at the corner
* ------------------------------------------------------------------------------
* caps.sp   each MIM size of the core, measured at 1 kHz
* ------------------------------------------------------------------------------
.include header.spice

@CAPS@

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
wrdata caps.dat @CURRENTS@
.endc
.end
