* bench sources: bias current, reference, load and code bits

* reference buffer of the host chip, 1 kohm with 100 pF of decoupling
IIB vdd ibias dc 10u
VREFS vrefs 0 dc 0.45
RREF vrefs vref 1k
CREF vref 0 100p
CL out 0 2p

* code bits through kit buffers on their own supply
.param code=16
VDDD vddd 0 dc {vdd}
VT4 t4s 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
VT3 t3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0s 0 dc {vdd*(floor(code)-2*floor(code/2))}
xb4 t4 t4s vddd 0 sg13g2_buf_1
xb3 t3 t3s vddd 0 sg13g2_buf_1
xb2 t2 t2s vddd 0 sg13g2_buf_1
xb1 t1 t1s vddd 0 sg13g2_buf_1
xb0 t0 t0s vddd 0 sg13g2_buf_1

* BLANK and PD through kit buffers on the same supply as the code bits. Both stay low
* unless a bench sets, after including this file, the times at which each rises and
* falls (the later .param wins); the defaults lie past the end of every bench.
.param blank_rise=1 blank_fall=2 pd_rise=1 pd_fall=2 mode_edge=1n
VBLANK blanks 0 pwl(0 0 {blank_rise} 0 {blank_rise+mode_edge} {vdd} {blank_fall} {vdd} {blank_fall+mode_edge} 0)
VPD pds 0 pwl(0 0 {pd_rise} 0 {pd_rise+mode_edge} {vdd} {pd_fall} {vdd} {pd_fall+mode_edge} 0)
xbblank blank blanks vddd 0 sg13g2_buf_1
xbpd pd pds vddd 0 sg13g2_buf_1
