orgel_trim supply: idle current from VDD, IBIAS included, from a transient

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45
RS vins in 500

* KLU runs this deck faster than the default solver
.option klu

.control
save i(vdd)
tran 1n 2u
meas tran supply_a avg i(vdd) from=1u to=2u
let idd_ma = -1000 * supply_a
print idd_ma
.endc
.end
