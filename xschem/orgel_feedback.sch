v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEEDBACK NETWORK} -380 -700 0 0 0.4 0.4 {}
T {C1 and C2 are split over two summing nodes. INN takes C1A, C1B and C2, and MID takes C1C, C1D and the
four midpoint capacitors. Each node sees IN and OUT in the ratio 2 to 1, so MID carries no signal while the
loop holds INN. The pseudo-resistor runs from INN through R1 to MID and through R2 to OUT. CMID and R1 keep
the harmonic current of R2, which sees the whole swing, away from INN.} -380 -660 0 0 0.25 0.25 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -500 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -460 0 0 {name=p6 lab=IPR}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=BLANK}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=PD}

T {SUMMING NODES} 0 -420 0 0 0.3 0.3 {}
T {Unit Cu of 749.8 fF (w=l=22.305u at 1.5 fF/um2 plus the kit's edge term). C1A and C1B make C1 at INN and
C2 is one unit, so the gain at INN is a ratio of units. Top plates on INN.} 0 -380 0 0 0.25 0.25 {}
T {Unit Cm of 249.9 fF (w=l=12.855u). C1C and C1D balance the two midpoint pairs, which hold Cm in all, so C1
sums to 2 pF and C2 to 1 pF. CMID of 941 fF (w=l=25u) sets the filter corner with R1. Top plates on MID.} 0 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1A model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 1 {name=l1 lab=INN}
C {lab_pin.sym} 0 -120 0 1 {name=l2 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 120 -150 0 0 {name=C1B model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l3 lab=INN}
C {lab_pin.sym} 120 -120 0 1 {name=l4 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 240 -150 0 0 {name=C2 model=cap_cmim w=22.305u l=22.305u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -180 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 240 -120 0 1 {name=l6 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C1C model=cap_cmim w=12.855u l=12.855u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 1 {name=l7 lab=MID}
C {lab_pin.sym} 400 -120 0 1 {name=l8 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 520 -150 0 0 {name=C1D model=cap_cmim w=12.855u l=12.855u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 520 -120 0 1 {name=l10 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 680 -150 0 0 {name=CMID model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -180 0 1 {name=l11 lab=MID}
C {lab_pin.sym} 680 -120 0 1 {name=l12 lab=VSS}

T {OUTER PSEUDO-RESISTOR R2, MID TO OUT} 0 0 0 0 0.3 0.3 {}
T {MR2A, MR2B: w=13.7u l=0.5u ng=2, a third of the series R (1.0 of 3.0 Mohm at ff_1v26_85c). Sources and n-well on X2.} 0 40 0 0 0.25 0.25 {}
T {MF2: w=0.3u l=10u, VSG of the sections about 0.2 V at 14 nA. Narrow and long, so that R tracks the sections over the
corners. Drawn in an isolated p-well with its bulk on its source and the isolation on X2, because body effect would
make the I-V lopsided by 60%. MS2: the 14 nA sink, a copy of MND.} 0 70 0 0 0.25 0.25 {}
T {Midpoint capacitors, Cm each to MID. The OUT side is larger by the estimated ground load of its node (CX2O 281.3 fF at
13.64u, CG2O 251.7 fF at 12.9u), so X2 and G2 follow exactly half of the swing across R2 and the tone rectifies nothing.
MF2 runs so weakly that these capacitors, not MF2, move G2 at 1 MHz. Top plates on X2 and G2.} 0 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MR2A l=0.5u w=13.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l13 lab=X2}
C {lab_pin.sym} -20 340 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=MID}
C {lab_pin.sym} 20 340 0 1 {name=l16 lab=X2}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 340 0 0 {name=MR2B l=0.5u w=13.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 310 0 1 {name=l17 lab=X2}
C {lab_pin.sym} 140 340 0 0 {name=l18 lab=G2}
C {lab_pin.sym} 180 370 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 180 340 0 1 {name=l20 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 340 0 0 {name=MF2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 310 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 300 340 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 340 370 0 1 {name=l23 lab=G2}
C {lab_pin.sym} 340 340 0 1 {name=l24 lab=G2}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 340 0 0 {name=MS2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l25 lab=G2}
C {lab_pin.sym} 460 340 0 0 {name=l26 lab=NSINK}
C {lab_pin.sym} 500 370 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 500 340 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 340 0 0 {name=CX2M model=cap_cmim w=12.855u l=12.855u m=1 spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l29 lab=X2}
C {lab_pin.sym} 640 370 0 1 {name=l30 lab=MID}
C {sg13g2_pr/cap_cmim.sym} 760 340 0 0 {name=CX2O model=cap_cmim w=13.64u l=13.64u m=1 spiceprefix=X}
C {lab_pin.sym} 760 310 0 1 {name=l31 lab=X2}
C {lab_pin.sym} 760 370 0 1 {name=l32 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 880 340 0 0 {name=CG2M model=cap_cmim w=12.855u l=12.855u m=1 spiceprefix=X}
C {lab_pin.sym} 880 310 0 1 {name=l33 lab=G2}
C {lab_pin.sym} 880 370 0 1 {name=l34 lab=MID}
C {sg13g2_pr/cap_cmim.sym} 1000 340 0 0 {name=CG2O model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 310 0 1 {name=l35 lab=G2}
C {lab_pin.sym} 1000 370 0 1 {name=l36 lab=OUT}

T {INNER PSEUDO-RESISTOR R1, INN TO MID} 0 480 0 0 0.3 0.3 {}
T {MR1A, MR1B: w=6.1u l=0.5u ng=2, two thirds of the series R, so that the resistor that meets INN is the larger one and
its noise current is the smaller. R1 sees only the ripple on MID and needs no midpoint capacitors.
MF1 and MS1 as MF2 and MS2, with the isolated p-well on G1 and the isolation on X1.} 0 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MR1A l=0.5u w=6.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=X1}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=G1}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=INN}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=X1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 700 0 0 {name=MR1B l=0.5u w=6.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 670 0 1 {name=l41 lab=X1}
C {lab_pin.sym} 140 700 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 180 730 0 1 {name=l43 lab=MID}
C {lab_pin.sym} 180 700 0 1 {name=l44 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 0 {name=MF1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 300 700 0 0 {name=l46 lab=X1}
C {lab_pin.sym} 340 730 0 1 {name=l47 lab=G1}
C {lab_pin.sym} 340 700 0 1 {name=l48 lab=G1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=MS1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l49 lab=G1}
C {lab_pin.sym} 460 700 0 0 {name=l50 lab=NSINK}
C {lab_pin.sym} 500 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 500 700 0 1 {name=l52 lab=VSS}

T {SINK BIAS} 0 840 0 0 0.3 0.3 {}
T {IPR is one 2.5 uA unit of orgel_bias. MPD (w=4u l=1u) is its diode. MPS (w=0.3u l=20u) takes about 1/170 of
it, 14.6 nA at tt and 12 to 19 nA at the corners, into the diode MND (w=0.5u l=4u) that MS1 and MS2 copy.} 0 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l54 lab=IPR}
C {lab_pin.sym} 20 1050 0 1 {name=l55 lab=IPR}
C {lab_pin.sym} 20 1020 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1020 0 0 {name=MPS l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 990 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 140 1020 0 0 {name=l58 lab=IPR}
C {lab_pin.sym} 180 1050 0 1 {name=l59 lab=NSINK}
C {lab_pin.sym} 180 1020 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1020 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 1 {name=l61 lab=NSINK}
C {lab_pin.sym} 300 1020 0 0 {name=l62 lab=NSINK}
C {lab_pin.sym} 340 1050 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 340 1020 0 1 {name=l64 lab=VSS}

T {WELL AND WIRE LOADS} 0 1160 0 0 0.3 0.3 {}
T {The PSP model has no well-to-substrate junction, so these are estimates. X2 and X1: the n-well of the two sections
merged with the isolation of the follower, about 100 um2 with 40 um of edge at 0.45 V, plus wire. G2-X2 and G1-X1:
the follower's isolated p-well junction. The others are wire.} 0 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1340 0 0 {name=CWX2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1310 0 1 {name=l65 lab=X2}
C {lab_pin.sym} 0 1370 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 1340 0 0 {name=CWG2X model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 1310 0 1 {name=l67 lab=G2}
C {lab_pin.sym} 120 1370 0 1 {name=l68 lab=X2}
C {sg13g2_pr/cap_cpara.sym} 240 1340 0 0 {name=CWG2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 240 1310 0 1 {name=l69 lab=G2}
C {lab_pin.sym} 240 1370 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1340 0 0 {name=CWX1 model=cparasitic C=23f spiceprefix=X}
C {lab_pin.sym} 360 1310 0 1 {name=l71 lab=X1}
C {lab_pin.sym} 360 1370 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1340 0 0 {name=CWG1X model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 1310 0 1 {name=l73 lab=G1}
C {lab_pin.sym} 480 1370 0 1 {name=l74 lab=X1}
C {sg13g2_pr/cap_cpara.sym} 600 1340 0 0 {name=CWG1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1310 0 1 {name=l75 lab=G1}
C {lab_pin.sym} 600 1370 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1340 0 0 {name=CWMID model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1310 0 1 {name=l77 lab=MID}
C {lab_pin.sym} 720 1370 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1340 0 0 {name=CWINN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 1310 0 1 {name=l79 lab=INN}
C {lab_pin.sym} 840 1370 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1340 0 0 {name=CWOUT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 1310 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 960 1370 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 1340 0 0 {name=CWIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 1310 0 1 {name=l83 lab=IN}
C {lab_pin.sym} 1080 1370 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1340 0 0 {name=CWNS model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1310 0 1 {name=l85 lab=NSINK}
C {lab_pin.sym} 1200 1370 0 1 {name=l86 lab=VSS}

T {BLANK SWITCHES} 0 1480 0 0 0.3 0.3 {}
T {While BLANK is high, SB1 closes the loop from INN to OUT, SB2 ties MID to OUT, and the core follows VREF. Both are
NMOS alone, gate on BLANK and bulk on VSS, so that no gate or well on INN or MID sits at VDD in normal operation
(complementary switches with dummies cost 2 dB of PSRR). SB1 (MSB1: w=2u l=0.13u) is 2.9 kohm at ss_1v14_0c and
carries 38 uA of the burst (C1A and C1B) there with INN within -37 and +100 mV of its rest. At 1.5u OUT swung from
0.27 to 0.95 V, G2 was left 20 mV high, and OUT was 3.7 mV off 10 us after BLANK fell. The channel charge and overlap
feedthrough stay on INN when BLANK falls and move OUT by 1 mV for every 0.75 fC, about 2.5 mV at ff_1v26_85c, where
3u would give 3.7 mV.} 0 1520 0 0 0.25 0.25 {}
T {SB2 (MSB2: w=0.5u) carries the current of C1C and C1D, a quarter of the burst's, so at a quarter of the width it
keeps MID within 60 mV of its rest during the burst at ss_1v14_0c.} 0 1660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1740 0 0 {name=MSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1710 0 1 {name=l89 lab=INN}
C {lab_pin.sym} 180 1740 0 0 {name=l90 lab=BLANK}
C {lab_pin.sym} 220 1770 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 220 1740 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l105 lab=MID}
C {lab_pin.sym} 180 1900 0 0 {name=l106 lab=BLANK}
C {lab_pin.sym} 220 1930 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 220 1900 0 1 {name=l108 lab=VSS}

T {SECTION NODES IN BLANK} 0 2000 0 0 0.3 0.3 {}
T {MSX1 ties X1 to MID, and MSX2M and MSX2O tie X2 to both MID and OUT (w=0.3u l=0.13u each). G1 and G2 are left to
their followers. X2 has to sit halfway between MID and OUT during the burst, because G2 follows both through CG2M and
CG2O. Tied to OUT alone, X2 would leave G2 behind by half of the MID to OUT swing, and the follower would pump G2 up
(14 mV at ss_1v14_0c). When BLANK falls, G1 is within 0.3 mV of its rest, and G2 within 0.8 mV at tt and 7.3 mV at
ss_1v14_0c, which its follower then removes in a few us.} 0 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MSX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l121 lab=X1}
C {lab_pin.sym} 180 2200 0 0 {name=l122 lab=BLANK}
C {lab_pin.sym} 220 2230 0 1 {name=l123 lab=MID}
C {lab_pin.sym} 220 2200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2200 0 0 {name=MSX2M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2170 0 1 {name=l125 lab=X2}
C {lab_pin.sym} 320 2200 0 0 {name=l126 lab=BLANK}
C {lab_pin.sym} 360 2230 0 1 {name=l127 lab=MID}
C {lab_pin.sym} 360 2200 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2200 0 0 {name=MSX2O l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2170 0 1 {name=l129 lab=X2}
C {lab_pin.sym} 460 2200 0 0 {name=l130 lab=BLANK}
C {lab_pin.sym} 500 2230 0 1 {name=l131 lab=OUT}
C {lab_pin.sym} 500 2200 0 1 {name=l132 lab=VSS}

T {G2 BOOST IN BLANK} 0 2560 0 0 0.3 0.3 {}
T {CG2M and CG2O carry G2 with MID and OUT, so G2 comes out of PD 0.17 V above its rest, and at 14 nA its follower
needs 6 us to bring it down. While BLANK is high, MF2B and MS2B add eight times MF2 and MS2 at the same current
density, so G2 sits at its own rest and settles within 0.3 us. MF2B: w=2.4u l=10u, MF2's length for its VGS.
MS2B: w=4u l=4u. MB2D and MB2S (w=0.5u l=0.13u) cut both while BLANK is low. XINVB gives BLANK_N for MB2D.} 0 2600 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2760 0 0 {name=XINVB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 2760 0 0 {name=l87 lab=BLANK}
C {lab_pin.sym} 40 2760 0 1 {name=l88 lab=BLANK_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2760 0 0 {name=MF2B l=10u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2730 0 1 {name=l137 lab=G2BOOST}
C {lab_pin.sym} 180 2760 0 0 {name=l138 lab=X2}
C {lab_pin.sym} 220 2790 0 1 {name=l139 lab=G2}
C {lab_pin.sym} 220 2760 0 1 {name=l140 lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2760 0 0 {name=MB2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2790 0 1 {name=l141 lab=G2BOOST}
C {lab_pin.sym} 320 2760 0 0 {name=l142 lab=BLANK_N}
C {lab_pin.sym} 360 2730 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 360 2760 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2760 0 0 {name=MB2S l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2730 0 1 {name=l145 lab=G2}
C {lab_pin.sym} 460 2760 0 0 {name=l146 lab=BLANK}
C {lab_pin.sym} 500 2790 0 1 {name=l147 lab=G2SINK}
C {lab_pin.sym} 500 2760 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2760 0 0 {name=MS2B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2730 0 1 {name=l149 lab=G2SINK}
C {lab_pin.sym} 600 2760 0 0 {name=l150 lab=NSINK}
C {lab_pin.sym} 640 2790 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 640 2760 0 1 {name=l152 lab=VSS}

T {POWER-DOWN} 0 2300 0 0 0.3 0.3 {}
T {MNPD (w=0.3u l=0.13u) pulls NSINK to VSS while PD is high, so that MS1 and MS2 are off. IPR is pulled to VDD in
orgel_bias. The shortest channel leaks least (0.2 nA at ff_1v26_85c, about 1% of the sink, which raises R by as much),
because the longer NMOS of this kit have lower thresholds.} 0 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2460 0 0 {name=MNPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l133 lab=NSINK}
C {lab_pin.sym} 180 2460 0 0 {name=l134 lab=PD}
C {lab_pin.sym} 220 2490 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 220 2460 0 1 {name=l136 lab=VSS}
