measure test: powerup, OUT still 5 mV away at the end of the run
BOUT out 0 V = 0.455 - 0.1 * exp(-time / 20u)
BUNIT 0 unit I = 0.2u
VPROBE unit 0 dc 0
.control
tran 50n 250u 0 50n
let out_settled = 0.45
let unit_settled = 0.2e-6
.endc
.include ../../benches/measure/powerup.inc
.end
