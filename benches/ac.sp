orgel_trim ac: closed-loop response from the 500 ohm source to OUT

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45 ac 1
RS vins in 500

.control
save v(out) v(vins)
ac dec 40 100k 1g

* response for the datasheet's plot, in the run folder
set wr_singlescale
set wr_vecnames
let response_db = db(v(out) / v(vins))
let response_deg = 180 / pi * cph(v(out) / v(vins))
wrdata response.txt response_db response_deg
.endc
.include measure/ac.inc
.end
