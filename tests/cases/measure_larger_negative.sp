measure test: larger of two by magnitude, a negative figure larger than a positive one
VA a 0 dc 0
RA a 0 1k
.control
op
let larger_first = 0.3
let larger_second = -0.5
.include ../../benches/measure/larger.inc
print larger_value
.endc
.end
