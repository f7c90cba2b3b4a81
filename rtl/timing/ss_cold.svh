// Written by benches/model.py. Edit the generator, not this file.
`define DARSA_CORNER "ss_cold"
`define DARSA_T_CLK_WL 1.541
`define DARSA_T_WL_SAE 0.996
`define DARSA_T_SAE_Q 0.706
`define DARSA_T_WRITE 0.306
`define DARSA_V_NBL -163.0
