* orgel_core: the amplifier without its feedback network

.subckt orgel_core VDD VSS IBIAS VREF INN OUT T4 T3 T2 T1 T0 IPR BLANK PD
xbias  VDD VSS IBIAS PBIAS NBIAS IPR PD orgel_bias
xs1    VDD VSS VREF INN PBIAS LEGA OUT1 orgel_stage1
xs2    VDD VSS OUT1 PBIAS OUT orgel_stage2
xcomp  VDD VSS OUT1 OUT BLANK orgel_comp
xdac   VDD VSS PBIAS VREF T4 T3 T2 T1 T0 LEGA OUT1 PD orgel_trimdac
.ends orgel_core
