orgel_trim rz: nulling resistor against 1/gm6
VDD vdd 0 dc {vdd}
.include fixture.inc
XDUT vdd 0 ibias vref in out t4 t3 t2 t1 t0 blank pd orgel_trim
VIN vins 0 dc 0.45
RS vins in 500
.control
op
let rz = 1/@n.xdut.xcore.xcomp.xmz.nsg13_lv_nmos[gds]
let gm6 = 7*@n.xdut.xcore.xs2.xm6a.nsg13_lv_nmos[gm]
let rz_ratio = rz*gm6
let vout1 = v(xdut.xcore.out1)
let vov_mz = vdd - vout1 - @n.xdut.xcore.xcomp.xmz.nsg13_lv_nmos[vth]
let vtail = v(xdut.xcore.xs1.tail)
let vsd_m5 = vdd - vtail
let vdsat_m5 = @n.xdut.xcore.xs1.xm5a.nsg13_lv_pmos[vdss]
print rz rz_ratio vout1 vov_mz vsd_m5 vdsat_m5
.endc
.end
