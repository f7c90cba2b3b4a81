* DARSA column write time, one write of word 0 through control, timer and a decoder row
.include ../spice/column.spice
.include slice.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* One write cycle: CLK rises at 0.5 ns, write enabled, assist on, D = 0.
vclk clk_src 0 pwl 0 0 0.5n 0 0.6n {vdd}
vcen cen_src 0 pwl 0 0
vwen wen_src 0 pwl 0 0
vnbl_dis nbl_dis_src 0 pwl 0 0
vd d_src 0 pwl 0 0
vdb db_src 0 pwl 0 {vdd}

* INITIAL STATE
* Every cell holds 1, so the selected cell is written against its state and
* the 15 others load the negative bitline from their high node.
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
.save v(wl0) v(nbl_kick) v(xcol.xc0.q) v(xcol.xc0.qb)
.tran 10p 4.5n

* FIGURES
.meas tran t_wl trig at=0 targ v(wl0) val='vdd/2' rise=1
.meas tran t_cross when v(xcol.xc0.q)=v(xcol.xc0.qb) cross=1
.meas tran t_write_ns param='(t_cross-t_wl)*1e9'
.meas tran t_kick trig v(wl0) val='vdd/2' rise=1 targ v(nbl_kick) val='vdd/2' fall=1
.meas tran t_kick_ns param='t_kick*1e9'
.end
