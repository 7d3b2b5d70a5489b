v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS MIRROR} -380 -700 0 0 0.4 0.4 {}
T {IBIAS 10 uA from the bench sets 2.5 uA in each NMOS unit (w=2u l=4u). L of 4 um keeps the mirror error
from the drain voltage of the PBIAS sink (0.7 V against 0.38 V on the diode) near 8%.} -380 -660 0 0 0.25 0.25 {}
T {MNR and MNC filter the bench's current noise out of NBIAS. After PD, NBIAS comes back with a time constant of 0.2 to 0.33 us at tt (wake bench), a corner near 0.5 MHz.} -380 -630 0 0 0.25 0.25 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -500 0 0 {name=p4 lab=PBIAS}
C {opin.sym} -400 -480 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -400 -460 0 0 {name=p6 lab=IPR}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=PD}

T {IBIAS diode, 4 units} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1A l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MN1B l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 140 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1C l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 260 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN1D l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 380 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VSS}

T {NBIAS filter: long triode NMOS, about 1 Mohm, opened in PD} 0 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNR l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=PD_N}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=NBIAS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {NBIAS filter: NMOS gate capacitor, about 1.4 pF} 200 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNC l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 260 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l24 lab=VSS}

T {PBIAS sink, 6 units for 16 uA} 0 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2A l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=PBIAS_SINK}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=MN2B l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 370 0 1 {name=l29 lab=PBIAS_SINK}
C {lab_pin.sym} 100 400 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 140 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 140 400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MN2C l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l33 lab=PBIAS_SINK}
C {lab_pin.sym} 220 400 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 260 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MN2D l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l37 lab=PBIAS_SINK}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 380 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MN2E l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l41 lab=PBIAS_SINK}
C {lab_pin.sym} 460 400 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 500 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 500 400 0 1 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN2F l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l61 lab=PBIAS_SINK}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=NBIAS}
C {lab_pin.sym} 620 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l64 lab=VSS}
T {PBIAS diode: one PMOS unit PU at 16 uA (w=10u l=0.5u), the reference of M5, M7 and the replica tail} 0 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=PBIAS}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=PBIAS}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VDD}

T {IPR sink for the pseudo-resistor's gate follower: one unit, 2.7 uA} 0 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNI l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=IPR_SINK}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=VSS}

T {POWER-DOWN} 0 930 0 0 0.4 0.4 {}
T {PD holds NBIAS on MNC: MNR opens, and MSP and MSI cut the MN2 and MNI loads.
PD pulls PBIAS to VDD (MPB, stage1 M5, stage2 M7, DAC MRTAIL and MCASBIAS off)
and IPR to VDD (feedback MPD and MPS off). IBIAS still flows to VSS through MN1.
Gate current moves the held NBIAS by 36 to 80 mV in 100 us (ss_1v14_0c to ff_1v26_85c),
and MNR brings it back within about 1 us of waking, before BLANK falls.} 0 970 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 40 1100 0 0 {name=XPDINV VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 0 1100 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 80 1100 0 1 {name=l66 lab=PD_N}

T {MSP, MSI: drain switches of the sinks, 40 to 55 mV of drop over the corners. MN2 and MNI
drains stay 0.14 V or more above NBIAS, so the mirror keeps its ratio.} 0 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MSP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l71 lab=PBIAS}
C {lab_pin.sym} -20 1420 0 0 {name=l72 lab=PD_N}
C {lab_pin.sym} 20 1450 0 1 {name=l73 lab=PBIAS_SINK}
C {lab_pin.sym} 20 1420 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1420 0 0 {name=MSI l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1390 0 1 {name=l75 lab=IPR}
C {lab_pin.sym} 220 1420 0 0 {name=l76 lab=PD_N}
C {lab_pin.sym} 260 1450 0 1 {name=l77 lab=IPR_SINK}
C {lab_pin.sym} 260 1420 0 1 {name=l78 lab=VSS}

T {MPP, MPI: pull-ups of the PMOS gate lines, small because nothing loads them in PD} 0 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l79 lab=PBIAS}
C {lab_pin.sym} -20 1600 0 0 {name=l80 lab=PD_N}
C {lab_pin.sym} 20 1570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1600 0 0 {name=MPI l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1630 0 1 {name=l83 lab=IPR}
C {lab_pin.sym} 220 1600 0 0 {name=l84 lab=PD_N}
C {lab_pin.sym} 260 1570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 260 1600 0 1 {name=l86 lab=VDD}
