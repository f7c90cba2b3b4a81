* DARSA timed model, one write of word 0 through the slice: write time and negative bitline
.include ../spice/column.spice
.include slice.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* One write of 0 into word 0 with the assist on: CLK rises at 0.5 ns and stays high.
vclk clk_src 0 pwl 0 0 0.5n 0 0.6n {vdd}
vcen cen_src 0 pwl 0 0
vwen wen_src 0 pwl 0 0
vnbl_dis nbl_dis_src 0 pwl 0 0
vd d_src 0 pwl 0 0
vdb db_src 0 pwl 0 {vdd}

* INITIAL STATE
* Every cell holds 1, so the selected cell is written against its state and the 15
* others load the negative bitline from their high node.
.ic v(xcol.xc0_q)={vdd} v(xcol.xc0_qb)=0
.ic v(xcol.xc1_q)={vdd} v(xcol.xc1_qb)=0
.ic v(xcol.xc2_q)={vdd} v(xcol.xc2_qb)=0
.ic v(xcol.xc3_q)={vdd} v(xcol.xc3_qb)=0
.ic v(xcol.xc4_q)={vdd} v(xcol.xc4_qb)=0
.ic v(xcol.xc5_q)={vdd} v(xcol.xc5_qb)=0
.ic v(xcol.xc6_q)={vdd} v(xcol.xc6_qb)=0
.ic v(xcol.xc7_q)={vdd} v(xcol.xc7_qb)=0
.ic v(xcol.xc8_q)={vdd} v(xcol.xc8_qb)=0
.ic v(xcol.xc9_q)={vdd} v(xcol.xc9_qb)=0
.ic v(xcol.xc10_q)={vdd} v(xcol.xc10_qb)=0
.ic v(xcol.xc11_q)={vdd} v(xcol.xc11_qb)=0
.ic v(xcol.xc12_q)={vdd} v(xcol.xc12_qb)=0
.ic v(xcol.xc13_q)={vdd} v(xcol.xc13_qb)=0
.ic v(xcol.xc14_q)={vdd} v(xcol.xc14_qb)=0
.ic v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0
.ic v(xcol.xsa_qi)=0 v(xcol.xsa_qn)={vdd}

.control
set num_threads=1
save v(vdd) v(wl0) v(xcol.bl) v(xcol.xc0_q) v(xcol.xc0_qb)
tran 20p 10n 0 0.2n
let half = v(vdd)[0]/2

* EDGES
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_cross when v(xcol.xc0_q)=v(xcol.xc0_qb) cross=1
meas tran bl_min min v(xcol.bl) from=0.5n to=10n

* FIGURES
let write_ns = (t_cross - t_wl)*1e9
let nbl_mv = bl_min*1e3
let last = length(v(xcol.xc0_q)) - 1
let cell_end = (v(xcol.xc0_q)[last] - v(xcol.xc0_qb)[last])/v(vdd)[0]
echo "write_ns = $&write_ns"
echo "nbl_mv = $&nbl_mv"
echo "cell_end = $&cell_end"
.endc
.end
