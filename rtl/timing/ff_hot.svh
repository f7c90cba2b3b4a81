// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "ff_hot"
`define DARSA_T_CLK_WL 0.596
`define DARSA_T_WL_SAE 0.449
`define DARSA_T_SAE_Q 0.251
`define DARSA_T_WRITE 0.136
`define DARSA_V_NBL -198.7
