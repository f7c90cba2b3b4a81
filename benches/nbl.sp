* DARSA negative bitline depth and disturb of the unselected cells on that bitline
.include ../spice/column.spice
.include slice.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* One write cycle with its precharge: CLK high from 0.5 to 10.5 ns, write
* enabled, assist on, D = 0.
vclk clk_src 0 pwl 0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0
vcen cen_src 0 pwl 0 0
vwen wen_src 0 pwl 0 0
vnbl_dis nbl_dis_src 0 pwl 0 0
vd d_src 0 pwl 0 0
vdb db_src 0 pwl 0 {vdd}

* INITIAL STATE
* Every cell holds 1. The selected cell is written to 0, so BL goes below
* ground while the 15 others keep their high node on BL, the state that a
* negative BL disturbs.
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.ic v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcol.xsa.qi)=0 v(xcol.xsa.qn)={vdd}

* RUN
.save v(xcol.bl) v(xcol.xc0.q) v(xcol.xc0.qb) v(xcol.xc1.q) v(xcol.xc1.qb) v(xcol.xc2.q) v(xcol.xc2.qb) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc4.q) v(xcol.xc4.qb) v(xcol.xc5.q) v(xcol.xc5.qb) v(xcol.xc6.q) v(xcol.xc6.qb) v(xcol.xc7.q) v(xcol.xc7.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(xcol.xc9.q) v(xcol.xc9.qb) v(xcol.xc10.q) v(xcol.xc10.qb) v(xcol.xc11.q) v(xcol.xc11.qb) v(xcol.xc12.q) v(xcol.xc12.qb) v(xcol.xc13.q) v(xcol.xc13.qb) v(xcol.xc14.q) v(xcol.xc14.qb) v(xcol.xc15.q) v(xcol.xc15.qb)
.tran 20p 20n

* FIGURES
* v_nbl_mv takes t_flip, so a selected cell that never flips voids the run.
.meas tran t_flip when v(xcol.xc0.q)=v(xcol.xc0.qb) cross=1
.meas tran bl_min min v(xcol.bl) from=0.5n to=20n
.meas tran v_nbl_mv param='bl_min*1e3+0*t_flip'
.meas tran q1 find v(xcol.xc1.q) at=19.9n
.meas tran qb1 find v(xcol.xc1.qb) at=19.9n
.meas tran q2 find v(xcol.xc2.q) at=19.9n
.meas tran qb2 find v(xcol.xc2.qb) at=19.9n
.meas tran q3 find v(xcol.xc3.q) at=19.9n
.meas tran qb3 find v(xcol.xc3.qb) at=19.9n
.meas tran q4 find v(xcol.xc4.q) at=19.9n
.meas tran qb4 find v(xcol.xc4.qb) at=19.9n
.meas tran q5 find v(xcol.xc5.q) at=19.9n
.meas tran qb5 find v(xcol.xc5.qb) at=19.9n
.meas tran q6 find v(xcol.xc6.q) at=19.9n
.meas tran qb6 find v(xcol.xc6.qb) at=19.9n
.meas tran q7 find v(xcol.xc7.q) at=19.9n
.meas tran qb7 find v(xcol.xc7.qb) at=19.9n
.meas tran q8 find v(xcol.xc8.q) at=19.9n
.meas tran qb8 find v(xcol.xc8.qb) at=19.9n
.meas tran q9 find v(xcol.xc9.q) at=19.9n
.meas tran qb9 find v(xcol.xc9.qb) at=19.9n
.meas tran q10 find v(xcol.xc10.q) at=19.9n
.meas tran qb10 find v(xcol.xc10.qb) at=19.9n
.meas tran q11 find v(xcol.xc11.q) at=19.9n
.meas tran qb11 find v(xcol.xc11.qb) at=19.9n
.meas tran q12 find v(xcol.xc12.q) at=19.9n
.meas tran qb12 find v(xcol.xc12.qb) at=19.9n
.meas tran q13 find v(xcol.xc13.q) at=19.9n
.meas tran qb13 find v(xcol.xc13.qb) at=19.9n
.meas tran q14 find v(xcol.xc14.q) at=19.9n
.meas tran qb14 find v(xcol.xc14.qb) at=19.9n
.meas tran q15 find v(xcol.xc15.q) at=19.9n
.meas tran qb15 find v(xcol.xc15.qb) at=19.9n
.meas tran flips param='(q1<qb1)+(q2<qb2)+(q3<qb3)+(q4<qb4)+(q5<qb5)+(q6<qb6)+(q7<qb7)+(q8<qb8)+(q9<qb9)+(q10<qb10)+(q11<qb11)+(q12<qb12)+(q13<qb13)+(q14<qb14)+(q15<qb15)'
.end
