* POWER-UP MEASURE
* Reads v(out) and i(vprobe) from the transient, against out_settled (V) and
* unit_settled (A) from the operating point at full supply.
.control
if unit_settled <= 0
  echo "Error: powerup measure needs a positive settled unit current"
  quit 1
end

let out_error = abs(v(out) - out_settled)
let last = length(out_error) - 1
let out_end_error_mv = (v(out)[last] - out_settled) * 1e3
if out_error[last] > 1e-3
  echo "Error: OUT is not within 1 mV of its operating point at the end of the run"
  quit 1
end
if vecmax(out_error) > 1e-3
  meas tran out_within when out_error=1e-3 fall=last
else
  let out_within = 0
end

let out_settle_us = out_within * 1e6
print out_settle_us out_end_error_mv

* The unit current's settling time exists only when it ends within 1%, and the ratio
* shows how far it is otherwise.
let unit_ratio = i(vprobe)[last] / unit_settled
let unit_error = abs(i(vprobe) / unit_settled - 1)
print unit_ratio
if unit_error[last] <= 0.01
  if vecmax(unit_error) > 0.01
    meas tran unit_within when unit_error=0.01 fall=last
  else
    let unit_within = 0
  end
  let unit_settle_us = unit_within * 1e6
  print unit_settle_us
else
  echo "unit current not within 1% of its operating point at the end of the run"
end
.endc
