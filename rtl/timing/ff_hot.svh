// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "ff_hot"
`define DARSA_T_CLK_WL 0.578
`define DARSA_T_WL_SAE 0.474
`define DARSA_T_SAE_Q 0.250
`define DARSA_T_WRITE 0.133
`define DARSA_V_NBL -209.3
