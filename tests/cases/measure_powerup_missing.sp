measure test: powerup, the unit probe is missing
BOUT out 0 V = 0.45 - 0.1 * exp(-time / 20u)
.control
tran 50n 250u 0 50n
let out_settled = 0.45
let unit_settled = 0.2e-6
.endc
.include ../../benches/measure/powerup.inc
.end
