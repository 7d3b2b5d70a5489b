* cells for the netlist tests, with pins in unlike orders
.subckt tc_dff Q CLK D
+ RESET_B VDD VSS
M1 Q CLK VSS VSS nmos w=1u l=1u
.ends

.SUBCKT tc_inv VSS Y A VDD
M1 Y A VSS VSS nmos w=1u l=1u
.ENDS

.subckt tc_buf X A VDD VSS params: drive=1
M1 X A VSS VSS nmos w=1u l=1u
.ends
