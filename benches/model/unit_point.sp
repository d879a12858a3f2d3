SOUBIQ model: unit inverter admittance and noise at its trip point
* ------------------------------------------------------------------------------
* unit_point.sp   three-port admittance and output current noise
* ------------------------------------------------------------------------------
.include header.spice
.include unit.spice

vin    in   0 dc @VTRIP@ ac 1
vout   out  0 dc @VTRIP@ ac 0
vrail  rail 0 dc @VRAIL@ ac 0
xunit  in out rail 0 model_unit

* output current as a voltage, for .noise
hsense sense 0 vout 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata point.dat i(vin) i(vout) i(vrail)
ac lin 10 1k 10k
wrdata y_in.dat real(i(vin)) imag(i(vin)) real(i(vout)) imag(i(vout)) real(i(vrail)) imag(i(vrail))
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 10 1k 10k
wrdata y_out.dat real(i(vin)) imag(i(vin)) real(i(vout)) imag(i(vout)) real(i(vrail)) imag(i(vrail))
alter @vout[acmag] = 0
alter @vrail[acmag] = 1
ac lin 10 1k 10k
wrdata y_rail.dat real(i(vin)) imag(i(vin)) real(i(vout)) imag(i(vout)) real(i(vrail)) imag(i(vrail))
noise v(sense) vin dec 20 1 1meg
setplot previous
wrdata unit_noise.dat onoise_spectrum
.endc
.end
