measure test: window with no signal vector, must fail
BOUT out 0 V = 0.45
RO out 0 1k
.control
tran 5n 20u 0 5n
let window_rest = 0.45
let window_from = 2.5e-6
let window_to = 20e-6
.include ../../benches/measure/window.inc
print window_error_mv
.endc
.end
