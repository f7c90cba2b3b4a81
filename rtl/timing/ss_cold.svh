// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "ss_cold"
`define DARSA_T_CLK_WL 1.554
`define DARSA_T_WL_SAE 1.039
`define DARSA_T_SAE_Q 0.717
`define DARSA_T_WRITE 0.288
`define DARSA_V_NBL -157.7
