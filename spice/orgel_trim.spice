* orgel_trim: the core closed by C1, C2 and the pseudo-resistor

.subckt orgel_trim VDD VSS IBIAS VREF IN OUT T4 T3 T2 T1 T0 BLANK PD
xcore  VDD VSS IBIAS VREF INN OUT T4 T3 T2 T1 T0 IPR BLANK PD orgel_core
xfb    VDD VSS IN INN OUT IPR BLANK PD orgel_feedback
.ends orgel_trim
