* Stand-in for orgel_trim built from kit devices, for testing the trim bench before the amplifier exists

* FOLLOWER WITH A STEERED CURRENT TRIM
.subckt orgel_trim VDD VSS IBIAS VREF IN OUT T4 T3 T2 T1 T0 BLANK PD

* BIAS
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1   $ diode for the 10 uA bench current
XMBP PB IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1     $ copies 10 uA into the PMOS diode
XMPD PB PB VDD VDD sg13_lv_pmos w=20u l=1u ng=1 m=1        $ PMOS diode, same size as the tail
XMT TAIL PB VDD VDD sg13_lv_pmos w=20u l=1u ng=1 m=1       $ 10 uA tail

* PAIR AND LOAD
XM1 LEGA VREF TAIL VDD sg13_lv_pmos w=10u l=1u ng=1 m=1    $ 10 um2 for about 0.7 mV of threshold sigma
XM2 OUT OUT TAIL VDD sg13_lv_pmos w=10u l=1u ng=1 m=1      $ matched to XM1, gate tied to OUT as a follower
XM3 LEGA LEGA VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1      $ long load for gain and matching
XM4 OUT LEGA VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1       $ matched to XM3

* UNIT SINKS
* Each group sinks k units of about 33 nA, steered to LEGA when its bit is high and to OUT when it is low,
* so one code moves 66 nA between the legs and OUT by about 0.78 mV.
XU4 S4 IBIAS VSS VSS sg13_lv_nmos w=1u l=70u ng=1 m=16     $ about 1/300 of the bias diode, copies share one draw
XU3 S3 IBIAS VSS VSS sg13_lv_nmos w=1u l=70u ng=1 m=8      $ as XU4
XU2 S2 IBIAS VSS VSS sg13_lv_nmos w=1u l=70u ng=1 m=4      $ as XU4
XU1 S1 IBIAS VSS VSS sg13_lv_nmos w=1u l=70u ng=1 m=2      $ as XU4
XU0 S0 IBIAS VSS VSS sg13_lv_nmos w=1u l=70u ng=1 m=1      $ as XU4

* STEERING
XI4 N4 T4 VDD VSS sg13g2_inv_1
XI3 N3 T3 VDD VSS sg13g2_inv_1
XI2 N2 T2 VDD VSS sg13g2_inv_1
XI1 N1 T1 VDD VSS sg13g2_inv_1
XI0 N0 T0 VDD VSS sg13g2_inv_1
XSA4 LEGA T4 S4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ switch, small against the 40 nA units
XSB4 OUT N4 S4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      $ as XSA4
XSA3 LEGA T3 S3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ as XSA4
XSB3 OUT N3 S3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      $ as XSA4
XSA2 LEGA T2 S2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ as XSA4
XSB2 OUT N2 S2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      $ as XSA4
XSA1 LEGA T1 S1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ as XSA4
XSB1 OUT N1 S1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      $ as XSA4
XSA0 LEGA T0 S0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1     $ as XSA4
XSB0 OUT N0 S0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1      $ as XSA4

* INPUT LOAD
XMIN VSS IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1        $ gate load only, IN has no DC path as behind C1
.ends orgel_trim
