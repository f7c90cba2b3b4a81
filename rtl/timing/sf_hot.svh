// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "sf_hot"
`define DARSA_T_CLK_WL 0.672
`define DARSA_T_WL_SAE 0.583
`define DARSA_T_SAE_Q 0.285
`define DARSA_T_WRITE 0.131
`define DARSA_V_NBL -251.1
