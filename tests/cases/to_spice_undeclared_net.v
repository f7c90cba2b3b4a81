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
 demo_dff \COUNT[0]$_DFF_PN0_  (.CLK(CLK),
    .D(\count_next[0] ),
    .RESET_B(RESET_N),
    .Q(COUNT[0]));
 demo_dff \COUNT[1]$_DFF_PN0_  (.CLK(CLK), .D(_0_), .RESET_B(RESET_N), .Q(COUNT[1]));
 /* next state */
 demo_inv _1_ (.A(COUNT[0]),
    .Y(\count_next[0] ));
 demo_xor _2_ (.A(COUNT[0]), .B(COUNT[1]), .X(_00_));
 demo_and _3_ (.A(COUNT[0]), .B(COUNT[1]), .X(Net5));
 demo_inv _4_ (.A(Net5), .Y(net5));
 demo_buf _5_ (.A(net5), .X(DONE));
 demo_and _6_ (.A(1'b1), .B(COUNT[1]), .X(spare));
 (* keep *) demo_tie _7_ (.HI(tie_high),
    .LO());
 assign HIGH = tie_high;
endmodule
