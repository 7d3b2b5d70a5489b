measure test: powerup, OUT settles from below in 20 us, the unit current from zero in 10 us
* OUT is within 1 mV at 20u ln(100) = 92.10 us, the unit current within 1% at 10u ln(100) = 46.05 us.
BOUT out 0 V = 0.45 - 0.1 * exp(-time / 20u)
BUNIT 0 unit I = 0.2u * (1 - exp(-time / 10u))
VPROBE unit 0 dc 0
.control
tran 50n 250u 0 50n
let out_settled = 0.45
let unit_settled = 0.2e-6
.endc
.include ../../benches/measure/powerup.inc
.end
