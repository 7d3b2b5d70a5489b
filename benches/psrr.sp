orgel_trim psrr: supply rejection at 1 MHz, input-referred

VDD vdd 0 dc {vdd} ac 0
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45 ac 0
RS vins in 500

.control
save v(out)
alter VIN ac = 1
ac lin 1 1meg 1meg
alter VIN ac = 0
alter VDD ac = 1
ac lin 1 1meg 1meg
let signal_gain = mag(ac1.v(out))
let supply_gain = mag(ac2.v(out))
let psrr_db = db(signal_gain / supply_gain)
print psrr_db
.endc
.end
