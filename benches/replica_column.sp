* DARSA replica column alone, RBL discharged by RWL and WBL by the write driver
.include ../spice/replica_column.spice

* DRIVER
* Every control line is driven through two inverters of the testbench's own, because only the
* replica column is supplied here.
.subckt drive in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends drive

* DETECTOR
* The first-cut detector, a skewed inverter that trips early on a falling input, with one
* inverter of the project's size as its load.
.subckt detector in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_p next out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
xload_n next out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends detector

* SUPPLY
vdd vdd 0 {vdd}

* REPLICA COLUMN
* Estimate, not extracted: RWL carries a wordline's load, the fifteen other columns' 48 fF less
* what the four replica cells and their strap add over one cell.
xrep rwl pch_b wr nbl_hold nbl_kick rbl wbl vdd 0 replica_column
cl_rwl rwl 0 40.7f
xdet_rbl rbl det_rbl vdd 0 detector
xdet_wbl wbl det_wbl vdd 0 detector

* STIMULUS
* Test sources. A read cycle raises RWL from 1.3 to 5 ns, and a write cycle raises WR from
* 10.3 to 14 ns with the write driver's footer released and its kick fired, as in a write.
vpch_b pch_b_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 5.3n {vdd} 5.4n 0 10.0n 0 10.1n {vdd} 14.5n {vdd} 14.6n 0)
xdrive_pch_b pch_b_src pch_b vdd 0 drive
vrwl rwl_src 0 pwl(0 0 1.3n 0 1.4n {vdd} 5.0n {vdd} 5.1n 0)
xdrive_rwl rwl_src rwl vdd 0 drive
vwr wr_src 0 pwl(0 0 10.3n 0 10.4n {vdd} 14.0n {vdd} 14.1n 0)
xdrive_wr wr_src wr vdd 0 drive
vnbl_hold nbl_hold_src 0 pwl(0 {vdd} 10.55n {vdd} 10.65n 0 12.9n 0 13.0n {vdd})
xdrive_nbl_hold nbl_hold_src nbl_hold vdd 0 drive
vnbl_kick nbl_kick_src 0 pwl(0 {vdd} 10.65n {vdd} 10.75n 0 14.1n 0 14.2n {vdd})
xdrive_nbl_kick nbl_kick_src nbl_kick vdd 0 drive

.control
set num_threads=1
save v(vdd) v(rwl) v(wr) v(rbl) v(wbl) v(det_rbl) v(det_wbl) v(xrep.nbl)
tran 10p 20n
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10

* READ REPLICA
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_rbl when v(rbl)=$&half fall=1 td=1.0n
meas tran t_det when v(det_rbl)=$&half rise=1
meas tran wbl_read_min min v(wbl) from=1.0n to=5.3n
let rbl_fall_ns = (t_rbl - t_rwl)*1e9
let rwl_det_ns = (t_det - t_rwl)*1e9
let wbl_read_droop_mv = (v(vdd)[0] - wbl_read_min)*1e3
echo "rbl_fall_ns = $&rbl_fall_ns"
echo "rwl_det_ns = $&rwl_det_ns"
echo "wbl_read_droop_mv = $&wbl_read_droop_mv"

* WRITE REPLICA
* WBL's fall is timed to 10% of the supply, where a written bitline has flipped its cell.
meas tran t_wr when v(wr)=$&half rise=1
meas tran t_wbl when v(wbl)=$&tenth fall=1 td=10.0n
meas tran wbl_min min v(wbl) from=10.0n to=14.5n
meas tran rbl_write_min min v(rbl) from=10.0n to=14.5n
let wbl_fall_ns = (t_wbl - t_wr)*1e9
let wbl_nbl_mv = wbl_min*1e3
let rbl_write_droop_mv = (v(vdd)[0] - rbl_write_min)*1e3
echo "wbl_fall_ns = $&wbl_fall_ns"
echo "wbl_nbl_mv = $&wbl_nbl_mv"
echo "rbl_write_droop_mv = $&rbl_write_droop_mv"
.endc
.end
