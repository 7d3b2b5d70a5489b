orgel_trim model bench: closed-loop response, its high-pass corner, noise and offset against code
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.options reltol=1e-4 method=gear

VDD vdd 0 dc {vdd}
.include "@SOURCES@"
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* The source resistor is kept silent, because the model carries the amplifier's own noise.
VIN vins 0 dc 0.45 ac 1
RS vins in 500 noisy=0

.control
save v(out) v(in) v(vins)
ac dec 40 10 1g
.endc
.include "@MEASURE@/ac.inc"

* RESPONSE FROM IN
* The model's input is IN, after the source resistor, so its gain and pole are taken from there.
.control
let response_in = db(v(out) / v(in))
let phase_in = cph(v(out) / v(in))
meas ac gain_in_db find response_in at=1e6
meas ac phase_in_1m find phase_in at=1e6
let level_in = gain_in_db - 3
meas ac bw_in_hz when response_in=$&level_in cross=last
meas ac corner_in_hz when response_in=$&level_in rise=1
print gain_in_db phase_in_1m bw_in_hz corner_in_hz

* NOISE
* A save list of node voltages leaves noise with nothing to keep.
save all
noise v(out) VIN dec 40 100k 20meg 1
print onoise_total

* OFFSET AGAINST CODE
* The upper three bits move by alter and a DC sweep of VT1 and VT0 reads four codes under
* each setting. The circuit is never reset, so that every code is read on one die, and only
* the first point of a sweep needs a full operating point.
let supply = @vdd[dc]
set high = "$&supply"
let vref_source = @vrefs[dc]
print vref_source
set upper = 0
while $upper < 8
  let level4 = floor($upper / 4) * $high
  let level3 = (floor($upper / 2) - 2 * floor($upper / 4)) * $high
  let level2 = ($upper - 2 * floor($upper / 2)) * $high
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  dc vt0 0 $high $high vt1 0 $high $high
  if length(v(out)) <> 4
    echo "Error: the sweep of VT1 and VT0 gave other than four codes"
    quit 1
  end
  set slot = 0
  while $slot < 4
    let index = 4 * $upper + $slot
    set code = "$&index"
    let rest_$code = v(out)[$slot]
    print rest_$code
    let following = $slot + 1
    set slot = "$&following"
  end
  destroy $curplot
  let next = $upper + 1
  set upper = "$&next"
end
.endc
.end
