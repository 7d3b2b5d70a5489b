orgel_trim model bench: 0.5 V and 0.3 V output steps
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear klu

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* the step bench's edges to 500 ns, then smaller steps
VIN vins 0 dc 0.45 pwl(@PWL@)
RS vins in 500

.control
save v(out) v(in)
tran 0.1n @STOP@ 0 0.15n
let edge_fall = @FALL@
let edge_rise = @RISE@
.endc
.include "@MEASURE@/step.inc"

.control
linearize v(in) v(out)
set wr_singlescale
wrdata @SAMPLES@ v(in) v(out)
echo "step_done = 1"
.endc
.end
