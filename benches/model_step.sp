orgel_trim model bench: 0.5 V and 0.3 V output steps, then the output driven into both rails
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* the step bench's edges to 500 ns, smaller steps, then an input that drives OUT into each rail
VIN vins 0 dc 0.45 pwl(@PWL@)
RS vins in 500

.control
save v(out) v(in)
tran 0.1n @STOP@ 0 0.15n
let edge_fall = @FALL@
let edge_rise = @RISE@
.endc
.include "@MEASURE@/step.inc"

* SWING
* The clipped levels are averaged over the last 20 ns of each overdriven stretch.
.control
meas tran swing_high avg v(out) from=@HIGH_FROM@ to=@HIGH_TO@
meas tran swing_low avg v(out) from=@LOW_FROM@ to=@LOW_TO@
print swing_high swing_low
linearize v(in) v(out)
set wr_singlescale
wrdata @SAMPLES@ v(in) v(out)
echo "step_done = 1"
.endc
.end
