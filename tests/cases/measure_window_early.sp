measure test: window, a 10 mV decaying step ahead of a -3 mV excursion at 15 us, and a second window on the excursion alone
BOUT out 0 V = 0.45 + (time > 2u ? 0.01 * exp(-(time - 2u) / 1u) : 0) - 0.003 * exp(-((time - 15u) / 0.5u)^2)
RO out 0 1k
.control
tran 5n 20u 0 5n
let window_signal = v(out)
let window_rest = 0.45
let window_from = 2.5e-6
let window_to = 20e-6
.include ../../benches/measure/window.inc
let first_error_mv = window_error_mv
let first_peak_mv = window_peak_mv
let window_from = 12e-6
.include ../../benches/measure/window.inc
let second_error_mv = window_error_mv
let second_peak_mv = window_peak_mv
print first_error_mv first_peak_mv second_error_mv second_peak_mv
.endc
.end
