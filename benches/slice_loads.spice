* LOADS OF THE OTHER 15 COLUMNS
* Each line carries the gates that the other fifteen columns hang on it, as one kit device of
* fifteen times the width, and fifteen times the extracted column's wire on the net. Sources and
* drains sit on the rail that puts each gate in its working state, and their junctions, between
* rails, are left out. These devices come last, so the mismatch draws of the slice stay as they were.

* WL0: two 0.42/0.25 access gates a column. The side holding 0 conducts and the side holding 1, with
* its bitline precharged, does not. In a write the flipping columns conduct on both sides, which
* this leaves out.
xload_wl0_one vdd wl0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.25 W=6.3
xload_wl0_zero 0 wl0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=6.3
cload_wl0 wl0 0 31.95f

* PCH_B: the precharge pair and the equaliser, 0.84 + 0.84 + 0.42 um at 0.15 um
xload_pch_b vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=31.5
cload_pch_b pch_b 0 23.85f

* WR: the input of the write driver's WR buffer, 0.42/0.15 PMOS and 1.0/0.15 NMOS
xload_wr_p vdd wr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3
xload_wr_n 0 wr 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15
cload_wr wr 0 30.75f

* NBL_HOLD: the 5.0/0.15 footer, whose drain is the NBL node at ground
xload_nbl_hold 0 nbl_hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=75
cload_nbl_hold nbl_hold 0 27.45f

* NBL_KICK: the input of the kick inverter, 1.68/0.18 PMOS and 0.42/0.15 NMOS
xload_nbl_kick_p vdd nbl_kick vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=25.2
xload_nbl_kick_n 0 nbl_kick 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3
cload_nbl_kick nbl_kick 0 28.95f

* SAE: the 3.0/0.15 tail and four 0.42/0.15 reset devices of the sense amplifier
xload_sae_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=45
xload_sae_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=25.2
cload_sae sae 0 46.35f

* DECODER AND INPUT WIRING
* Estimates, not extracted, since these loads are not drawn.
* WL_EN: 15 NAND3 inputs x 3.0 fF + 20 fF up the rows
cl_wl_en wl_en 0 65f
* OPEN: 23 input registers x 2.9 fF + 20 fF
cl_open open 0 87f
* D and DB: 30 um from the register
cl_d d 0 5f
cl_db db 0 5f
