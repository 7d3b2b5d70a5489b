orgel_trim trimdac: input-referred offset V(INN) - V(INP) at each of the 32 codes

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45
RS vins in 500

.control
save v(xdut.inn) v(vref) v(vdd)
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot

* CODE SWEEP
* The bits move by alter and the circuit is never reset, because all codes must be read on one die.
* A code whose operating point fails keeps 1 kV, which the range check of the measure refuses.
setplot const
let vos = vector(32) * 0 + 1e3
set code = 0
while $code < 32
  let level4 = floor($code / 16) * $high
  let level3 = (floor($code / 8) - 2 * floor($code / 16)) * $high
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * $high
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $high
  let level0 = ($code - 2 * floor($code / 2)) * $high
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let reading = v(xdut.inn) - v(vref)
  set result = $curplot
  setplot const
  let vos[$code] = {$result}.reading
  destroy $result
  let next = $code + 1
  set code = "$&next"
end

* offset against code for the datasheet's plot, in the run folder
let codes = vector(32)
setscale codes
set wr_vecnames
wrdata offset_code.txt vos
.endc
.include measure/trimdac.inc
.end
