measure test: window that ends after the run, must fail
BOUT out 0 V = 0.45
RO out 0 1k
.control
tran 5n 20u 0 5n
let window_signal = v(out)
let window_rest = 0.45
let window_from = 2.5e-6
let window_to = 25e-6
.include ../../benches/measure/window.inc
print window_error_mv
.endc
.end
