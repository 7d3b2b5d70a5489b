v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SECOND STAGE} -380 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=OUT1}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=OUT}

T {M6: 7 instances of w=6u l=0.5u ng=2 at 32 uA each, the current density of M3 and M4 with the DAC's
mid-code current, so the systematic offset stays near zero; gm6 about 3 mS puts the second pole above 3 times the crossover} 0 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M6A l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M6B l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=OUT1}
C {lab_pin.sym} 140 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M6C l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=OUT1}
C {lab_pin.sym} 260 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M6D l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=OUT1}
C {lab_pin.sym} 380 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M6E l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=OUT1}
C {lab_pin.sym} 500 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6F l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=OUT1}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M6G l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 700 0 0 0 {name=l26 lab=OUT1}
C {lab_pin.sym} 740 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l28 lab=VSS}

T {M7: 14 PMOS units PU (w=10u l=0.5u ng=2) at 16 uA, 224 uA for M6} 0 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M7A l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} -20 -250 0 0 {name=l30 lab=PBIAS}
C {lab_pin.sym} 20 -280 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -250 0 0 {name=M7B l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -220 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 100 -250 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 140 -280 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 140 -250 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 0 0 {name=M7C l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -220 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 220 -250 0 0 {name=l38 lab=PBIAS}
C {lab_pin.sym} 260 -280 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 260 -250 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -250 0 0 {name=M7D l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 340 -250 0 0 {name=l42 lab=PBIAS}
C {lab_pin.sym} 380 -280 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 380 -250 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -250 0 0 {name=M7E l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -220 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 460 -250 0 0 {name=l46 lab=PBIAS}
C {lab_pin.sym} 500 -280 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 500 -250 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M7F l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -220 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 580 -250 0 0 {name=l50 lab=PBIAS}
C {lab_pin.sym} 620 -280 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 620 -250 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -250 0 0 {name=M7G l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -220 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 700 -250 0 0 {name=l54 lab=PBIAS}
C {lab_pin.sym} 740 -280 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 740 -250 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -250 0 0 {name=M7H l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -220 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 820 -250 0 0 {name=l58 lab=PBIAS}
C {lab_pin.sym} 860 -280 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 860 -250 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -250 0 0 {name=M7I l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -220 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 940 -250 0 0 {name=l62 lab=PBIAS}
C {lab_pin.sym} 980 -280 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 980 -250 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -250 0 0 {name=M7J l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -220 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 1060 -250 0 0 {name=l66 lab=PBIAS}
C {lab_pin.sym} 1100 -280 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1100 -250 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M7K l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 1180 -250 0 0 {name=l70 lab=PBIAS}
C {lab_pin.sym} 1220 -280 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 -250 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -250 0 0 {name=M7L l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -220 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1300 -250 0 0 {name=l74 lab=PBIAS}
C {lab_pin.sym} 1340 -280 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1340 -250 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -250 0 0 {name=M7M l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -220 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 1420 -250 0 0 {name=l78 lab=PBIAS}
C {lab_pin.sym} 1460 -280 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1460 -250 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -250 0 0 {name=M7N l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -220 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1540 -250 0 0 {name=l82 lab=PBIAS}
C {lab_pin.sym} 1580 -280 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1580 -250 0 1 {name=l84 lab=VDD}

