// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "sf_hot"
`define DARSA_T_CLK_WL 0.691
`define DARSA_T_WL_SAE 0.555
`define DARSA_T_SAE_Q 0.284
`define DARSA_T_WRITE 0.133
`define DARSA_V_NBL -245.7
