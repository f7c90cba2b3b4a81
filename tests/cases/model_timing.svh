`define DARSA_CORNER "test"
`define DARSA_T_CLK_WL 0.600
`define DARSA_T_WL_SAE 0.500
`define DARSA_T_SAE_Q 0.400
`define DARSA_T_WRITE 0.300
`define DARSA_V_NBL -190.0
