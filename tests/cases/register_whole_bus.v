// two-bit test netlist
module tc_top (RST_N,
    CLK,
    Y);
 input RST_N;
 input CLK;
 output [1:0] Y;

 wire \q[0] ;
 wire n1;

 /* the register
    and its inverter */
 tc_dff \q[0]$_DFF_  (.RESET_B(RST_N),
    .D(n1),
    .Q(\q[0] ),
    .CLK(CLK));
 tc_inv inv1 (.Y(n1), .A(\q[0] ));
 tc_buf out0 (.A(\q[0] ), .X(Y[0]));
 tc_buf out1 (.A(n1), .X(Y));
endmodule
