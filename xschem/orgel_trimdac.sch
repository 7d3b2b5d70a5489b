v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by orgel_trimdac.tcl beside this file: change the script and run it again, never this schematic} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=PBIAS}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=T4}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=T3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=T2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=T1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=T0}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=LEGA}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=OUT1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=PD}
T {RTOP1-2, RBOTTOM1-34: 36 equal rppd units, two above the tap, so dV = VREF / 18 = 25 mV at every corner} 0 -560 0 0 0.2 0.2 {}
T {0.5 x 48 um each (24.5 kohm), 0.88 Mohm in all: 0.5 uA from VREF, 0.5 mV of drop in its 1 kohm source} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RTOP1 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=UPPER1}
C {sg13g2_pr/rppd.sym} 80 -400 0 0 {name=RTOP2 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -430 0 1 {name=l3 lab=UPPER1}
C {lab_pin.sym} 80 -370 0 1 {name=l4 lab=VTAP}
C {sg13g2_pr/rppd.sym} 160 -400 0 0 {name=RBOTTOM1 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -430 0 1 {name=l5 lab=VTAP}
C {lab_pin.sym} 160 -370 0 1 {name=l6 lab=DIVIDER1}
C {sg13g2_pr/rppd.sym} 240 -400 0 0 {name=RBOTTOM2 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -430 0 1 {name=l7 lab=DIVIDER1}
C {lab_pin.sym} 240 -370 0 1 {name=l8 lab=DIVIDER2}
C {sg13g2_pr/rppd.sym} 320 -400 0 0 {name=RBOTTOM3 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=DIVIDER2}
C {lab_pin.sym} 320 -370 0 1 {name=l10 lab=DIVIDER3}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RBOTTOM4 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 1 {name=l11 lab=DIVIDER3}
C {lab_pin.sym} 400 -370 0 1 {name=l12 lab=DIVIDER4}
C {sg13g2_pr/rppd.sym} 480 -400 0 0 {name=RBOTTOM5 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -430 0 1 {name=l13 lab=DIVIDER4}
C {lab_pin.sym} 480 -370 0 1 {name=l14 lab=DIVIDER5}
C {sg13g2_pr/rppd.sym} 560 -400 0 0 {name=RBOTTOM6 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -430 0 1 {name=l15 lab=DIVIDER5}
C {lab_pin.sym} 560 -370 0 1 {name=l16 lab=DIVIDER6}
C {sg13g2_pr/rppd.sym} 640 -400 0 0 {name=RBOTTOM7 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -430 0 1 {name=l17 lab=DIVIDER6}
C {lab_pin.sym} 640 -370 0 1 {name=l18 lab=DIVIDER7}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=RBOTTOM8 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -430 0 1 {name=l19 lab=DIVIDER7}
C {lab_pin.sym} 720 -370 0 1 {name=l20 lab=DIVIDER8}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RBOTTOM9 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 1 {name=l21 lab=DIVIDER8}
C {lab_pin.sym} 800 -370 0 1 {name=l22 lab=DIVIDER9}
C {sg13g2_pr/rppd.sym} 880 -400 0 0 {name=RBOTTOM10 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -430 0 1 {name=l23 lab=DIVIDER9}
C {lab_pin.sym} 880 -370 0 1 {name=l24 lab=DIVIDER10}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RBOTTOM11 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l25 lab=DIVIDER10}
C {lab_pin.sym} 0 -270 0 1 {name=l26 lab=DIVIDER11}
C {sg13g2_pr/rppd.sym} 80 -300 0 0 {name=RBOTTOM12 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -330 0 1 {name=l27 lab=DIVIDER11}
C {lab_pin.sym} 80 -270 0 1 {name=l28 lab=DIVIDER12}
C {sg13g2_pr/rppd.sym} 160 -300 0 0 {name=RBOTTOM13 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -330 0 1 {name=l29 lab=DIVIDER12}
C {lab_pin.sym} 160 -270 0 1 {name=l30 lab=DIVIDER13}
C {sg13g2_pr/rppd.sym} 240 -300 0 0 {name=RBOTTOM14 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -330 0 1 {name=l31 lab=DIVIDER13}
C {lab_pin.sym} 240 -270 0 1 {name=l32 lab=DIVIDER14}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=RBOTTOM15 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -330 0 1 {name=l33 lab=DIVIDER14}
C {lab_pin.sym} 320 -270 0 1 {name=l34 lab=DIVIDER15}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RBOTTOM16 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=l35 lab=DIVIDER15}
C {lab_pin.sym} 400 -270 0 1 {name=l36 lab=DIVIDER16}
C {sg13g2_pr/rppd.sym} 480 -300 0 0 {name=RBOTTOM17 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -330 0 1 {name=l37 lab=DIVIDER16}
C {lab_pin.sym} 480 -270 0 1 {name=l38 lab=DIVIDER17}
C {sg13g2_pr/rppd.sym} 560 -300 0 0 {name=RBOTTOM18 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -330 0 1 {name=l39 lab=DIVIDER17}
C {lab_pin.sym} 560 -270 0 1 {name=l40 lab=DIVIDER18}
C {sg13g2_pr/rppd.sym} 640 -300 0 0 {name=RBOTTOM19 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -330 0 1 {name=l41 lab=DIVIDER18}
C {lab_pin.sym} 640 -270 0 1 {name=l42 lab=DIVIDER19}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=RBOTTOM20 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -330 0 1 {name=l43 lab=DIVIDER19}
C {lab_pin.sym} 720 -270 0 1 {name=l44 lab=DIVIDER20}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RBOTTOM21 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 1 {name=l45 lab=DIVIDER20}
C {lab_pin.sym} 800 -270 0 1 {name=l46 lab=DIVIDER21}
C {sg13g2_pr/rppd.sym} 880 -300 0 0 {name=RBOTTOM22 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -330 0 1 {name=l47 lab=DIVIDER21}
C {lab_pin.sym} 880 -270 0 1 {name=l48 lab=DIVIDER22}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RBOTTOM23 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l49 lab=DIVIDER22}
C {lab_pin.sym} 0 -170 0 1 {name=l50 lab=DIVIDER23}
C {sg13g2_pr/rppd.sym} 80 -200 0 0 {name=RBOTTOM24 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -230 0 1 {name=l51 lab=DIVIDER23}
C {lab_pin.sym} 80 -170 0 1 {name=l52 lab=DIVIDER24}
C {sg13g2_pr/rppd.sym} 160 -200 0 0 {name=RBOTTOM25 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -230 0 1 {name=l53 lab=DIVIDER24}
C {lab_pin.sym} 160 -170 0 1 {name=l54 lab=DIVIDER25}
C {sg13g2_pr/rppd.sym} 240 -200 0 0 {name=RBOTTOM26 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -230 0 1 {name=l55 lab=DIVIDER25}
C {lab_pin.sym} 240 -170 0 1 {name=l56 lab=DIVIDER26}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=RBOTTOM27 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -230 0 1 {name=l57 lab=DIVIDER26}
C {lab_pin.sym} 320 -170 0 1 {name=l58 lab=DIVIDER27}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RBOTTOM28 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l59 lab=DIVIDER27}
C {lab_pin.sym} 400 -170 0 1 {name=l60 lab=DIVIDER28}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=RBOTTOM29 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 1 {name=l61 lab=DIVIDER28}
C {lab_pin.sym} 480 -170 0 1 {name=l62 lab=DIVIDER29}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=RBOTTOM30 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -230 0 1 {name=l63 lab=DIVIDER29}
C {lab_pin.sym} 560 -170 0 1 {name=l64 lab=DIVIDER30}
C {sg13g2_pr/rppd.sym} 640 -200 0 0 {name=RBOTTOM31 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -230 0 1 {name=l65 lab=DIVIDER30}
C {lab_pin.sym} 640 -170 0 1 {name=l66 lab=DIVIDER31}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RBOTTOM32 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -230 0 1 {name=l67 lab=DIVIDER31}
C {lab_pin.sym} 720 -170 0 1 {name=l68 lab=DIVIDER32}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RBOTTOM33 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=l69 lab=DIVIDER32}
C {lab_pin.sym} 800 -170 0 1 {name=l70 lab=DIVIDER33}
C {sg13g2_pr/rppd.sym} 880 -200 0 0 {name=RBOTTOM34 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -230 0 1 {name=l71 lab=DIVIDER33}
C {lab_pin.sym} 880 -170 0 1 {name=l72 lab=VSS}
T {MRTAIL: one PU, 16 uA, a quarter of M5} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MRTAIL l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l73 lab=REPLICA_TAIL}
C {lab_pin.sym} -20 -60 0 0 {name=l74 lab=PBIAS}
C {lab_pin.sym} 20 -90 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l76 lab=VDD}
T {MRA, MRB: W/L and current density of one M1 instance (K = 4), L doubled for four times its area against mismatch} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MRA l=1u w=45u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l77 lab=REPLICA_A}
C {lab_pin.sym} 180 -60 0 0 {name=l78 lab=VREF}
C {lab_pin.sym} 220 -90 0 1 {name=l79 lab=REPLICA_TAIL}
C {lab_pin.sym} 220 -60 0 1 {name=l80 lab=REPLICA_TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MRB l=1u w=45u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l81 lab=REPLICA_B}
C {lab_pin.sym} 380 -60 0 0 {name=l82 lab=VTAP}
C {lab_pin.sym} 420 -90 0 1 {name=l83 lab=REPLICA_TAIL}
C {lab_pin.sym} 420 -60 0 1 {name=l84 lab=REPLICA_TAIL}
T {MNA, MNB: 48 um2 for matching, VGS near V(LEGA) at IA, so the replica drains sit where M1 and M2 drain} 0 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNA l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l85 lab=REPLICA_A}
C {lab_pin.sym} -20 160 0 0 {name=l86 lab=REPLICA_A}
C {lab_pin.sym} 20 190 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNB l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l89 lab=REPLICA_B}
C {lab_pin.sym} 180 160 0 0 {name=l90 lab=REPLICA_A}
C {lab_pin.sym} 220 190 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l92 lab=VSS}
T {MND, MNE: VGS of MNA at the difference current (16 Iu), so MNB sees the drain voltage of MNA} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MND l=8u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l93 lab=REPLICA_B}
C {lab_pin.sym} 380 160 0 0 {name=l94 lab=REPLICA_B}
C {lab_pin.sym} 420 190 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNE l=8u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l97 lab=MIRROR_OUT}
C {lab_pin.sym} 580 160 0 0 {name=l98 lab=REPLICA_B}
C {lab_pin.sym} 620 190 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l100 lab=VSS}
T {MCASDIODE, MCASFOOT: the current density of MCASCODE and MND at 0.45 uA, so MIRROR_OUT sits at V(REPLICA_B)} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MCASDIODE l=2u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l101 lab=CASCODE_GATE}
C {lab_pin.sym} 780 160 0 0 {name=l102 lab=CASCODE_GATE}
C {lab_pin.sym} 820 190 0 1 {name=l103 lab=CASCODE_SOURCE}
C {lab_pin.sym} 820 160 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MCASFOOT l=8u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l105 lab=CASCODE_SOURCE}
C {lab_pin.sym} 980 160 0 0 {name=l106 lab=CASCODE_SOURCE}
C {lab_pin.sym} 1020 190 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MCASCODE l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l109 lab=PREF}
C {lab_pin.sym} 1180 160 0 0 {name=l110 lab=CASCODE_GATE}
C {lab_pin.sym} 1220 190 0 1 {name=l111 lab=MIRROR_OUT}
C {lab_pin.sym} 1220 160 0 1 {name=l112 lab=VSS}
T {MCASBIAS: W/L 1/40 of a PU (0.45 uA), fed from PBIAS so that the cascode is biased before PLINE is up} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MCASBIAS l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l113 lab=CASCODE_GATE}
C {lab_pin.sym} 1380 160 0 0 {name=l114 lab=PBIAS}
C {lab_pin.sym} 1420 130 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1420 160 0 1 {name=l116 lab=VDD}
T {MREF: 16 unit copies carry the difference current, so Iu = (IB - IA) / 16} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MREF0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l117 lab=PREF}
C {lab_pin.sym} -20 360 0 0 {name=l118 lab=PREF}
C {lab_pin.sym} 20 330 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 360 0 0 {name=MREF1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 390 0 1 {name=l121 lab=PREF}
C {lab_pin.sym} 100 360 0 0 {name=l122 lab=PREF}
C {lab_pin.sym} 140 330 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 140 360 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 360 0 0 {name=MREF2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 390 0 1 {name=l125 lab=PREF}
C {lab_pin.sym} 220 360 0 0 {name=l126 lab=PREF}
C {lab_pin.sym} 260 330 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 260 360 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 360 0 0 {name=MREF3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l129 lab=PREF}
C {lab_pin.sym} 340 360 0 0 {name=l130 lab=PREF}
C {lab_pin.sym} 380 330 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 380 360 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=MREF4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l133 lab=PREF}
C {lab_pin.sym} 460 360 0 0 {name=l134 lab=PREF}
C {lab_pin.sym} 500 330 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 500 360 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=MREF5 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l137 lab=PREF}
C {lab_pin.sym} 580 360 0 0 {name=l138 lab=PREF}
C {lab_pin.sym} 620 330 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 620 360 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=MREF6 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l141 lab=PREF}
C {lab_pin.sym} 700 360 0 0 {name=l142 lab=PREF}
C {lab_pin.sym} 740 330 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 740 360 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=MREF7 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=l145 lab=PREF}
C {lab_pin.sym} 820 360 0 0 {name=l146 lab=PREF}
C {lab_pin.sym} 860 330 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 860 360 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MREF8 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l149 lab=PREF}
C {lab_pin.sym} -20 260 0 0 {name=l150 lab=PREF}
C {lab_pin.sym} 20 230 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 260 0 0 {name=MREF9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 290 0 1 {name=l153 lab=PREF}
C {lab_pin.sym} 100 260 0 0 {name=l154 lab=PREF}
C {lab_pin.sym} 140 230 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 140 260 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 260 0 0 {name=MREF10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l157 lab=PREF}
C {lab_pin.sym} 220 260 0 0 {name=l158 lab=PREF}
C {lab_pin.sym} 260 230 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 260 260 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MREF11 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l161 lab=PREF}
C {lab_pin.sym} 340 260 0 0 {name=l162 lab=PREF}
C {lab_pin.sym} 380 230 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 380 260 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=MREF12 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l165 lab=PREF}
C {lab_pin.sym} 460 260 0 0 {name=l166 lab=PREF}
C {lab_pin.sym} 500 230 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 500 260 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MREF13 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l169 lab=PREF}
C {lab_pin.sym} 580 260 0 0 {name=l170 lab=PREF}
C {lab_pin.sym} 620 230 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 620 260 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MREF14 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l173 lab=PREF}
C {lab_pin.sym} 700 260 0 0 {name=l174 lab=PREF}
C {lab_pin.sym} 740 230 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 740 260 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MREF15 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l177 lab=PREF}
C {lab_pin.sym} 820 260 0 0 {name=l178 lab=PREF}
C {lab_pin.sym} 860 230 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=l180 lab=VDD}
T {MFILTER, CFILTER: 1.45 Mohm in triode and 5 pF of MIM to VDD, 22 kHz (20 to 23 kHz over ss and ff)} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MFILTER l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l181 lab=PREF}
C {lab_pin.sym} 1180 360 0 0 {name=l182 lab=PD_N}
C {lab_pin.sym} 1220 390 0 1 {name=l183 lab=PLINE}
C {lab_pin.sym} 1220 360 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 360 0 0 {name=CFILTER model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 330 0 1 {name=l185 lab=PLINE}
C {lab_pin.sym} 1400 390 0 1 {name=l186 lab=VDD}
T {MUNIT: 4 um2 and VSG near 0.6 V at Iu, so sigma(Iu) is 1.1 percent and the gate leakage drop in MFILTER stays near 0.5 mV} 0 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MUNIT0_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l187 lab=GROUP0}
C {lab_pin.sym} -20 560 0 0 {name=l188 lab=PLINE}
C {lab_pin.sym} 20 530 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MUNIT1_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l191 lab=GROUP1}
C {lab_pin.sym} -20 760 0 0 {name=l192 lab=PLINE}
C {lab_pin.sym} 20 730 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 20 760 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 760 0 0 {name=MUNIT1_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 790 0 1 {name=l195 lab=GROUP1}
C {lab_pin.sym} 100 760 0 0 {name=l196 lab=PLINE}
C {lab_pin.sym} 140 730 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 140 760 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MUNIT2_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l199 lab=GROUP2}
C {lab_pin.sym} -20 960 0 0 {name=l200 lab=PLINE}
C {lab_pin.sym} 20 930 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 960 0 0 {name=MUNIT2_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 990 0 1 {name=l203 lab=GROUP2}
C {lab_pin.sym} 100 960 0 0 {name=l204 lab=PLINE}
C {lab_pin.sym} 140 930 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 140 960 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=MUNIT2_2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 990 0 1 {name=l207 lab=GROUP2}
C {lab_pin.sym} 220 960 0 0 {name=l208 lab=PLINE}
C {lab_pin.sym} 260 930 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 260 960 0 1 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=MUNIT2_3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l211 lab=GROUP2}
C {lab_pin.sym} 340 960 0 0 {name=l212 lab=PLINE}
C {lab_pin.sym} 380 930 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 380 960 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MUNIT3_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l215 lab=GROUP3}
C {lab_pin.sym} -20 1160 0 0 {name=l216 lab=PLINE}
C {lab_pin.sym} 20 1130 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 20 1160 0 1 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1160 0 0 {name=MUNIT3_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1190 0 1 {name=l219 lab=GROUP3}
C {lab_pin.sym} 100 1160 0 0 {name=l220 lab=PLINE}
C {lab_pin.sym} 140 1130 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 140 1160 0 1 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1160 0 0 {name=MUNIT3_2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1190 0 1 {name=l223 lab=GROUP3}
C {lab_pin.sym} 220 1160 0 0 {name=l224 lab=PLINE}
C {lab_pin.sym} 260 1130 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 260 1160 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1160 0 0 {name=MUNIT3_3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1190 0 1 {name=l227 lab=GROUP3}
C {lab_pin.sym} 340 1160 0 0 {name=l228 lab=PLINE}
C {lab_pin.sym} 380 1130 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 380 1160 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1160 0 0 {name=MUNIT3_4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1190 0 1 {name=l231 lab=GROUP3}
C {lab_pin.sym} 460 1160 0 0 {name=l232 lab=PLINE}
C {lab_pin.sym} 500 1130 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 500 1160 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1160 0 0 {name=MUNIT3_5 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1190 0 1 {name=l235 lab=GROUP3}
C {lab_pin.sym} 580 1160 0 0 {name=l236 lab=PLINE}
C {lab_pin.sym} 620 1130 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 620 1160 0 1 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1160 0 0 {name=MUNIT3_6 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1190 0 1 {name=l239 lab=GROUP3}
C {lab_pin.sym} 700 1160 0 0 {name=l240 lab=PLINE}
C {lab_pin.sym} 740 1130 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 740 1160 0 1 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1160 0 0 {name=MUNIT3_7 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1190 0 1 {name=l243 lab=GROUP3}
C {lab_pin.sym} 820 1160 0 0 {name=l244 lab=PLINE}
C {lab_pin.sym} 860 1130 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 860 1160 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MUNIT4_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l247 lab=GROUP4}
C {lab_pin.sym} -20 1360 0 0 {name=l248 lab=PLINE}
C {lab_pin.sym} 20 1330 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 20 1360 0 1 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1360 0 0 {name=MUNIT4_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1390 0 1 {name=l251 lab=GROUP4}
C {lab_pin.sym} 100 1360 0 0 {name=l252 lab=PLINE}
C {lab_pin.sym} 140 1330 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 140 1360 0 1 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1360 0 0 {name=MUNIT4_2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1390 0 1 {name=l255 lab=GROUP4}
C {lab_pin.sym} 220 1360 0 0 {name=l256 lab=PLINE}
C {lab_pin.sym} 260 1330 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 260 1360 0 1 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1360 0 0 {name=MUNIT4_3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1390 0 1 {name=l259 lab=GROUP4}
C {lab_pin.sym} 340 1360 0 0 {name=l260 lab=PLINE}
C {lab_pin.sym} 380 1330 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 380 1360 0 1 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1360 0 0 {name=MUNIT4_4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1390 0 1 {name=l263 lab=GROUP4}
C {lab_pin.sym} 460 1360 0 0 {name=l264 lab=PLINE}
C {lab_pin.sym} 500 1330 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 500 1360 0 1 {name=l266 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1360 0 0 {name=MUNIT4_5 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1390 0 1 {name=l267 lab=GROUP4}
C {lab_pin.sym} 580 1360 0 0 {name=l268 lab=PLINE}
C {lab_pin.sym} 620 1330 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 620 1360 0 1 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1360 0 0 {name=MUNIT4_6 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 1 {name=l271 lab=GROUP4}
C {lab_pin.sym} 700 1360 0 0 {name=l272 lab=PLINE}
C {lab_pin.sym} 740 1330 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 740 1360 0 1 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1360 0 0 {name=MUNIT4_7 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1390 0 1 {name=l275 lab=GROUP4}
C {lab_pin.sym} 820 1360 0 0 {name=l276 lab=PLINE}
C {lab_pin.sym} 860 1330 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 860 1360 0 1 {name=l278 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1360 0 0 {name=MUNIT4_8 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1390 0 1 {name=l279 lab=GROUP4}
C {lab_pin.sym} 940 1360 0 0 {name=l280 lab=PLINE}
C {lab_pin.sym} 980 1330 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 980 1360 0 1 {name=l282 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1360 0 0 {name=MUNIT4_9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1390 0 1 {name=l283 lab=GROUP4}
C {lab_pin.sym} 1060 1360 0 0 {name=l284 lab=PLINE}
C {lab_pin.sym} 1100 1330 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1100 1360 0 1 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1360 0 0 {name=MUNIT4_10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1390 0 1 {name=l287 lab=GROUP4}
C {lab_pin.sym} 1180 1360 0 0 {name=l288 lab=PLINE}
C {lab_pin.sym} 1220 1330 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 1220 1360 0 1 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1360 0 0 {name=MUNIT4_11 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1390 0 1 {name=l291 lab=GROUP4}
C {lab_pin.sym} 1300 1360 0 0 {name=l292 lab=PLINE}
C {lab_pin.sym} 1340 1330 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1340 1360 0 1 {name=l294 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1360 0 0 {name=MUNIT4_12 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1390 0 1 {name=l295 lab=GROUP4}
C {lab_pin.sym} 1420 1360 0 0 {name=l296 lab=PLINE}
C {lab_pin.sym} 1460 1330 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 1460 1360 0 1 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1360 0 0 {name=MUNIT4_13 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1390 0 1 {name=l299 lab=GROUP4}
C {lab_pin.sym} 1540 1360 0 0 {name=l300 lab=PLINE}
C {lab_pin.sym} 1580 1330 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1580 1360 0 1 {name=l302 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1360 0 0 {name=MUNIT4_14 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 1 {name=l303 lab=GROUP4}
C {lab_pin.sym} 1660 1360 0 0 {name=l304 lab=PLINE}
C {lab_pin.sym} 1700 1330 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 1700 1360 0 1 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1360 0 0 {name=MUNIT4_15 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1390 0 1 {name=l307 lab=GROUP4}
C {lab_pin.sym} 1780 1360 0 0 {name=l308 lab=PLINE}
C {lab_pin.sym} 1820 1330 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 1820 1360 0 1 {name=l310 lab=VDD}
T {MLEGA, MOUT: small NMOS, VGS of 0.8 V when on and -0.4 V when off at nodes near 0.4 V} 2000 440 0 0 0.2 0.2 {}
T {XNOROUT, XNORLEGA: MOUT on for Tk low and MLEGA for Tk high, both open in PD so that the units take nothing from the held PLINE} 2000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MLEGA0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l311 lab=LEGA}
C {lab_pin.sym} 1980 560 0 0 {name=l312 lab=STEER_LEGA0}
C {lab_pin.sym} 2020 590 0 1 {name=l313 lab=GROUP0}
C {lab_pin.sym} 2020 560 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 560 0 0 {name=MOUT0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=l315 lab=OUT1}
C {lab_pin.sym} 2180 560 0 0 {name=l316 lab=STEER_OUT0}
C {lab_pin.sym} 2220 590 0 1 {name=l317 lab=GROUP0}
C {lab_pin.sym} 2220 560 0 1 {name=l318 lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2500 560 0 0 {name=XNOROUT0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2440 540 0 0 {name=l319 lab=T0}
C {lab_pin.sym} 2440 580 0 0 {name=l320 lab=PD}
C {lab_pin.sym} 2560 560 0 1 {name=l321 lab=STEER_OUT0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 560 0 0 {name=XNORLEGA0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 540 0 0 {name=l322 lab=STEER_OUT0}
C {lab_pin.sym} 2740 580 0 0 {name=l323 lab=PD}
C {lab_pin.sym} 2860 560 0 1 {name=l324 lab=STEER_LEGA0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 760 0 0 {name=MLEGA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l325 lab=LEGA}
C {lab_pin.sym} 1980 760 0 0 {name=l326 lab=STEER_LEGA1}
C {lab_pin.sym} 2020 790 0 1 {name=l327 lab=GROUP1}
C {lab_pin.sym} 2020 760 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 760 0 0 {name=MOUT1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 730 0 1 {name=l329 lab=OUT1}
C {lab_pin.sym} 2180 760 0 0 {name=l330 lab=STEER_OUT1}
C {lab_pin.sym} 2220 790 0 1 {name=l331 lab=GROUP1}
C {lab_pin.sym} 2220 760 0 1 {name=l332 lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2500 760 0 0 {name=XNOROUT1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2440 740 0 0 {name=l333 lab=T1}
C {lab_pin.sym} 2440 780 0 0 {name=l334 lab=PD}
C {lab_pin.sym} 2560 760 0 1 {name=l335 lab=STEER_OUT1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 760 0 0 {name=XNORLEGA1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 740 0 0 {name=l336 lab=STEER_OUT1}
C {lab_pin.sym} 2740 780 0 0 {name=l337 lab=PD}
C {lab_pin.sym} 2860 760 0 1 {name=l338 lab=STEER_LEGA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MLEGA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l339 lab=LEGA}
C {lab_pin.sym} 1980 960 0 0 {name=l340 lab=STEER_LEGA2}
C {lab_pin.sym} 2020 990 0 1 {name=l341 lab=GROUP2}
C {lab_pin.sym} 2020 960 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=MOUT2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l343 lab=OUT1}
C {lab_pin.sym} 2180 960 0 0 {name=l344 lab=STEER_OUT2}
C {lab_pin.sym} 2220 990 0 1 {name=l345 lab=GROUP2}
C {lab_pin.sym} 2220 960 0 1 {name=l346 lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2500 960 0 0 {name=XNOROUT2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2440 940 0 0 {name=l347 lab=T2}
C {lab_pin.sym} 2440 980 0 0 {name=l348 lab=PD}
C {lab_pin.sym} 2560 960 0 1 {name=l349 lab=STEER_OUT2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 960 0 0 {name=XNORLEGA2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 940 0 0 {name=l350 lab=STEER_OUT2}
C {lab_pin.sym} 2740 980 0 0 {name=l351 lab=PD}
C {lab_pin.sym} 2860 960 0 1 {name=l352 lab=STEER_LEGA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=MLEGA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l353 lab=LEGA}
C {lab_pin.sym} 1980 1160 0 0 {name=l354 lab=STEER_LEGA3}
C {lab_pin.sym} 2020 1190 0 1 {name=l355 lab=GROUP3}
C {lab_pin.sym} 2020 1160 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1160 0 0 {name=MOUT3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1130 0 1 {name=l357 lab=OUT1}
C {lab_pin.sym} 2180 1160 0 0 {name=l358 lab=STEER_OUT3}
C {lab_pin.sym} 2220 1190 0 1 {name=l359 lab=GROUP3}
C {lab_pin.sym} 2220 1160 0 1 {name=l360 lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2500 1160 0 0 {name=XNOROUT3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2440 1140 0 0 {name=l361 lab=T3}
C {lab_pin.sym} 2440 1180 0 0 {name=l362 lab=PD}
C {lab_pin.sym} 2560 1160 0 1 {name=l363 lab=STEER_OUT3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 1160 0 0 {name=XNORLEGA3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 1140 0 0 {name=l364 lab=STEER_OUT3}
C {lab_pin.sym} 2740 1180 0 0 {name=l365 lab=PD}
C {lab_pin.sym} 2860 1160 0 1 {name=l366 lab=STEER_LEGA3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1360 0 0 {name=MLEGA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l367 lab=LEGA}
C {lab_pin.sym} 1980 1360 0 0 {name=l368 lab=STEER_LEGA4}
C {lab_pin.sym} 2020 1390 0 1 {name=l369 lab=GROUP4}
C {lab_pin.sym} 2020 1360 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1360 0 0 {name=MOUT4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1330 0 1 {name=l371 lab=OUT1}
C {lab_pin.sym} 2180 1360 0 0 {name=l372 lab=STEER_OUT4}
C {lab_pin.sym} 2220 1390 0 1 {name=l373 lab=GROUP4}
C {lab_pin.sym} 2220 1360 0 1 {name=l374 lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2500 1360 0 0 {name=XNOROUT4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2440 1340 0 0 {name=l375 lab=T4}
C {lab_pin.sym} 2440 1380 0 0 {name=l376 lab=PD}
C {lab_pin.sym} 2560 1360 0 1 {name=l377 lab=STEER_OUT4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2800 1360 0 0 {name=XNORLEGA4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2740 1340 0 0 {name=l378 lab=STEER_OUT4}
C {lab_pin.sym} 2740 1380 0 0 {name=l379 lab=PD}
C {lab_pin.sym} 2860 1360 0 1 {name=l380 lab=STEER_LEGA4}
T {PD holds PLINE on CFILTER with MFILTER and every MLEGA and MOUT open, so MUNIT passes nothing.} 0 1600 0 0 0.2 0.2 {}
T {PD pulls PREF to VDD (MREF off), CASCODE_GATE to VSS (MCASDIODE, MCASCODE off),} 0 1620 0 0 0.2 0.2 {}
T {REPLICA_A to VSS (MNA, MNB off) and REPLICA_B to VSS (MND, MNE off). PBIAS at VDD from orgel_bias turns off MRTAIL and MCASBIAS.} 0 1640 0 0 0.2 0.2 {}
T {MPDREF, MPDCASCODE, MPDREPLICAA, MPDREPLICAB: 0.5u/0.5u, small because nothing drives these lines once PBIAS is at VDD} 0 1660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1760 0 0 {name=XPDINV VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1760 0 0 {name=l381 lab=PD}
C {lab_pin.sym} 40 1760 0 1 {name=l382 lab=PD_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=MPDREF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l383 lab=PREF}
C {lab_pin.sym} 180 1760 0 0 {name=l384 lab=PD_N}
C {lab_pin.sym} 220 1730 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 220 1760 0 1 {name=l386 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MPDCASCODE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l387 lab=CASCODE_GATE}
C {lab_pin.sym} 380 1760 0 0 {name=l388 lab=PD}
C {lab_pin.sym} 420 1790 0 1 {name=l389 lab=VSS}
C {lab_pin.sym} 420 1760 0 1 {name=l390 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1760 0 0 {name=MPDREPLICAA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l391 lab=REPLICA_A}
C {lab_pin.sym} 580 1760 0 0 {name=l392 lab=PD}
C {lab_pin.sym} 620 1790 0 1 {name=l393 lab=VSS}
C {lab_pin.sym} 620 1760 0 1 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1760 0 0 {name=MPDREPLICAB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l395 lab=REPLICA_B}
C {lab_pin.sym} 780 1760 0 0 {name=l396 lab=PD}
C {lab_pin.sym} 820 1790 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 820 1760 0 1 {name=l398 lab=VSS}
T {The units' gate current moves the held PLINE by 10 mV (tt) to 23 mV (ff_1v26_85c) in 100 us of PD, too much for MFILTER to remove before BLANK falls.} 0 1860 0 0 0.2 0.2 {}
T {MREFRESH therefore shorts MFILTER from PD falling until WAKE_TIMER, charged by MWAKECHARGE (the current of MCASBIAS), crosses the NOR threshold.} 0 1880 0 0 0.2 0.2 {}
T {MWAKECAP sets that to 1.0 to 1.35 us over ss_1v14_0c, tt and ff_1v26_85c, so REFRESH ends with BLANK still high. It also runs once at power-up.} 0 1900 0 0 0.2 0.2 {}
T {MWAKECHARGE: MCASBIAS's size, so its current follows PBIAS. MWAKERESET: 0.5u/0.5u, empties the timer in PD. MREFRESH: 4u/0.5u, a few kohm against MFILTER's 1.45 Mohm, so PLINE follows PREF within the refresh.} 0 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MWAKERESET l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l399 lab=WAKE_TIMER}
C {lab_pin.sym} -20 1960 0 0 {name=l400 lab=PD}
C {lab_pin.sym} 20 1990 0 1 {name=l401 lab=VSS}
C {lab_pin.sym} 20 1960 0 1 {name=l402 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1960 0 0 {name=MWAKECHARGE l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1990 0 1 {name=l403 lab=WAKE_TIMER}
C {lab_pin.sym} 180 1960 0 0 {name=l404 lab=PBIAS}
C {lab_pin.sym} 220 1930 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 220 1960 0 1 {name=l406 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1960 0 0 {name=MWAKECAP l=16u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1930 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 380 1960 0 0 {name=l408 lab=WAKE_TIMER}
C {lab_pin.sym} 420 1990 0 1 {name=l409 lab=VSS}
C {lab_pin.sym} 420 1960 0 1 {name=l410 lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 1960 0 0 {name=XNORREFRESH VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 1940 0 0 {name=l411 lab=WAKE_TIMER}
C {lab_pin.sym} 640 1980 0 0 {name=l412 lab=PD}
C {lab_pin.sym} 760 1960 0 1 {name=l413 lab=REFRESH}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1960 0 0 {name=MREFRESH l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 1 {name=l414 lab=PREF}
C {lab_pin.sym} 980 1960 0 0 {name=l415 lab=REFRESH}
C {lab_pin.sym} 1020 1990 0 1 {name=l416 lab=PLINE}
C {lab_pin.sym} 1020 1960 0 1 {name=l417 lab=VSS}
