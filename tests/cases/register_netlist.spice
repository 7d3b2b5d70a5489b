* tc_top from register_netlist.v, written by benches/register_lib.tcl
.subckt tc_top VDD VSS RST_N CLK Y_1_ Y_0_
Xq_0___DFF_ q_0_ CLK n1 RST_N VDD VSS tc_dff
Xinv1 VSS n1 q_0_ VDD tc_inv
Xout0 Y_0_ q_0_ VDD VSS tc_buf
Xout1 Y_1_ n1 VDD VSS tc_buf
.ends tc_top
