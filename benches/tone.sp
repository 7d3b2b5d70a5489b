orgel_trim tone: 1 MHz, 0.4 Vpp at OUT, fourier over the last ten periods

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* 0.1 V peak at IN gives 0.4 Vpp at OUT
VIN vins 0 dc 0.45 sin(0.45 0.1 1meg 0 0 0)
RS vins in 500

* The largest step is 1 ns, because at 2 ns the DC level of OUT under the tone moved by 20 uV.
* KLU runs this deck faster than the default solver
.option klu

.control
save v(out) v(in)
tran 1n 30u 0 1n
let tone_from = 20e-6
let tone_to = 30e-6
.endc
.include measure/tone.inc
.end
