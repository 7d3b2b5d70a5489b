orgel_feedback sb_on: SB1 and SB2 with BLANK high, on-resistance near the rest level

VDD vdd 0 dc {vdd}
.include ../build/netlist/orgel_feedback.spice
XDUT vdd 0 in inn out ipr blank pd orgel_feedback

* BLANK high and PD low through kit buffers
VBLANK blanks 0 dc {vdd}
VPD pds 0 dc 0
xbblank blank blanks vdd 0 sg13g2_buf_1
xbpd pd pds vdd 0 sg13g2_buf_1

* INN and IN on the reference, OUT swept, a test current into MID
VINN inn 0 dc 0.45
VIN in 0 dc 0.45
VOUT out 0 dc 0.45
IMID 0 xdut.mid dc 0

* one 2.5 uA unit of orgel_bias
IPR ipr 0 dc 2.5u

.control
save i(vinn) v(xdut.mid)

* SB1 FROM INN TO OUT
* R is the central difference over the points beside 0.45 V. When the burst pulls INN
* down, the loop lifts OUT and SB1 conducts with INN as its source, so the current is also
* read with OUT 0.3 V above INN.
dc vout 0.35 0.75 5m
let sb1_i = i(vinn)
let sb1_r_ohm = 10e-3 / (sb1_i[21] - sb1_i[19])
let sb1_ua_300mv = 1e6 * sb1_i[80]
print sb1_r_ohm sb1_ua_300mv
destroy $curplot

* SB2 FROM MID TO OUT
dc imid -1u 1u 0.5u
let v_mid = v(xdut.mid)
let sb2_r_ohm = (v_mid[3] - v_mid[1]) / 1e-6
print sb2_r_ohm
.endc
.end
