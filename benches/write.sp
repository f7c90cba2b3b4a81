* DARSA column write time, word 0 written with the assist and again with NBL_DIS high
.include ../spice/column.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* One write cycle: CLK high from 0.5 to 10.5 ns, write enabled, D = 0. The
* second run of the same draw raises NBL_DIS from the start.
vclk clk_src 0 pwl 0 0 0.5n 0 0.6n {vdd} 10.5n {vdd} 10.6n 0
vnbl_dis nbl_dis_src 0 dc 0
vd d_src 0 pwl 0 0
vdb db_src 0 pwl 0 {vdd}
* Test source, connected to nothing: it marks the end of the clock-high phase for the stop.
vlate late 0 pwl 0 0 11n 0 11.01n 1

* INPUT BUFFERS
* CEN, WEN and the address never move in this bench, so their pins are tied
* and their buffers left out.
xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_nbl_dis nbl_dis_src 0 0 vdd vdd nbl_dis sky130_fd_sc_hd__buf_2
xbuf_d d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbuf_db db_src 0 0 vdd vdd db sky130_fd_sc_hd__buf_2

* CONTROL AND TIMER
xctl clk 0 0 nbl_dis sae_t kick_t ret_t clkd pch_b wl_en sae wr nbl_hold nbl_kick open vdd 0 control
xtim clkd sae_t kick_t ret_t vdd 0 timer

* DECODER ROW
* Both predecode lines of word 0 are held high by the supply.
xrow_nand vdd vdd wl_en row_b0 vdd 0 nand3
xwl_driver0 row_b0 wl0 vdd 0 wl_driver

* COLUMN
* The fifteen idle wordlines are tied low in place of their drivers, which only hold them there.
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b wr d db nbl_hold nbl_kick sae q vdd 0 column
xq_load q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
cq_wire q 0 10f

.include slice_loads.spice

* INITIAL STATE
* Every cell holds 1, so the selected cell is written against its state and
* the 15 others load the negative bitline from their high node.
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

* With the default tolerances a 1 ns step ceiling moved the kick delay by up to 11%
* against 5 ps steps. These keep every figure within 0.5% of that run at a third of its cost.
.option chgtol=1e-15 trtol=1

.control
set num_threads=1
save v(vdd) v(late) v(wl0) v(nbl_kick) v(xcol.bl) v(xcol.nbl) v(xcol.xc0_q) v(xcol.xc0_qb)

* Each run ends once the clock has fallen and the wordline is down, so a write
* that the wordline's fall undoes is counted as not written.
let supply = @vdd[dc]
let floor = 0.02*supply
stop when v(late) > 0.5 when v(wl0) < $&floor

* WRITE WITH THE ASSIST
tran 10p 40n 0 1n
let half = supply/2
let last = length(time) - 1
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_wl_fall when v(wl0)=$&half fall=1
* A cell that has not flipped once the wordline is down is given the whole wordline pulse.
let writes = v(xcol.xc0_q)[last] lt v(xcol.xc0_qb)[last]
if writes
  meas tran t_cross when v(xcol.xc0_q)=v(xcol.xc0_qb) cross=1
else
  let t_cross = t_wl_fall
end
let t_write_ns = (t_cross - t_wl)*1e9
meas tran t_kick when v(nbl_kick)=$&half fall=1
let t_kick_ns = (t_kick - t_wl)*1e9
meas tran bl_low min v(xcol.bl) from=$&t_wl to=$&t_wl_fall
meas tran nbl_low min v(xcol.nbl) from=$&t_wl to=$&t_wl_fall
let bl_low_mv = bl_low*1e3
let nbl_node_low_mv = nbl_low*1e3
echo "writes = $&writes"
echo "t_write_ns = $&t_write_ns"
echo "t_kick_ns = $&t_kick_ns"
echo "bl_low_mv = $&bl_low_mv"
echo "nbl_node_low_mv = $&nbl_node_low_mv"

* WRITE WITH NBL_DIS HIGH
* The same draw again from the initial state, with the assist disabled at its pin.
alter vnbl_dis dc = $&supply
destroy all
tran 10p 40n 0 1n
let half = supply/2
let last = length(time) - 1
meas tran t_wl_off when v(wl0)=$&half rise=1
meas tran t_wl_fall_off when v(wl0)=$&half fall=1
let writes_off = v(xcol.xc0_q)[last] lt v(xcol.xc0_qb)[last]
if writes_off
  meas tran t_cross_off when v(xcol.xc0_q)=v(xcol.xc0_qb) cross=1
else
  let t_cross_off = t_wl_fall_off
end
let t_write_off_ns = (t_cross_off - t_wl_off)*1e9
meas tran bl_low_off min v(xcol.bl) from=$&t_wl_off to=$&t_wl_fall_off
meas tran nbl_low_off min v(xcol.nbl) from=$&t_wl_off to=$&t_wl_fall_off
let bl_low_off_mv = bl_low_off*1e3
let nbl_node_low_off_mv = nbl_low_off*1e3
echo "writes_off = $&writes_off"
echo "t_write_off_ns = $&t_write_off_ns"
echo "bl_low_off_mv = $&bl_low_off_mv"
echo "nbl_node_low_off_mv = $&nbl_node_low_off_mv"
.endc
.end
