.subckt darsa CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 NBL_DIS BIST_START BIST_DONE BIST_FAIL BIST_FADDR0 BIST_FADDR1 BIST_FADDR2 BIST_FADDR3 VDD VSS

* CORE
xcore CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 NBL_DIS tsel tcen twen ta0 ta1 ta2 ta3 td VDD VSS darsa_core

* MARCH C- CONTROLLER
* The flow's netlist of darsa_bist on the kit's standard cells, written by flow/to_spice.py.
xbist CLK BIST_START BIST_DONE BIST_FAIL BIST_FADDR0 BIST_FADDR1 BIST_FADDR2 BIST_FADDR3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 tsel tcen twen ta0 ta1 ta2 ta3 td VDD VSS darsa_bist

* ESTIMATED WIRE LOADS
* Estimates, not extracted. The test port runs from the controller to the 23 input registers
* along the macro's edge, about 100 um each, and Q is tapped beside the output pins.
cw_tsel tsel VSS 25f
cw_tcen tcen VSS 5f
cw_twen twen VSS 5f
cw_ta0 ta0 VSS 5f
cw_ta1 ta1 VSS 5f
cw_ta2 ta2 VSS 5f
cw_ta3 ta3 VSS 5f
cw_td td VSS 20f
.ends darsa
