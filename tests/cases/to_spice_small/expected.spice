* tiny on standard cells, from netlist.v
.subckt tiny CLK RESET_N COUNT0 COUNT1 DONE HIGH VDD VSS
XCOUNT_0___DFF_PN0_ CLK count_next_0_ RESET_N VSS VSS VDD VDD COUNT0 demo_dff
XCOUNT_1___DFF_PN0_ CLK _0_ RESET_N VSS VSS VDD VDD COUNT1 demo_dff
X_1_ COUNT0 VSS VSS VDD VDD count_next_0_ demo_inv
X_2_ COUNT0 COUNT1 VSS VSS VDD VDD _0_ demo_xor
X_3_ COUNT0 COUNT1 VSS VSS VDD VDD Net5 demo_and
X_4_ Net5 VSS VSS VDD VDD net5_1 demo_inv
X_5_ VDD VSS DONE net5_1 VDD VSS demo_buf
X_6_ VDD COUNT1 VSS VSS VDD VDD spare demo_and
X_7_ VSS VSS VDD VDD HIGH _7__LO_open demo_tie
.ends tiny
