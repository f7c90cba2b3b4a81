* DARSA replica column against a read of the column slice, bitline split at the detector's trip
.include ../spice/column.spice
.include ../spice/replica_column.spice
.include slice.spice
* first-cut detector on RBL and RWL's load for k = 4
.param det_wp=3.0 det_lp=0.15 det_wn=0.42 det_ln=0.15 rwl_load=40.7f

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

* REPLICA COLUMN
* RWL has a row gate and a wordline driver of its own on the same decoder lines as
* WL0. Its capacitor is WL0's 48 fF estimate of the fifteen other columns less what
* the k replica cells and their strap add over one cell of WL0 (extracted wire, and
* 1.05 fF of gate a cell), so that both lines carry the same load.
xrep_nand low0 high0 wl_en rrow_b vdd 0 nand3
xrep_driver rrow_b rwl vdd 0 wl_driver
cl_rwl rwl 0 {rwl_load}
xrep rwl pch_b wr nbl_hold nbl_kick rbl wbl vdd 0 replica_column

* DETECTOR
* A skewed inverter (PMOS 3.0/0.15, NMOS 0.42/0.15) driving one of the project's
* inverters. WBL carries the same pair, so both replica bitlines see the same load.
xdet_p det rbl vdd vdd sky130_fd_pr__pfet_01v8 w={det_wp} l={det_lp} ad={det_wp*0.29} as={det_wp*0.29} pd={2*(det_wp+0.29)} ps={2*(det_wp+0.29)}
xdet_n det rbl 0 0 sky130_fd_pr__nfet_01v8 w={det_wn} l={det_ln} ad={det_wn*0.29} as={det_wn*0.29} pd={2*(det_wn+0.29)} ps={2*(det_wn+0.29)}
xdet_load det det_b vdd 0 inverter
xwdet_p wdet wbl vdd vdd sky130_fd_pr__pfet_01v8 w={det_wp} l={det_lp} ad={det_wp*0.29} as={det_wp*0.29} pd={2*(det_wp+0.29)} ps={2*(det_wp+0.29)}
xwdet_n wdet wbl 0 0 sky130_fd_pr__nfet_01v8 w={det_wn} l={det_ln} ad={det_wn*0.29} as={det_wn*0.29} pd={2*(det_wn+0.29)} ps={2*(det_wn+0.29)}
xwdet_load wdet wdet_b vdd 0 inverter

* INITIAL STATE
* The selected cell holds 0 and the 15 others hold 1, so their leakage pulls
* BLB down against the split.
.ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd}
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

.control
set num_threads=1
save v(vdd) v(wl0) v(rwl) v(rbl) v(wbl) v(det) v(sae) v(xcol.bl) v(xcol.blb)
tran 10p 5n
let half = v(vdd)[0]/2

* EDGES
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_det when v(det)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
let bitline_split = v(xcol.blb) - v(xcol.bl)
meas tran split find bitline_split at=$&t_det
meas tran t_aim when bitline_split=0.17 rise=1
meas tran rbl_trip find v(rbl) at=$&t_det
meas tran wbl_trip find v(wbl) at=$&t_det

* FIGURES
* The split is BLB less BL, in the direction of the stored 0. The aim is the time at
* which it reaches 170 mV, the middle of the range that the detector is meant for.
let split_mv = split*1e3
let rwl_skew_ps = (t_rwl - t_wl)*1e12
let wl_det_ns = (t_det - t_wl)*1e9
let wl_sae_ns = (t_sae - t_wl)*1e9
let wl_aim_ns = (t_aim - t_wl)*1e9
let rbl_trip_mv = rbl_trip*1e3
let wbl_droop_mv = (v(vdd)[0] - wbl_trip)*1e3
echo "split_mv = $&split_mv"
echo "rwl_skew_ps = $&rwl_skew_ps"
echo "wl_det_ns = $&wl_det_ns"
echo "wl_sae_ns = $&wl_sae_ns"
echo "wl_aim_ns = $&wl_aim_ns"
echo "rbl_trip_mv = $&rbl_trip_mv"
echo "wbl_droop_mv = $&wbl_droop_mv"
.endc
.end
