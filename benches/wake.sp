orgel_trim wake: 100 us of PD at code 00000, then PD falls with BLANK high and BLANK falls 2 us later

VDD vdd 0 dc {vdd}
.include fixture.inc
.param code=0
.param pd_rise=10u pd_fall=110u blank_rise=10u blank_fall=112u
.csparam pd_rise={pd_rise} pd_fall={pd_fall} blank_fall={blank_fall}
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45
RS vins in 500

* IBIAS from its own supply
* The fixture's IIB hangs on vdd and is set to zero below, so that the VDD pin
* carries the macro's own current alone.
VIBIAS vibias 0 dc {vdd}
IIBIAS vibias ibias dc 10u

* HELD LINES
* The schematic names the DAC's line xdac.pline and the extracted core xdac_pline,
* so each name gets a 1e15 ohm path to ground and the absent one reads 0 V.
RNBIAS xdut.xcore.nbias 0 1e15
RPLINE1 xdut.xcore.xdac.pline 0 1e15
RPLINE2 xdut.xcore.xdac_pline 0 1e15
BPLINE pline_copy 0 V = v(xdut.xcore.xdac.pline) + v(xdut.xcore.xdac_pline)

* KLU runs this deck faster than the default solver
.option klu

.control
alter iib dc = 0
save v(out) i(vdd) i(vibias) v(xdut.xcore.nbias) v(pline_copy)

* The PD interval is quiet, so the step may grow to 0.2 us there.
tran 10n 131u 0 0.5u

let rest_from = pd_rise - 2e-6
let supply_from = pd_fall - 10e-6
let window_from = pd_fall + 3e-6
let window_to = pd_fall + 20e-6

* LEVELS BEFORE PD
meas tran out_rest avg v(out) from=$&rest_from to=$&pd_rise
meas tran nbias_rest find v(xdut.xcore.nbias) at=$&pd_rise
meas tran pline_rest find v(pline_copy) at=$&pd_rise

* a probe that found no line reads 0 V
if nbias_rest < 0.1
  echo "Error: wake reads NBIAS below 0.1 V before PD"
  quit 1
end
if pline_rest < 0.1
  echo "Error: wake reads PLINE below 0.1 V before PD"
  quit 1
end

* CURRENTS LATE IN PD
meas tran supply_a avg i(vdd) from=$&supply_from to=$&pd_fall
meas tran ibias_a avg i(vibias) from=$&supply_from to=$&pd_fall
let pd_supply_ua = -1e6 * supply_a
let pd_ibias_ua = -1e6 * ibias_a

* HELD LINES WHEN BLANK FALLS
meas tran nbias_wake find v(xdut.xcore.nbias) at=$&blank_fall
meas tran pline_wake find v(pline_copy) at=$&blank_fall
let nbias_error_mv = 1e3 * (nbias_wake - nbias_rest)
let pline_error_mv = 1e3 * (pline_wake - pline_rest)

* OUT AFTER WAKING
let window_signal = v(out)
let window_rest = out_rest
.include measure/window.inc
let wake_error_mv = window_error_mv

print pd_supply_ua pd_ibias_ua wake_error_mv nbias_error_mv pline_error_mv
.endc
.end
