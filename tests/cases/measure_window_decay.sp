measure test: window, a 10 mV step at 2 us decaying with 1 us, window from 2.5 us
BOUT out 0 V = 0.45 + (time > 2u ? 0.01 * exp(-(time - 2u) / 1u) : 0)
RO out 0 1k
.control
tran 5n 20u 0 5n
let window_signal = v(out)
let window_rest = 0.45
let window_from = 2.5e-6
let window_to = 20e-6
.include ../../benches/measure/window.inc
print window_error_mv window_peak_mv
.endc
.end
