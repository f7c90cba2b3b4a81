* DARSA column write time, one write of word 0 through control, timer and a decoder row
.include ../spice/column.spice
.include slice.spice
.param nbl_dis=0 window=5n

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* One write cycle: CLK rises at 0.5 ns, write enabled, D = 0. NBL_DIS follows
* the parameter, so the same draw can be written with the assist off. The run
* stops at the end of the window, 5 ns unless a supply sweep asks for the
* whole clock-high phase.
vclk clk_src 0 pwl 0 0 0.5n 0 0.6n {vdd}
vcen cen_src 0 pwl 0 0
vwen wen_src 0 pwl 0 0
vnbl_dis nbl_dis_src 0 {vdd*nbl_dis}
vd d_src 0 pwl 0 0
vdb db_src 0 pwl 0 {vdd}
vassist assist 0 {1-nbl_dis}
vwindow window_end 0 pwl(0 0 {window} 0 {window+1p} 1)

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

.control
set num_threads=1
save v(vdd) v(window_end) v(wl0) v(nbl_kick) v(xcol.xc0_q) v(xcol.xc0_qb) v(assist)
stop when v(window_end) > 0.5
tran 10p 20n

* WRITE TIME
* A cell that has not flipped by the end of the window counts as not written,
* and its write time is clamped to the rest of the window after the wordline,
* so it is counted in the yield and never voids the run.
let half = v(vdd)[0]/2
meas tran t_wl when v(wl0)=$&half rise=1
let q_end = v(xcol.xc0_q)[length(v(xcol.xc0_q)) - 1]
let qb_end = v(xcol.xc0_qb)[length(v(xcol.xc0_qb)) - 1]
let writes = q_end lt qb_end
if writes
  meas tran t_cross when v(xcol.xc0_q)=v(xcol.xc0_qb) cross=1
else
  let t_cross = time[length(time) - 1]
end
let t_write_ns = (t_cross - t_wl)*1e9
echo "writes = $&writes"
echo "t_write_ns = $&t_write_ns"

* KICK DELAY
* With the assist off NBL_KICK never falls, so there is no delay to measure.
if v(assist)[0] gt 0.5
  meas tran t_kick when v(nbl_kick)=$&half fall=1
  let t_kick_ns = (t_kick - t_wl)*1e9
  echo "t_kick_ns = $&t_kick_ns"
end
.endc
.end
