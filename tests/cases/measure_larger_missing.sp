measure test: larger of two with the second figure missing, must fail
VA a 0 dc 0
RA a 0 1k
.control
op
let larger_first = 0.3
.include ../../benches/measure/larger.inc
print larger_value
.endc
.end
