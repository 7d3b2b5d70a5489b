orgel_trim trimdac: input-referred offset V(INN) - V(INP) at each of the 32 codes

VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

VIN vins 0 dc 0.45
RS vins in 500

* Plain Newton from the initial guess never finds these operating points, so each sweep
* goes straight to gmin stepping.
.option noopiter
.option klu

.control
save v(xdut.inn) v(vref)
let supply = @vdd[dc]
set high = "$&supply"

* CODE SWEEP
* The upper three bits move by alter and a DC sweep of VT1 and VT0 reads four codes under
* each setting. The circuit is never reset, because all codes must be read on one die, and
* only the first point of a sweep needs a full operating point. A code that no sweep
* reaches keeps 1 kV, which the range check of the measure refuses.
setplot const
let vos = vector(32) * 0 + 1e3
set upper = 0
while $upper < 8
  let level4 = floor($upper / 4) * $high
  let level3 = (floor($upper / 2) - 2 * floor($upper / 4)) * $high
  let level2 = ($upper - 2 * floor($upper / 2)) * $high
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  dc vt0 0 $high $high vt1 0 $high $high
  let reading = v(xdut.inn) - v(vref)
  set result = $curplot
  setplot const
  let sweep_points = length({$result}.reading)
  if sweep_points <> 4
    echo "Error: the sweep of VT1 and VT0 gave other than four codes"
    quit 1
  end
  let first = 4 * $upper
  let vos[first] = {$result}.reading[0]
  let vos[first + 1] = {$result}.reading[1]
  let vos[first + 2] = {$result}.reading[2]
  let vos[first + 3] = {$result}.reading[3]
  destroy $result
  let next = $upper + 1
  set upper = "$&next"
end

* offset against code for the datasheet's plot, in the run folder
let codes = vector(32)
setscale codes
set wr_vecnames
wrdata offset_code.txt vos
.endc
.include measure/trimdac.inc
.end
