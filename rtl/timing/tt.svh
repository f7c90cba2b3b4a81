// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "tt"
`define DARSA_T_CLK_WL 0.765
`define DARSA_T_WL_SAE 0.556
`define DARSA_T_SAE_Q 0.338
`define DARSA_T_WRITE 0.161
`define DARSA_V_NBL -193.2
