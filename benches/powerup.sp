orgel_trim powerup: VDD ramped from 0 in 2 us with IBIAS present, code 10000, 0.25 ms

VDD vdd 0 dc {vdd} pwl(0 0 2u {vdd})
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45
RS vins in 500

* UNIT PROBE
* A unit-sized PMOS outside the macro takes the DAC units' gate voltage, so its drain
* current is the unit current without mismatch. Its drain sits near LEGA and OUT1.
* The schematic names the gate line xdac.pline and the extracted core xdac_pline, so
* each name gets a 1e15 ohm path to ground and the absent one reads 0 V.
RPLINE1 xdut.xcore.xdac.pline 0 1e15
RPLINE2 xdut.xcore.xdac_pline 0 1e15
BPLINE pline_copy 0 V = v(xdut.xcore.xdac.pline) + v(xdut.xcore.xdac_pline)
XUNIT unit_drain pline_copy vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
VPROBE unit_drain 0 dc 0.4

* KLU runs this deck faster than the default solver
.option klu

.control
save v(out) i(vprobe)
op
let out_op = v(out)
let unit_op = i(vprobe)
set out_dc = "$&out_op"
set unit_dc = "$&unit_op"
tran 20n 250u 0 100n
let out_settled = $out_dc
let unit_settled = $unit_dc

* a probe that found no gate line copies VDD and reads only leakage
if unit_settled < 50e-9
  echo "Error: the unit probe reads below 50 nA at the operating point"
  quit 1
end
.endc
.include measure/powerup.inc
.end
