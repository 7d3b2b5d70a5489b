orgel_trim trim bench, one process of the search or the verification
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"

* Plain Newton from the initial guess never finds these operating points, so every
* reading goes straight to gmin stepping.
.option noopiter
.option klu

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
iib vdd ibias dc 10u

* REFERENCE AND INPUT
vvref vrefsource 0 dc 0.45
rvref vrefsource vref 1k
vin insource 0 dc 0.45
rin insource in 500

* AMPLIFIER AND ADC LOAD
xdut vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* BLANK and PD low through kit buffers
VMODES modes 0 dc 0
xbblank blank modes vdd 0 sg13g2_buf_1
xbpd pd modes vdd 0 sg13g2_buf_1
cload out 0 2p

* CODE BITS
* Each reading is an operating point, so plain sources changed by alter drive the buffers.
xb4 t4 t4s vdd 0 sg13g2_buf_1
xb3 t3 t3s vdd 0 sg13g2_buf_1
xb2 t2 t2s vdd 0 sg13g2_buf_1
xb1 t1 t1s vdd 0 sg13g2_buf_1
xb0 t0 t0s vdd 0 sg13g2_buf_1
vt4 t4s 0 dc 0
vt3 t3s 0 dc 0
vt2 t2s 0 dc 0
vt1 t1s 0 dc 0
vt0 t0s 0 dc 0
.end
