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

T {BLANK COMPENSATION} 0 330 0 0 0.3 0.3 {}
T {While BLANK is high, SB1 raises the feedback factor from 0.29 to 1 and the network puts 5 to 6 pF on OUT. MBS then
adds CB to CC, which holds the crossover at 18 to 27 MHz with 62 deg or more over the corners (with CB cut to 75 fF,
51 MHz and 39 deg at tt). CB: 2.0 pF MIM (w=l=36.5u), bottom plate on OUT as for CC. MBS (w=4u l=0.13u, 440 ohm at
tt and 800 ohm at ss_1v14_0c) joins CB to MID, the MZ/CC junction. MBO (w=0.5u) holds CBT on OUT while BLANK is low,
so that CB keeps no charge and CBT never floats. XINVB gives BLANK_N.} 0 370 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 560 0 0 {name=XINVB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 560 0 0 {name=l7 lab=BLANK}
C {lab_pin.sym} 40 560 0 1 {name=l8 lab=BLANK_N}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=CB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 1 {name=l9 lab=CBT}
C {lab_pin.sym} 200 590 0 1 {name=l10 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=MBS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 530 0 1 {name=l11 lab=CBT}
C {lab_pin.sym} 340 560 0 0 {name=l12 lab=BLANK}
C {lab_pin.sym} 380 590 0 1 {name=l13 lab=MID}
C {lab_pin.sym} 380 560 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MBO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l15 lab=CBT}
C {lab_pin.sym} 480 560 0 0 {name=l16 lab=BLANK_N}
C {lab_pin.sym} 520 590 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 520 560 0 1 {name=l18 lab=VSS}
