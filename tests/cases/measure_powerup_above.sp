measure test: powerup, OUT settles from above in 10 us, the unit current ends at twice its settled value
* OUT is within 1 mV at 10u ln(100) = 46.05 us. The unit current ends at 0.2 uA against 0.1 uA.
BOUT out 0 V = 0.45 + 0.1 * exp(-time / 10u)
BUNIT 0 unit I = 0.2u * (1 - exp(-time / 10u))
VPROBE unit 0 dc 0
.control
tran 50n 250u 0 50n
let out_settled = 0.45
let unit_settled = 0.1e-6
.endc
.include ../../benches/measure/powerup.inc
.end
