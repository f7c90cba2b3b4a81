* Empty cells for the netlist converter's tests, each with a pin order of its own
.subckt demo_dff CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt demo_inv A VGND VNB VPB VPWR Y
.ends
.SUBCKT demo_xor A B VGND VNB VPB
+ VPWR X
.ends
.subckt demo_and A B VGND VNB VPB VPWR X
.ends
.subckt demo_buf VPWR VGND X A VPB VNB
.ends
.subckt demo_tie VGND VNB VPB VPWR HI LO
.ends
