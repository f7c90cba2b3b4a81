* DARSA core, one checkerboard read for the timed model's access time
* Written by benches/gen_core_benches.py. Edit the generator, not this deck.
.include ../spice/column.spice
.include ../spice/decoder.spice
.include ../spice/darsa_core.spice

* SUPPLIES
* The bench's drivers and loads have their own supply, so only the core's current is in vdd.
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* CORE
xcore clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 nbl_dis tsel tcen twen ta0 ta1 ta2 ta3 td vdd 0 darsa_core

* OUTPUT LOADS
* Each Q drives a kit inverter and 10 fF of wire (estimate).
xload0 q0 0 0 vio vio qload0 sky130_fd_sc_hd__inv_1
cq0 q0 0 10f
xload1 q1 0 0 vio vio qload1 sky130_fd_sc_hd__inv_1
cq1 q1 0 10f
xload2 q2 0 0 vio vio qload2 sky130_fd_sc_hd__inv_1
cq2 q2 0 10f
xload3 q3 0 0 vio vio qload3 sky130_fd_sc_hd__inv_1
cq3 q3 0 10f
xload4 q4 0 0 vio vio qload4 sky130_fd_sc_hd__inv_1
cq4 q4 0 10f
xload5 q5 0 0 vio vio qload5 sky130_fd_sc_hd__inv_1
cq5 q5 0 10f
xload6 q6 0 0 vio vio qload6 sky130_fd_sc_hd__inv_1
cq6 q6 0 10f
xload7 q7 0 0 vio vio qload7 sky130_fd_sc_hd__inv_1
cq7 q7 0 10f
xload8 q8 0 0 vio vio qload8 sky130_fd_sc_hd__inv_1
cq8 q8 0 10f
xload9 q9 0 0 vio vio qload9 sky130_fd_sc_hd__inv_1
cq9 q9 0 10f
xload10 q10 0 0 vio vio qload10 sky130_fd_sc_hd__inv_1
cq10 q10 0 10f
xload11 q11 0 0 vio vio qload11 sky130_fd_sc_hd__inv_1
cq11 q11 0 10f
xload12 q12 0 0 vio vio qload12 sky130_fd_sc_hd__inv_1
cq12 q12 0 10f
xload13 q13 0 0 vio vio qload13 sky130_fd_sc_hd__inv_1
cq13 q13 0 10f
xload14 q14 0 0 vio vio qload14 sky130_fd_sc_hd__inv_1
cq14 q14 0 10f
xload15 q15 0 0 vio vio qload15 sky130_fd_sc_hd__inv_1
cq15 q15 0 10f

* STIMULUS
* One read of word 5. The pins hold their levels from the start, and CLK rises at 1 ns
* and stays high to the end of the run.

* PIN DRIVERS
vclk clk_src 0 pwl(0 0 1.000n 0 1.100n {vdd})
xbuf_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2
vcen cen_src 0 0
xbuf_cen cen_src 0 0 vio vio cen sky130_fd_sc_hd__buf_2
vwen wen_src 0 {vdd}
xbuf_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
vnbl_dis nbl_dis_src 0 0
xbuf_nbl_dis nbl_dis_src 0 0 vio vio nbl_dis sky130_fd_sc_hd__buf_2
va0 a0_src 0 {vdd}
xbuf_a0 a0_src 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
va1 a1_src 0 0
xbuf_a1 a1_src 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
va2 a2_src 0 {vdd}
xbuf_a2 a2_src 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
va3 a3_src 0 0
xbuf_a3 a3_src 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
vd0 d0_src 0 0
xbuf_d0 d0_src 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 0
xbuf_d1 d1_src 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 0
xbuf_d2 d2_src 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 0
xbuf_d3 d3_src 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
vd4 d4_src 0 0
xbuf_d4 d4_src 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
vd5 d5_src 0 0
xbuf_d5 d5_src 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
vd6 d6_src 0 0
xbuf_d6 d6_src 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
vd7 d7_src 0 0
xbuf_d7 d7_src 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
vd8 d8_src 0 0
xbuf_d8 d8_src 0 0 vio vio d8 sky130_fd_sc_hd__buf_2
vd9 d9_src 0 0
xbuf_d9 d9_src 0 0 vio vio d9 sky130_fd_sc_hd__buf_2
vd10 d10_src 0 0
xbuf_d10 d10_src 0 0 vio vio d10 sky130_fd_sc_hd__buf_2
vd11 d11_src 0 0
xbuf_d11 d11_src 0 0 vio vio d11 sky130_fd_sc_hd__buf_2
vd12 d12_src 0 0
xbuf_d12 d12_src 0 0 vio vio d12 sky130_fd_sc_hd__buf_2
vd13 d13_src 0 0
xbuf_d13 d13_src 0 0 vio vio d13 sky130_fd_sc_hd__buf_2
vd14 d14_src 0 0
xbuf_d14 d14_src 0 0 vio vio d14 sky130_fd_sc_hd__buf_2
vd15 d15_src 0 0
xbuf_d15 d15_src 0 0 vio vio d15 sky130_fd_sc_hd__buf_2
vtsel tsel_src 0 0
xbuf_tsel tsel_src 0 0 vio vio tsel sky130_fd_sc_hd__buf_2
vtcen tcen_src 0 {vdd}
xbuf_tcen tcen_src 0 0 vio vio tcen sky130_fd_sc_hd__buf_2
vtwen twen_src 0 {vdd}
xbuf_twen twen_src 0 0 vio vio twen sky130_fd_sc_hd__buf_2
vta0 ta0_src 0 0
xbuf_ta0 ta0_src 0 0 vio vio ta0 sky130_fd_sc_hd__buf_2
vta1 ta1_src 0 0
xbuf_ta1 ta1_src 0 0 vio vio ta1 sky130_fd_sc_hd__buf_2
vta2 ta2_src 0 0
xbuf_ta2 ta2_src 0 0 vio vio ta2 sky130_fd_sc_hd__buf_2
vta3 ta3_src 0 0
xbuf_ta3 ta3_src 0 0 vio vio ta3 sky130_fd_sc_hd__buf_2
vtd td_src 0 0
xbuf_td td_src 0 0 vio vio td sky130_fd_sc_hd__buf_2

* INITIAL STATE
* Word 5 holds the checkerboard, and the output latches start opposite to it, so half the Q bits
* rise and half fall. The other cells are left to the operating point, where each settles to one
* side, because every node under .ic slows the operating point by about 0.1 s (the run at tt took
* 94 s with all 256 cells set and 28 s with one word).
.ic v(xcore.xcol0.xc5_q)={vdd} v(xcore.xcol0.xc5_qb)=0
.ic v(xcore.xcol1.xc5_q)=0 v(xcore.xcol1.xc5_qb)={vdd}
.ic v(xcore.xcol2.xc5_q)={vdd} v(xcore.xcol2.xc5_qb)=0
.ic v(xcore.xcol3.xc5_q)=0 v(xcore.xcol3.xc5_qb)={vdd}
.ic v(xcore.xcol4.xc5_q)={vdd} v(xcore.xcol4.xc5_qb)=0
.ic v(xcore.xcol5.xc5_q)=0 v(xcore.xcol5.xc5_qb)={vdd}
.ic v(xcore.xcol6.xc5_q)={vdd} v(xcore.xcol6.xc5_qb)=0
.ic v(xcore.xcol7.xc5_q)=0 v(xcore.xcol7.xc5_qb)={vdd}
.ic v(xcore.xcol8.xc5_q)={vdd} v(xcore.xcol8.xc5_qb)=0
.ic v(xcore.xcol9.xc5_q)=0 v(xcore.xcol9.xc5_qb)={vdd}
.ic v(xcore.xcol10.xc5_q)={vdd} v(xcore.xcol10.xc5_qb)=0
.ic v(xcore.xcol11.xc5_q)=0 v(xcore.xcol11.xc5_qb)={vdd}
.ic v(xcore.xcol12.xc5_q)={vdd} v(xcore.xcol12.xc5_qb)=0
.ic v(xcore.xcol13.xc5_q)=0 v(xcore.xcol13.xc5_qb)={vdd}
.ic v(xcore.xcol14.xc5_q)={vdd} v(xcore.xcol14.xc5_qb)=0
.ic v(xcore.xcol15.xc5_q)=0 v(xcore.xcol15.xc5_qb)={vdd}
.ic v(xcore.xcol0.xsa_qi)=0 v(xcore.xcol0.xsa_qn)={vdd}
.ic v(xcore.xcol1.xsa_qi)={vdd} v(xcore.xcol1.xsa_qn)=0
.ic v(xcore.xcol2.xsa_qi)=0 v(xcore.xcol2.xsa_qn)={vdd}
.ic v(xcore.xcol3.xsa_qi)={vdd} v(xcore.xcol3.xsa_qn)=0
.ic v(xcore.xcol4.xsa_qi)=0 v(xcore.xcol4.xsa_qn)={vdd}
.ic v(xcore.xcol5.xsa_qi)={vdd} v(xcore.xcol5.xsa_qn)=0
.ic v(xcore.xcol6.xsa_qi)=0 v(xcore.xcol6.xsa_qn)={vdd}
.ic v(xcore.xcol7.xsa_qi)={vdd} v(xcore.xcol7.xsa_qn)=0
.ic v(xcore.xcol8.xsa_qi)=0 v(xcore.xcol8.xsa_qn)={vdd}
.ic v(xcore.xcol9.xsa_qi)={vdd} v(xcore.xcol9.xsa_qn)=0
.ic v(xcore.xcol10.xsa_qi)=0 v(xcore.xcol10.xsa_qn)={vdd}
.ic v(xcore.xcol11.xsa_qi)={vdd} v(xcore.xcol11.xsa_qn)=0
.ic v(xcore.xcol12.xsa_qi)=0 v(xcore.xcol12.xsa_qn)={vdd}
.ic v(xcore.xcol13.xsa_qi)={vdd} v(xcore.xcol13.xsa_qn)=0
.ic v(xcore.xcol14.xsa_qi)=0 v(xcore.xcol14.xsa_qn)={vdd}
.ic v(xcore.xcol15.xsa_qi)={vdd} v(xcore.xcol15.xsa_qn)=0

* ANALYSIS
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 0.1n 10.0n 0 1n

* READ CHECK
* Every Q must hold the word read at the end of the run.
.meas tran q_end_b0 find v(q0) at=9.900n
.meas tran q_end_b1 find v(q1) at=9.900n
.meas tran q_end_b2 find v(q2) at=9.900n
.meas tran q_end_b3 find v(q3) at=9.900n
.meas tran q_end_b4 find v(q4) at=9.900n
.meas tran q_end_b5 find v(q5) at=9.900n
.meas tran q_end_b6 find v(q6) at=9.900n
.meas tran q_end_b7 find v(q7) at=9.900n
.meas tran q_end_b8 find v(q8) at=9.900n
.meas tran q_end_b9 find v(q9) at=9.900n
.meas tran q_end_b10 find v(q10) at=9.900n
.meas tran q_end_b11 find v(q11) at=9.900n
.meas tran q_end_b12 find v(q12) at=9.900n
.meas tran q_end_b13 find v(q13) at=9.900n
.meas tran q_end_b14 find v(q14) at=9.900n
.meas tran q_end_b15 find v(q15) at=9.900n
.meas tran errors param='(q_end_b0 < vdd/2) + (q_end_b1 > vdd/2) + (q_end_b2 < vdd/2) + (q_end_b3 > vdd/2) + (q_end_b4 < vdd/2) + (q_end_b5 > vdd/2) + (q_end_b6 < vdd/2) + (q_end_b7 > vdd/2) + (q_end_b8 < vdd/2) + (q_end_b9 > vdd/2) + (q_end_b10 < vdd/2) + (q_end_b11 > vdd/2) + (q_end_b12 < vdd/2) + (q_end_b13 > vdd/2) + (q_end_b14 < vdd/2) + (q_end_b15 > vdd/2)'

* ACCESS TIME
* Clock at 50% to each Q at 50%; the slowest bit counts.
.meas tran ta_b0 trig v(clk) val='vdd/2' rise=1 targ v(q0) val='vdd/2' td=1.000n cross=1
.meas tran ta_b1 trig v(clk) val='vdd/2' rise=1 targ v(q1) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b1 param='max(ta_b0, ta_b1)'
.meas tran ta_b2 trig v(clk) val='vdd/2' rise=1 targ v(q2) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b2 param='max(tmax_b1, ta_b2)'
.meas tran ta_b3 trig v(clk) val='vdd/2' rise=1 targ v(q3) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b3 param='max(tmax_b2, ta_b3)'
.meas tran ta_b4 trig v(clk) val='vdd/2' rise=1 targ v(q4) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b4 param='max(tmax_b3, ta_b4)'
.meas tran ta_b5 trig v(clk) val='vdd/2' rise=1 targ v(q5) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b5 param='max(tmax_b4, ta_b5)'
.meas tran ta_b6 trig v(clk) val='vdd/2' rise=1 targ v(q6) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b6 param='max(tmax_b5, ta_b6)'
.meas tran ta_b7 trig v(clk) val='vdd/2' rise=1 targ v(q7) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b7 param='max(tmax_b6, ta_b7)'
.meas tran ta_b8 trig v(clk) val='vdd/2' rise=1 targ v(q8) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b8 param='max(tmax_b7, ta_b8)'
.meas tran ta_b9 trig v(clk) val='vdd/2' rise=1 targ v(q9) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b9 param='max(tmax_b8, ta_b9)'
.meas tran ta_b10 trig v(clk) val='vdd/2' rise=1 targ v(q10) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b10 param='max(tmax_b9, ta_b10)'
.meas tran ta_b11 trig v(clk) val='vdd/2' rise=1 targ v(q11) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b11 param='max(tmax_b10, ta_b11)'
.meas tran ta_b12 trig v(clk) val='vdd/2' rise=1 targ v(q12) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b12 param='max(tmax_b11, ta_b12)'
.meas tran ta_b13 trig v(clk) val='vdd/2' rise=1 targ v(q13) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b13 param='max(tmax_b12, ta_b13)'
.meas tran ta_b14 trig v(clk) val='vdd/2' rise=1 targ v(q14) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b14 param='max(tmax_b13, ta_b14)'
.meas tran ta_b15 trig v(clk) val='vdd/2' rise=1 targ v(q15) val='vdd/2' td=1.000n cross=1
.meas tran tmax_b15 param='max(tmax_b14, ta_b15)'
.meas tran t_access_ns param='tmax_b15*1e9'
.end
