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
