* WINDOW MEASURE
* Included inside a deck's .control block, once for each window. Reads window_signal
* on the current transient's time, window_rest (V) and window_from and window_to (s).
* Leaves window_error_mv, the largest |window_signal - window_rest| in the window, and
* window_peak_mv, the same with its sign. A missing signal, a window outside the run
* or one with fewer than two time points fails.
let window_count = length(time)
let window_length = -1
let window_length = length(window_signal)
if window_length <> window_count
  echo "Error: window signal and time differ in length"
  quit 1
end
if window_from < time[0] or window_to > time[window_count - 1] or window_to <= window_from
  echo "Error: window lies outside the run or is empty"
  quit 1
end

* ERROR INSIDE THE WINDOW
let window_inside = (time ge window_from) and (time le window_to)
if mean(window_inside) * window_count < 2
  echo "Error: window holds fewer than two time points"
  quit 1
end
let window_difference = (window_signal - window_rest) * window_inside
let window_high = vecmax(window_difference)
let window_low = vecmin(window_difference)
if window_high >= -window_low
  let window_peak_mv = window_high * 1e3
else
  let window_peak_mv = window_low * 1e3
end
let window_error_mv = abs(window_peak_mv)
