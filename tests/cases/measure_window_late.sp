measure test: window, a 2 mV decaying step and a -5 mV excursion that comes back late, at 15 us
BOUT out 0 V = 0.45 + (time > 2u ? 0.002 * exp(-(time - 2u) / 1u) : 0) - 0.005 * exp(-((time - 15u) / 0.5u)^2)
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
