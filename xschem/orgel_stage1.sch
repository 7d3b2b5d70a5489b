v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} -380 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -400 -460 0 0 {name=p6 lab=LEGA}
C {iopin.sym} -400 -440 0 0 {name=p7 lab=OUT1}

T {Tail M5: 4 PMOS units PU (w=10u l=0.5u) at 16 uA each, 64 uA for gm1 and 75 V/us into Cc} 0 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M5A l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 -280 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -250 0 0 {name=M5B l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -220 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 100 -250 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 140 -280 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 140 -250 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 0 0 {name=M5C l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -220 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 220 -250 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 260 -280 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 260 -250 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -250 0 0 {name=M5D l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 340 -250 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 380 -280 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 380 -250 0 1 {name=l16 lab=VDD}

T {M1: 4 instances of w=22.5u l=0.5u ng=4 (W/L 180 in all), gm/ID about 20 at 32 uA, gm1 about 0.65 mS.
L of 0.5 um and four instances keep the kit's absolute length mismatch small.} 0 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -30 0 0 {name=M1A l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l17 lab=LEGA}
C {lab_pin.sym} -20 -30 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 20 -60 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -30 0 0 {name=M1B l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 0 0 1 {name=l21 lab=LEGA}
C {lab_pin.sym} 100 -30 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 140 -60 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 140 -30 0 1 {name=l24 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -30 0 0 {name=M1C l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 0 0 1 {name=l25 lab=LEGA}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 260 -60 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 260 -30 0 1 {name=l28 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -30 0 0 {name=M1D l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l29 lab=LEGA}
C {lab_pin.sym} 340 -30 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 380 -60 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 380 -30 0 1 {name=l32 lab=TAIL}

T {M2: the same four instances as M1, gate at INP} 560 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -30 0 0 {name=M2A l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l33 lab=OUT1}
C {lab_pin.sym} 540 -30 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 580 -60 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 580 -30 0 1 {name=l36 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -30 0 0 {name=M2B l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 1 {name=l37 lab=OUT1}
C {lab_pin.sym} 660 -30 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 700 -60 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 700 -30 0 1 {name=l40 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -30 0 0 {name=M2C l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l41 lab=OUT1}
C {lab_pin.sym} 780 -30 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 820 -60 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 820 -30 0 1 {name=l44 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -30 0 0 {name=M2D l=0.5u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 1 {name=l45 lab=OUT1}
C {lab_pin.sym} 900 -30 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 940 -60 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 940 -30 0 1 {name=l48 lab=TAIL}

T {M3 diode and M4: w=6.4u l=0.5u ng=2 for 32 uA from the pair and 3.6 uA from the DAC at mid code,
close to the current density of M6 (w=6u for 33 uA), set by simulation for a centred trim range. V(LEGA) about 0.39 V} 0 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=M3 l=0.5u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l49 lab=LEGA}
C {lab_pin.sym} -20 230 0 0 {name=l50 lab=LEGA}
C {lab_pin.sym} 20 260 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 230 0 0 {name=M4 l=0.5u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 1 {name=l53 lab=OUT1}
C {lab_pin.sym} 540 230 0 0 {name=l54 lab=LEGA}
C {lab_pin.sym} 580 260 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 230 0 1 {name=l56 lab=VSS}

