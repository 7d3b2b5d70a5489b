orgel_trim model bench: C1 and C2 of the feedback network at 1 MHz
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.options reltol=1e-4 method=gear

VDD vdd 0 dc {vdd}
XFB vdd 0 in inn out ipr blank pd orgel_feedback

* BLANK and PD low through kit buffers
VMODES modes 0 dc 0
xbblank blank modes vdd 0 sg13g2_buf_1
xbpd pd modes vdd 0 sg13g2_buf_1

* INN held on the reference, IN and OUT driven in turn
VINN inn 0 dc 0.45 ac 0
VOUT out 0 dc 0.45 ac 0
VIN in 0 dc 0.45 ac 1

* one 2.5 uA unit of orgel_bias, as in the feedback bench
IPR ipr 0 dc 2.5u

.control
save i(vinn)
ac lin 1 1meg 1meg
let c1_f = imag(i(vinn)) / (2 * pi * 1e6)
print c1_f
alter VIN ac = 0
alter VOUT ac = 1
ac lin 1 1meg 1meg
let c2_f = imag(i(vinn)) / (2 * pi * 1e6)
print c2_f
.endc
.end
