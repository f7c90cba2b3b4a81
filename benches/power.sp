* DARSA average power, alternating write and read at 50 MHz, controller idle
* Written by benches/gen_core_benches.py. Edit the generator, not this deck.
.include ../spice/column.spice
.include ../spice/decoder.spice
.include ../spice/darsa_core.spice
.include ../build/flow/darsa_bist.spice
.include ../spice/darsa.spice
.param pattern=0 nbl_dis=0

* SUPPLIES
* The bench's drivers and loads have their own supply, so only the core's current is in vdd.
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* MACRO
xdarsa clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 nbl_dis bist_start bist_done bist_fail bist_faddr0 bist_faddr1 bist_faddr2 bist_faddr3 vdd 0 darsa

* OUTPUT LOADS
* Each output drives a kit inverter and 10 fF of wire (estimate).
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
xload_bist_done bist_done 0 0 vio vio bist_done_load sky130_fd_sc_hd__inv_1
cbist_done bist_done 0 10f
xload_bist_fail bist_fail 0 0 vio vio bist_fail_load sky130_fd_sc_hd__inv_1
cbist_fail bist_fail 0 10f
xload_bist_faddr0 bist_faddr0 0 0 vio vio bist_faddr0_load sky130_fd_sc_hd__inv_1
cbist_faddr0 bist_faddr0 0 10f
xload_bist_faddr1 bist_faddr1 0 0 vio vio bist_faddr1_load sky130_fd_sc_hd__inv_1
cbist_faddr1 bist_faddr1 0 10f
xload_bist_faddr2 bist_faddr2 0 0 vio vio bist_faddr2_load sky130_fd_sc_hd__inv_1
cbist_faddr2 bist_faddr2 0 10f
xload_bist_faddr3 bist_faddr3 0 0 vio vio bist_faddr3_load sky130_fd_sc_hd__inv_1
cbist_faddr3 bist_faddr3 0 10f

* STIMULUS
* Four words are written and read back in turn with the checkerboard, so every bitline pair
* swings in every write and every Q moves in every read.

* PIN DRIVERS
vclk clk_src 0 pwl(0 0 20.000n 0 20.100n {vdd} 30.000n {vdd} 30.100n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd} 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0 100.100n {vdd} 110.000n {vdd} 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd} 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd} 150.100n 0 160.000n 0 160.100n {vdd} 170.000n {vdd} 170.100n 0)
xbuf_clk clk_src 0 0 vio vio clk sky130_fd_sc_hd__buf_2
va0 a0_src 0 pwl(0 0 58.000n 0 58.100n {vdd} 98.000n {vdd} 98.100n 0 138.000n 0 138.100n {vdd})
xbuf_a0 a0_src 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
va1 a1_src 0 pwl(0 0 98.000n 0 98.100n {vdd})
xbuf_a1 a1_src 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
va2 a2_src 0 0
xbuf_a2 a2_src 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
va3 a3_src 0 0
xbuf_a3 a3_src 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
vd0 d0_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d0 d0_src 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
vd1 d1_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d1 d1_src 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
vd2 d2_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d2 d2_src 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
vd3 d3_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d3 d3_src 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
vd4 d4_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d4 d4_src 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
vd5 d5_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d5 d5_src 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
vd6 d6_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d6 d6_src 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
vd7 d7_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d7 d7_src 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
vd8 d8_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d8 d8_src 0 0 vio vio d8 sky130_fd_sc_hd__buf_2
vd9 d9_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d9 d9_src 0 0 vio vio d9 sky130_fd_sc_hd__buf_2
vd10 d10_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d10 d10_src 0 0 vio vio d10 sky130_fd_sc_hd__buf_2
vd11 d11_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d11 d11_src 0 0 vio vio d11 sky130_fd_sc_hd__buf_2
vd12 d12_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d12 d12_src 0 0 vio vio d12 sky130_fd_sc_hd__buf_2
vd13 d13_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d13 d13_src 0 0 vio vio d13 sky130_fd_sc_hd__buf_2
vd14 d14_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(0-pattern)} 58.000n {vdd*abs(0-pattern)} 58.100n {vdd*abs(1-pattern)} 98.000n {vdd*abs(1-pattern)} 98.100n {vdd*abs(0-pattern)} 138.000n {vdd*abs(0-pattern)} 138.100n {vdd*abs(1-pattern)})
xbuf_d14 d14_src 0 0 vio vio d14 sky130_fd_sc_hd__buf_2
vd15 d15_src 0 pwl(0 0 18.000n 0 18.100n {vdd*abs(1-pattern)} 58.000n {vdd*abs(1-pattern)} 58.100n {vdd*abs(0-pattern)} 98.000n {vdd*abs(0-pattern)} 98.100n {vdd*abs(1-pattern)} 138.000n {vdd*abs(1-pattern)} 138.100n {vdd*abs(0-pattern)})
xbuf_d15 d15_src 0 0 vio vio d15 sky130_fd_sc_hd__buf_2
vcen cen_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 161.000n 0 161.100n {vdd})
xbuf_cen cen_src 0 0 vio vio cen sky130_fd_sc_hd__buf_2
vwen wen_src 0 pwl(0 {vdd} 10.000n {vdd} 10.100n 0 21.000n 0 21.100n {vdd} 41.000n {vdd} 41.100n 0 61.000n 0 61.100n {vdd} 81.000n {vdd} 81.100n 0 101.000n 0 101.100n {vdd} 121.000n {vdd} 121.100n 0 141.000n 0 141.100n {vdd})
xbuf_wen wen_src 0 0 vio vio wen sky130_fd_sc_hd__buf_2
vnbl_dis nbl_dis_src 0 {vdd*nbl_dis}
xbuf_nbl_dis nbl_dis_src 0 0 vio vio nbl_dis sky130_fd_sc_hd__buf_2
vbist_start bist_start_src 0 0
xbuf_bist_start bist_start_src 0 0 vio vio bist_start sky130_fd_sc_hd__buf_2

* INITIAL STATE
* Every cell starts opposite to the pattern.
.ic v(xdarsa.xcore.xcol0.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc0_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc0_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc0_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc0_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc1_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc1_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc1_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc1_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc2_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc2_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc2_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc2_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc3_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc3_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc3_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc3_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc4_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc4_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc4_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc4_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc5_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc5_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc5_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc5_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc6_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc6_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc6_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc6_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc7_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc7_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc7_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc7_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc8_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc8_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc8_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc8_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc9_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc9_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc9_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc9_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc10_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc10_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc10_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc10_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc11_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc11_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc11_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc11_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc12_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc12_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc12_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc12_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc13_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc13_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc13_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc13_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xc14_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xc14_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xc14_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xc14_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol0.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol0.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol1.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol1.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol2.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol2.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol3.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol3.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol4.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol4.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol5.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol5.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol6.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol6.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol7.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol7.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol8.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol8.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol9.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol9.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol10.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol10.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol11.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol11.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol12.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol12.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol13.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol13.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol14.xc15_q)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol14.xc15_qb)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol15.xc15_q)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol15.xc15_qb)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol0.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol0.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol1.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol1.xsa_qn)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol2.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol2.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol3.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol3.xsa_qn)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol4.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol4.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol5.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol5.xsa_qn)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol6.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol6.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol7.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol7.xsa_qn)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol8.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol8.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol9.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol9.xsa_qn)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol10.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol10.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol11.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol11.xsa_qn)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol12.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol12.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol13.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol13.xsa_qn)={vdd*abs(1-pattern)}
.ic v(xdarsa.xcore.xcol14.xsa_qi)={vdd*abs(1-pattern)} v(xdarsa.xcore.xcol14.xsa_qn)={vdd*abs(0-pattern)}
.ic v(xdarsa.xcore.xcol15.xsa_qi)={vdd*abs(0-pattern)} v(xdarsa.xcore.xcol15.xsa_qn)={vdd*abs(1-pattern)}

* ANALYSIS
* Power is averaged over six whole cycles after two cycles of warm-up.
.save v(clk) i(vdd)
.tran 0.1n 181.0n 0 1n
.meas tran i_avg avg i(vdd) from=60.0n to=180.0n
.meas tran p_avg_uw param='-i_avg*vdd*1e6'
.end
