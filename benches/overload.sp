orgel_trim overload: 2 us burst of 0.8 V peak at 5 MHz, recovery with and without BLANK

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* BLANK from 0.5 us before the burst until 0.2 us after it
.param burst_start=4.5u burst_end=6.5u
.param blank_rise=4u blank_fall=6.7u
.csparam burst_start={burst_start}
.csparam burst_end={burst_end}
.csparam blank_rise={blank_rise}
.csparam blank_fall={blank_fall}
.csparam supply={vdd}

* The second sine starts exactly ten periods later in antiphase and cancels the first.
VIN vins vburst dc 0.45
VBURST vburst vstop dc 0 sin(0 0.8 5meg {burst_start} 0 0)
VSTOP vstop 0 dc 0 sin(0 -0.8 5meg {burst_end} 0 0)
RS vins in 500

* KLU runs this deck faster than the default solver
.option klu

.control
save v(out) v(blank)
let rest_at = blank_rise - 10e-9
let window_from = blank_fall + 0.5e-6
let window_to = blank_fall + 20e-6
let free_at = burst_end + 5e-6
let run_end = window_to + 0.1e-6
let free_end = free_at + 0.1e-6
let held_at = blank_fall - 0.1e-6
set run_end = "$&run_end"
set free_end = "$&free_end"

* CODE 10000 WITH BLANK
* A failed meas keeps its old value, so each result starts where it fails the row.
tran 20n $run_end 0 20n
let rest_code16 = 1e3
let blank_held16 = 0
meas tran rest_code16 find v(out) at=$&rest_at
meas tran blank_held16 find v(blank) at=$&held_at
if blank_held16 < 0.9 * supply
  echo "Error: BLANK is not high before its fall"
  quit 1
end
let window_signal = v(out)
let window_rest = rest_code16
let window_band = 4e-3
.include measure/window.inc
set error16 = "$&window_error_mv"
destroy $curplot

* CODE 00000 WITH BLANK
alter vt4 dc = 0
tran 20n $run_end 0 20n
let rest_code0 = 1e3
let blank_held0 = 0
meas tran rest_code0 find v(out) at=$&rest_at
meas tran blank_held0 find v(blank) at=$&held_at
if blank_held0 < 0.9 * supply
  echo "Error: BLANK is not high before its fall"
  quit 1
end
let window_signal = v(out)
let window_rest = rest_code0
let window_band = 4e-3
.include measure/window.inc
set error0 = "$&window_error_mv"
destroy $curplot

* CODE 10000 WITHOUT BLANK
* OUT is read 5 us after the burst, so this run ends there. It keeps a 5 ns step, because
* at 10 ns its reading moved by 0.2 mV.
alter vt4 dc = $&supply
alter @vblank[pwl] = [ 0 0 1 0 ]
tran 5n $free_end 0 5n
let rest_free = 1e3
let out_free = -1e3
let blank_free_peak = 1e3
meas tran rest_free find v(out) at=$&rest_at
meas tran out_free find v(out) at=$&free_at
meas tran blank_free_peak max v(blank)
if blank_free_peak > 0.1 * supply
  echo "Error: BLANK rose in the run without it"
  quit 1
end
let free_error_mv = 1e3 * abs(out_free - rest_free)

let blank_error_code16_mv = $error16
let blank_error_code0_mv = $error0
let larger_first = blank_error_code16_mv
let larger_second = blank_error_code0_mv
.include measure/larger.inc
let blank_error_mv = larger_value
print blank_error_mv blank_error_code16_mv blank_error_code0_mv free_error_mv
.endc
.end
