module tiny (COUNT,
    DONE,
    HIGH,
    CLK,
    RESET_N);
 output [1:0] COUNT;
 output DONE;
 output HIGH;
 input CLK;
 input RESET_N;

 wire _0_;
 wire \count_next[0] ;
 wire Net5;
 wire net5;
 wire spare;
 wire tie_high;

 // flops
 sky130_fd_sc_hd__dfrtp_1 \COUNT[0]$_DFF_PN0_  (.CLK(CLK),
    .D(\count_next[0] ),
    .RESET_B(RESET_N),
    .Q(COUNT[0]));
 sky130_fd_sc_hd__dfrtp_1 \COUNT[1]$_DFF_PN0_  (.CLK(CLK), .D(_0_), .RESET_B(RESET_N), .Q(COUNT[1]));
 /* next state */
 sky130_fd_sc_hd__inv_1 _1_ (.A(COUNT[0]),
    .Y(\count_next[0] ));
 sky130_fd_sc_hd__xor2_1 _2_ (.A(COUNT[0]), .B(COUNT[1]), .X(_0_));
 sky130_fd_sc_hd__and2_0 _3_ (.A(COUNT[0]), .B(COUNT[1]), .X(Net5));
 sky130_fd_sc_hd__inv_1 _4_ (.A(Net5), .Y(net5));
 sky130_fd_sc_hd__buf_1 _5_ (.A(net5), .X(DONE));
 sky130_fd_sc_hd__and2_0 _6_ (.A(1'b1), .B(COUNT[1]), .X(spare));
 (* keep *) sky130_fd_sc_hd__conb_1 _7_ (.HI(tie_high),
    .LO());
 assign HIGH = tie_high;
endmodule
