orgel_core open loop: DC gain and unity-gain frequency of the core alone with the 2 pF load

VDD vdd 0 dc {vdd}
.include sources.inc
.include ../spice/orgel_core.spice
XCORE vdd 0 ibias vref inn out t4 t3 t2 t1 t0 ipr blank pd orgel_core

* DC loop closed through 1 Gohm, opened for AC by 1 F at INN
RF out inn 1g
CF inn vac 1
VAC vac 0 dc 0 ac 1

* IPR sinks the pseudo-resistor's follower current, taken here from VDD
RIPR vdd ipr 100k

.control
save v(out)
ac dec 40 10 1g
let gain = -v(out)
meas ac dc_gain_db find vdb(out) at=100
meas ac unity_hz when vdb(out)=0 fall=1
let unity_mhz = unity_hz / 1e6
print dc_gain_db unity_mhz
.endc
.end
