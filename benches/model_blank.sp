orgel_trim model bench: OUT in BLANK and the release step, IN on the reference, then OUT clipped at both rails
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear klu

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
.param blank_rise=@RISE@ blank_fall=@FALL@
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* IN stays on the reference through BLANK and the release, then drives OUT into each rail
VIN vins 0 dc 0.45 pwl(@PWL@)
RS vins in 500

.control
save v(out)
tran 0.5n @STOP@ 0 2n
meas tran rest avg v(out) from=@REST_FROM@ to=@REST_TO@
meas tran blanked avg v(out) from=@HELD_FROM@ to=@HELD_TO@
meas tran released find v(out) at=@READ_AT@
let blank_shift = blanked - rest
let release_left = released - rest
meas tran swing_high avg v(out) from=@HIGH_FROM@ to=@HIGH_TO@
meas tran swing_low avg v(out) from=@LOW_FROM@ to=@LOW_TO@
print blank_shift release_left swing_high swing_low
.endc
.end
