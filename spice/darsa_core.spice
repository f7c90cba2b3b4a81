.subckt darsa_core CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 NBL_DIS TSEL TCEN TWEN TA0 TA1 TA2 TA3 TD VDD VSS

* INPUT REGISTERS
xra0 A0 TA0 TSEL open a0_r a0_rb VDD VSS input_reg
xra1 A1 TA1 TSEL open a1_r a1_rb VDD VSS input_reg
xra2 A2 TA2 TSEL open a2_r a2_rb VDD VSS input_reg
xra3 A3 TA3 TSEL open a3_r a3_rb VDD VSS input_reg
xrd0 D0 TD TSEL open d0_r d0_rb VDD VSS input_reg
xrd1 D1 TD TSEL open d1_r d1_rb VDD VSS input_reg
xrd2 D2 TD TSEL open d2_r d2_rb VDD VSS input_reg
xrd3 D3 TD TSEL open d3_r d3_rb VDD VSS input_reg
xrd4 D4 TD TSEL open d4_r d4_rb VDD VSS input_reg
xrd5 D5 TD TSEL open d5_r d5_rb VDD VSS input_reg
xrd6 D6 TD TSEL open d6_r d6_rb VDD VSS input_reg
xrd7 D7 TD TSEL open d7_r d7_rb VDD VSS input_reg
xrd8 D8 TD TSEL open d8_r d8_rb VDD VSS input_reg
xrd9 D9 TD TSEL open d9_r d9_rb VDD VSS input_reg
xrd10 D10 TD TSEL open d10_r d10_rb VDD VSS input_reg
xrd11 D11 TD TSEL open d11_r d11_rb VDD VSS input_reg
xrd12 D12 TD TSEL open d12_r d12_rb VDD VSS input_reg
xrd13 D13 TD TSEL open d13_r d13_rb VDD VSS input_reg
xrd14 D14 TD TSEL open d14_r d14_rb VDD VSS input_reg
xrd15 D15 TD TSEL open d15_r d15_rb VDD VSS input_reg
xrcen CEN TCEN TSEL open cen_r cen_rb VDD VSS input_reg
xrwen WEN TWEN TSEL open wen_r wen_rb VDD VSS input_reg
* NBL_DIS has no test source: both legs of its multiplexer take the pin
xrnbl NBL_DIS NBL_DIS TSEL open nbl_dis_r nbl_dis_rb VDD VSS input_reg

* CONTROL AND TIMER
xctl CLK cen_r wen_r nbl_dis_r sae_t kick_t ret_t clkd pch_b wl_en sae wr nbl_hold nbl_kick open VDD VSS control
xtim clkd sae_t kick_t ret_t VDD VSS timer

* ROW DECODER
xdec a0_r a0_rb a1_r a1_rb a2_r a2_rb a3_r a3_rb wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS decoder

* COLUMNS
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d0_r d0_rb nbl_hold nbl_kick sae Q0 VDD VSS column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d1_r d1_rb nbl_hold nbl_kick sae Q1 VDD VSS column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d2_r d2_rb nbl_hold nbl_kick sae Q2 VDD VSS column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d3_r d3_rb nbl_hold nbl_kick sae Q3 VDD VSS column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d4_r d4_rb nbl_hold nbl_kick sae Q4 VDD VSS column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d5_r d5_rb nbl_hold nbl_kick sae Q5 VDD VSS column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d6_r d6_rb nbl_hold nbl_kick sae Q6 VDD VSS column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d7_r d7_rb nbl_hold nbl_kick sae Q7 VDD VSS column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d8_r d8_rb nbl_hold nbl_kick sae Q8 VDD VSS column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d9_r d9_rb nbl_hold nbl_kick sae Q9 VDD VSS column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d10_r d10_rb nbl_hold nbl_kick sae Q10 VDD VSS column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d11_r d11_rb nbl_hold nbl_kick sae Q11 VDD VSS column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d12_r d12_rb nbl_hold nbl_kick sae Q12 VDD VSS column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d13_r d13_rb nbl_hold nbl_kick sae Q13 VDD VSS column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d14_r d14_rb nbl_hold nbl_kick sae Q14 VDD VSS column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d15_r d15_rb nbl_hold nbl_kick sae Q15 VDD VSS column

* ESTIMATED WIRE LOADS
* The wordlines and the column control lines are extracted with each column. The loads below
* run outside the drawn columns.
* Estimate, not extracted. OPEN reaches 23 input registers along the macro's edge.
cw_open open VSS 20f
* Estimates, not extracted. Each data bit runs from its register to its column, about 30 um.
cw_d0 d0_r VSS 5f
cw_d0b d0_rb VSS 5f
cw_d1 d1_r VSS 5f
cw_d1b d1_rb VSS 5f
cw_d2 d2_r VSS 5f
cw_d2b d2_rb VSS 5f
cw_d3 d3_r VSS 5f
cw_d3b d3_rb VSS 5f
cw_d4 d4_r VSS 5f
cw_d4b d4_rb VSS 5f
cw_d5 d5_r VSS 5f
cw_d5b d5_rb VSS 5f
cw_d6 d6_r VSS 5f
cw_d6b d6_rb VSS 5f
cw_d7 d7_r VSS 5f
cw_d7b d7_rb VSS 5f
cw_d8 d8_r VSS 5f
cw_d8b d8_rb VSS 5f
cw_d9 d9_r VSS 5f
cw_d9b d9_rb VSS 5f
cw_d10 d10_r VSS 5f
cw_d10b d10_rb VSS 5f
cw_d11 d11_r VSS 5f
cw_d11b d11_rb VSS 5f
cw_d12 d12_r VSS 5f
cw_d12b d12_rb VSS 5f
cw_d13 d13_r VSS 5f
cw_d13b d13_rb VSS 5f
cw_d14 d14_r VSS 5f
cw_d14b d14_rb VSS 5f
cw_d15 d15_r VSS 5f
cw_d15b d15_rb VSS 5f
.ends
