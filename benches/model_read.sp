* DARSA timed model, one read of word 0 through the slice: clock to wordline, wordline to SAE, SAE to Q
.include ../spice/column.spice
.include slice.spice
.param stored=0

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* One read of word 0: CLK rises at 0.5 ns and stays high, CEN low, WEN high.
vclk clk_src 0 pwl 0 0 0.5n 0 0.6n {vdd}
vcen cen_src 0 pwl 0 0
vwen wen_src 0 pwl 0 {vdd}
vnbl_dis nbl_dis_src 0 pwl 0 0
vd d_src 0 pwl 0 0
vdb db_src 0 pwl 0 {vdd}

* INITIAL STATE
* The selected cell holds the value of the parameter stored and the 15 others hold the
* opposite, so their leakage works against the split. The output latch starts opposite
* to the value read, so Q must move.
.ic v(xcol.xc0_q)={vdd*stored} v(xcol.xc0_qb)={vdd*(1-stored)}
.ic v(xcol.xc1_q)={vdd*(1-stored)} v(xcol.xc1_qb)={vdd*stored}
.ic v(xcol.xc2_q)={vdd*(1-stored)} v(xcol.xc2_qb)={vdd*stored}
.ic v(xcol.xc3_q)={vdd*(1-stored)} v(xcol.xc3_qb)={vdd*stored}
.ic v(xcol.xc4_q)={vdd*(1-stored)} v(xcol.xc4_qb)={vdd*stored}
.ic v(xcol.xc5_q)={vdd*(1-stored)} v(xcol.xc5_qb)={vdd*stored}
.ic v(xcol.xc6_q)={vdd*(1-stored)} v(xcol.xc6_qb)={vdd*stored}
.ic v(xcol.xc7_q)={vdd*(1-stored)} v(xcol.xc7_qb)={vdd*stored}
.ic v(xcol.xc8_q)={vdd*(1-stored)} v(xcol.xc8_qb)={vdd*stored}
.ic v(xcol.xc9_q)={vdd*(1-stored)} v(xcol.xc9_qb)={vdd*stored}
.ic v(xcol.xc10_q)={vdd*(1-stored)} v(xcol.xc10_qb)={vdd*stored}
.ic v(xcol.xc11_q)={vdd*(1-stored)} v(xcol.xc11_qb)={vdd*stored}
.ic v(xcol.xc12_q)={vdd*(1-stored)} v(xcol.xc12_qb)={vdd*stored}
.ic v(xcol.xc13_q)={vdd*(1-stored)} v(xcol.xc13_qb)={vdd*stored}
.ic v(xcol.xc14_q)={vdd*(1-stored)} v(xcol.xc14_qb)={vdd*stored}
.ic v(xcol.xc15_q)={vdd*(1-stored)} v(xcol.xc15_qb)={vdd*stored}
.ic v(xcol.xsa_qi)={vdd*(1-stored)} v(xcol.xsa_qn)={vdd*stored}

.control
set num_threads=1
save v(vdd) v(clk) v(wl0) v(sae) v(q) v(xcol.bl) v(xcol.blb)
tran 10p 9n
let half = v(vdd)[0]/2

* EDGES
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_q when v(q)=$&half cross=1 td=$&t_sae
let bitline_split = v(xcol.bl) - v(xcol.blb)
meas tran split find bitline_split at=$&t_sae

* FIGURES
* The split is printed as BL less BLB, and Q at the end as a fraction of the supply.
let clk_wl_ns = (t_wl - t_clk)*1e9
let wl_sae_ns = (t_sae - t_wl)*1e9
let sae_q_ns = (t_q - t_sae)*1e9
let bitline_mv = split*1e3
let q_end = v(q)[length(v(q)) - 1]/v(vdd)[0]
echo "clk_wl_ns = $&clk_wl_ns"
echo "wl_sae_ns = $&wl_sae_ns"
echo "sae_q_ns = $&sae_q_ns"
echo "bitline_mv = $&bitline_mv"
echo "q_end = $&q_end"
.endc
.end
