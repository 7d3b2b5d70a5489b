orgel_trim noise: output noise from 100 kHz to 20 MHz

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45 ac 1
RS vins in 500

.control
noise v(out) VIN dec 40 100k 20meg 1
let onoise_uvrms = 1e6 * onoise_total
let inoise_uvrms = 1e6 * inoise_total
print onoise_uvrms inoise_uvrms

* density for the datasheet's plot, in the run folder
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt noise1.onoise_spectrum noise1.inoise_spectrum
.endc
.end
