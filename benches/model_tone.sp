orgel_trim model bench: tones at IN, samples of IN and OUT
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear klu

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* Each tone sets the amplitude and frequency by alter before its transient.
VIN vins 0 dc 0.45 sin(0.45 0 1meg 0 0 0)
RS vins in 500

* The samples go onto the grid of the transient's print step, so that a period holds a
* whole number of them.
.control
save v(out) v(in)
set wr_singlescale
set wr_vecnames
@TONES@
.endc
.end
