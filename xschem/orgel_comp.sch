v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MILLER COMPENSATION} -380 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=OUT1}
C {iopin.sym} -400 -500 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=BLANK}

T {MZ: nulling resistor in triode, gate at VDD, on the OUT1 side where it keeps 0.3 V of overdrive at ss_1v14_0c.
w=12u l=1u puts RZ near 1.4 times 1/gm6; l of 1 um keeps the overdrive from the edges of a short device.} 0 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MZ l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}

T {Cc: 0.83 pF MIM, GBW about 115 MHz with gm1 0.6 mS, 60 V/us from the 50 uA tail} 0 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 230 0 0 {name=CC model=cap_cmim w=23.5e-6 l=23.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 200 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 0 260 0 1 {name=l6 lab=OUT}

