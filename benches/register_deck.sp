orgel_trim register: the routed trim register in kit cells in front of the DAC
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@STDCELLS@"
.include "@REGISTER@"

* SUPPLIES AND BIAS
* The amplifier starts from its operating point, and the register's own supply
* ramps up with RST_N low.
vdd vdd 0 dc {vdd}
vddd vddd 0 dc 0 pwl(0 0 @RAMP_START@n 0 @RAMP_END@n {vdd})
vtester vtester 0 dc {vdd}
iib vdd ibias dc 10u

* REFERENCE, INPUT AND ADC LOAD
vvref vrefsource 0 dc 0.45
rvref vrefsource vref 1k
cvref vref 0 100p
vin insource 0 dc 0.45
rin insource in 500
cload out 0 2p

* AMPLIFIER AND REGISTER
xdut vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim

* BLANK and PD low through kit buffers
VMODES modes 0 dc 0
xbblank blank modes vdd 0 sg13g2_buf_1
xbpd pd modes vdd 0 sg13g2_buf_1
@REGISTER_INSTANCE@

* WIRES FROM THE REGISTER TO THE DAC
* about 100 um of Metal2 each, estimated
xw4 t4 0 cparasitic c=20f
xw3 t3 0 cparasitic c=20f
xw2 t2 0 cparasitic c=20f
xw1 t1 0 cparasitic c=20f
xw0 t0 0 cparasitic c=20f

* TESTER
* The tester's drivers are 1 ns edges behind 50 ohm.
@SOURCES@
xsdo sdo_tester sdo vtester 0 sg13g2_buf_4

* INTEGRATION
* With the header's gear method, ngspice stopped with a too small time step inside an
* input edge at one corner or another, on a node of a flip-flop or a code line. The
* trapezoidal method ran through at every corner (design notes, Trim register).
.option method=trap

.control
save v(xdut.inn) v(vref)
tran @STEP@n @STOP@n 0 @MAX_STEP@n
let offset = v(xdut.inn) - v(vref)
wrdata @WAVE@ offset
.endc
.end
