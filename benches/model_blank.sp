orgel_trim model bench: OUT in BLANK and the release step, IN on the reference
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
.param blank_rise=@RISE@ blank_fall=@FALL@
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45
RS vins in 500

.control
save v(out)
tran 0.5n @STOP@ 0 2n
meas tran rest avg v(out) from=@REST_FROM@ to=@REST_TO@
meas tran blanked avg v(out) from=@HELD_FROM@ to=@HELD_TO@
meas tran released find v(out) at=@READ_AT@
let blank_shift = blanked - rest
let release_left = released - rest
print blank_shift release_left
.endc
.end
