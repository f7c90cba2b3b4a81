// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "fs_cold"
`define DARSA_T_CLK_WL 1.156
`define DARSA_T_WL_SAE 0.716
`define DARSA_T_SAE_Q 0.566
`define DARSA_T_WRITE 0.261
`define DARSA_V_NBL -125.9
