orgel_trim model bench: loop gain by Tian's method, loop broken at OUT
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
XCORE vdd 0 ibias vref inn outa t4 t3 t2 t1 t0 ipr blank pd orgel_core
XFB vdd 0 in inn out ipr blank pd orgel_feedback

* probe: VI from the core's output to its loads, II into the load side
VI outa out dc 0 ac 0
II 0 out dc 0 ac 0

VIN vins 0 dc 0.45
RS vins in 500

* The voltage run also gives the amplifier's own gain, V(OUTA) over V(INN), and the
* feedback factor, V(INN) over V(OUT).
.control
save v(outa) v(out) v(inn) i(vi)
alter VI ac = 1
alter II ac = 0
ac dec 20 1k 1g
alter VI ac = 0
alter II ac = 1
ac dec 20 1k 1g
.endc
.include "@MEASURE@/loop.inc"
.control
let amplifier = mag(ac1.v(outa) / ac1.v(inn))
let feedback = mag(ac1.v(inn) / ac1.v(out))
set wr_singlescale
wrdata @SAMPLES@ loop_mag loop_phase amplifier feedback
echo "loop_done = 1"
.endc
.end
