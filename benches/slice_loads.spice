* LOADS OF THE OTHER 15 COLUMNS
* Estimates, not extracted, of the columns that this slice leaves out. Each is 15 times one
* column's gate charge on a full rise at tt, 1.8 V, plus that column's extracted wire on the line
* (sum of the extracted column's capacitors on the net).
* WL0: 15 x (1.05 fF of access gates + 2.13 fF of wire)
cl_wl0 wl0 0 48f
* PCH_B: 15 x (2.1 + 1.59 fF)
cl_pch_b pch_b 0 55f
* WR: 15 x (2.0 + 2.05 fF)
cl_wr wr 0 61f
* NBL_HOLD: 15 x (7.0 + 1.83 fF)
cl_nbl_hold nbl_hold 0 132f
* NBL_KICK: 15 x (2.8 + 1.93 fF)
cl_nbl_kick nbl_kick 0 71f
* SAE: 15 x (6.2 + 3.09 fF)
cl_sae sae 0 139f
* Estimates, not extracted, of the decoder and input wiring, which is not drawn.
* WL_EN: 15 NAND3 inputs x 3.0 fF + 20 fF up the rows
cl_wl_en wl_en 0 65f
* OPEN: 23 input registers x 2.9 fF + 20 fF
cl_open open 0 87f
* D and DB: 30 um from the register
cl_d d 0 5f
cl_db db 0 5f
