measure test: larger of two, the second figure is the larger
VA a 0 dc 0
RA a 0 1k
.control
op
let larger_first = 0.3
let larger_second = 0.4
.include ../../benches/measure/larger.inc
print larger_value
.endc
.end
