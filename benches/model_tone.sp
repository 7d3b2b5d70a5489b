orgel_trim model bench: 1 MHz tone, samples of IN and OUT
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45 sin(0.45 @AMPLITUDE@ @FREQUENCY@ 0 0 0)
RS vins in 500

* The samples go onto the 0.5 ns grid of the run, so that a period holds a whole number of them.
.control
save v(out) v(in)
tran 0.5n @STOP@ 0 0.5n
linearize v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata @SAMPLES@ v(in) v(out)
echo "tone_done = 1"
.endc
.end
