// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "fs_cold"
`define DARSA_T_CLK_WL 1.155
`define DARSA_T_WL_SAE 0.750
`define DARSA_T_SAE_Q 0.573
`define DARSA_T_WRITE 0.255
`define DARSA_V_NBL -128.9
