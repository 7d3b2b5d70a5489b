orgel_feedback: pseudo-resistor I-V from OUT to INN, small-signal R and Ig R

VDD vdd 0 dc {vdd}
.include ../build/netlist/orgel_feedback.spice
XDUT vdd 0 in inn out ipr blank pd orgel_feedback

* BLANK and PD low through kit buffers
VMODES modes 0 dc 0
xbblank blank modes vdd 0 sg13g2_buf_1
xbpd pd modes vdd 0 sg13g2_buf_1

* INN on the reference, OUT swept around it, IN only sees capacitors
VINN inn 0 dc 0.45
VOUT out 0 dc 0.45
VIN in 0 dc 0.45

* one 2.5 uA unit of orgel_bias
IPR ipr 0 dc 2.5u

* M1 as in orgel_stage1, for its gate current
ITAIL vdd tail dc 25u
XM1A drain gate tail tail sg13_lv_pmos w=22.5u l=0.5u ng=4 m=1
XM1B drain gate tail tail sg13_lv_pmos w=22.5u l=0.5u ng=4 m=1
XM1C drain gate tail tail sg13_lv_pmos w=22.5u l=0.5u ng=4 m=1
XM1D drain gate tail tail sg13_lv_pmos w=22.5u l=0.5u ng=4 m=1
VGATE gate 0 dc 0.45
VDRAIN drain 0 dc 0.39

.control
save v(out) v(inn) i(vout) i(vgate)
dc vout 0.2 0.7 5m
let pr_v = v(out) - v(inn)
let pr_i = -i(vout)
let pr_ig = i(vgate)
.endc
.include measure/feedback.inc
.end
