orgel_trim step: 0.5 V output steps, 20 to 80 percent, second period

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* 0.25 V input square wave with 1 ns edges, starting at the reference
VIN vins 0 dc 0.45 pwl(0 0.45 100n 0.45 101n 0.575 200n 0.575 201n 0.325 300n 0.325 301n 0.575 400n 0.575 401n 0.325 500n 0.325)
RS vins in 500

* KLU runs this deck faster than the default solver
.option klu

.control
save v(out)
tran 0.1n 500n 0 0.2n
let edge_fall = 300e-9
let edge_rise = 400e-9
.endc
.include measure/step.inc
.end
