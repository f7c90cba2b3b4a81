.subckt decoder A0 A0B A1 A1B A2 A2B A3 A3B WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* PREDECODE A[1:0]
xlow_nand0 A0B A1B low_b0 VDD VSS nand2
xlow_nand1 A0 A1B low_b1 VDD VSS nand2
xlow_nand2 A0B A1 low_b2 VDD VSS nand2
xlow_nand3 A0 A1 low_b3 VDD VSS nand2
xlow_inv0 low_b0 LOW0 VDD VSS inverter
xlow_inv1 low_b1 LOW1 VDD VSS inverter
xlow_inv2 low_b2 LOW2 VDD VSS inverter
xlow_inv3 low_b3 LOW3 VDD VSS inverter

* PREDECODE A[3:2]
xhigh_nand0 A2B A3B high_b0 VDD VSS nand2
xhigh_nand1 A2 A3B high_b1 VDD VSS nand2
xhigh_nand2 A2B A3 high_b2 VDD VSS nand2
xhigh_nand3 A2 A3 high_b3 VDD VSS nand2
xhigh_inv0 high_b0 HIGH0 VDD VSS inverter
xhigh_inv1 high_b1 HIGH1 VDD VSS inverter
xhigh_inv2 high_b2 HIGH2 VDD VSS inverter
xhigh_inv3 high_b3 HIGH3 VDD VSS inverter

* ESTIMATED WIRE LOADS
* Estimates, not extracted. Each predecode line runs the height of the 16 rows, about 50 um of metal1.
clow0 LOW0 VSS 10f
clow1 LOW1 VSS 10f
clow2 LOW2 VSS 10f
clow3 LOW3 VSS 10f
chigh0 HIGH0 VSS 10f
chigh1 HIGH1 VSS 10f
chigh2 HIGH2 VSS 10f
chigh3 HIGH3 VSS 10f
* Estimate, not extracted. WL_EN runs from the control block up the 16 rows, about 100 um.
cwl_en WL_EN VSS 20f

* WORD SELECT, word = 4 * A[3:2] + A[1:0]
xrow_nand0 LOW0 HIGH0 WL_EN row_b0 VDD VSS nand3
xrow_nand1 LOW1 HIGH0 WL_EN row_b1 VDD VSS nand3
xrow_nand2 LOW2 HIGH0 WL_EN row_b2 VDD VSS nand3
xrow_nand3 LOW3 HIGH0 WL_EN row_b3 VDD VSS nand3
xrow_nand4 LOW0 HIGH1 WL_EN row_b4 VDD VSS nand3
xrow_nand5 LOW1 HIGH1 WL_EN row_b5 VDD VSS nand3
xrow_nand6 LOW2 HIGH1 WL_EN row_b6 VDD VSS nand3
xrow_nand7 LOW3 HIGH1 WL_EN row_b7 VDD VSS nand3
xrow_nand8 LOW0 HIGH2 WL_EN row_b8 VDD VSS nand3
xrow_nand9 LOW1 HIGH2 WL_EN row_b9 VDD VSS nand3
xrow_nand10 LOW2 HIGH2 WL_EN row_b10 VDD VSS nand3
xrow_nand11 LOW3 HIGH2 WL_EN row_b11 VDD VSS nand3
xrow_nand12 LOW0 HIGH3 WL_EN row_b12 VDD VSS nand3
xrow_nand13 LOW1 HIGH3 WL_EN row_b13 VDD VSS nand3
xrow_nand14 LOW2 HIGH3 WL_EN row_b14 VDD VSS nand3
xrow_nand15 LOW3 HIGH3 WL_EN row_b15 VDD VSS nand3

* WORDLINE DRIVERS
xwl_driver0 row_b0 WL0 VDD VSS wl_driver
xwl_driver1 row_b1 WL1 VDD VSS wl_driver
xwl_driver2 row_b2 WL2 VDD VSS wl_driver
xwl_driver3 row_b3 WL3 VDD VSS wl_driver
xwl_driver4 row_b4 WL4 VDD VSS wl_driver
xwl_driver5 row_b5 WL5 VDD VSS wl_driver
xwl_driver6 row_b6 WL6 VDD VSS wl_driver
xwl_driver7 row_b7 WL7 VDD VSS wl_driver
xwl_driver8 row_b8 WL8 VDD VSS wl_driver
xwl_driver9 row_b9 WL9 VDD VSS wl_driver
xwl_driver10 row_b10 WL10 VDD VSS wl_driver
xwl_driver11 row_b11 WL11 VDD VSS wl_driver
xwl_driver12 row_b12 WL12 VDD VSS wl_driver
xwl_driver13 row_b13 WL13 VDD VSS wl_driver
xwl_driver14 row_b14 WL14 VDD VSS wl_driver
xwl_driver15 row_b15 WL15 VDD VSS wl_driver

.ends decoder
