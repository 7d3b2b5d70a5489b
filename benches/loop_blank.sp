orgel_trim loop_blank: Tian's method with BLANK high, loop broken at OUT with every load in place

VDD vdd 0 dc {vdd}
.include fixture.inc
XCORE vdd 0 ibias vref inn outa t4 t3 t2 t1 t0 ipr blank pd orgel_core
XFB vdd 0 in inn out ipr blank pd orgel_feedback

* probe: VI from the core's output to its loads, II into the load side
VI outa out dc 0 ac 0
II 0 out dc 0 ac 0

VIN vins 0 dc 0.45
RS vins in 500

.csparam supply={vdd}

.control
save v(outa) v(out) i(vi) v(blank)
alter vblank dc = $&supply
op
let blank_level = v(blank)
if blank_level < 0.9 * supply
  echo "Error: BLANK is not high in the operating point"
  quit 1
end
destroy $curplot
alter VI ac = 1
alter II ac = 0
ac dec 40 10k 1g
alter VI ac = 0
alter II ac = 1
ac dec 40 10k 1g
.endc
.include measure/loop.inc
.end
