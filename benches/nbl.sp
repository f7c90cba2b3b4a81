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

* CAPACITANCE PROBES
* Zero-current sources for the small-signal capacitance of BL and of the NBL node.
iprobe_bl 0 xcol.bl dc 0 ac 0
iprobe_nbl 0 xcol.nbl dc 0 ac 0
* Ck from the kit's MIM model at this corner, for the drawn 3 x 3 um plate.
vck ck_ff 0 {1e15*sw_cap_mim_ca*(3 + 1e6*sw_cap_mim_dw)*(3 + 1e6*sw_cap_mim_dw)}

.control
set num_threads=1

* CAPACITANCES
* Taken at the operating point with the clock low (precharge on, footer on, kick high). BL is
* read at 100 GHz, where BLB behind the equaliser is an AC ground. The NBL node is read at
* 100 MHz, where the kick inverter holds the lower plate of Ck, so the figure holds Ck, Cb and
* the node's own Cn.
alter iprobe_bl acmag = 1
ac lin 1 100e9 100e9
let capacitance = imag(1/v(xcol.bl))/(2*pi*100e9)*1e15
set c_bl_ff = "$&capacitance"
alter iprobe_bl acmag = 0
alter iprobe_nbl acmag = 1
ac lin 1 100e6 100e6
let capacitance = imag(1/v(xcol.nbl))/(2*pi*100e6)*1e15
set c_nbl_ff = "$&capacitance"
echo "c_bl_ff = $c_bl_ff"
echo "c_nbl_ff = $c_nbl_ff"

* WRITE
save v(vdd) v(ck_ff) v(wl0) v(nbl_kick) v(nbl_hold) v(xcol.bl) v(xcol.nbl) v(xcol.xc0_q) v(xcol.xc0_qb) v(xcol.xc1_q) v(xcol.xc1_qb) v(xcol.xc2_q) v(xcol.xc2_qb) v(xcol.xc3_q) v(xcol.xc3_qb) v(xcol.xc4_q) v(xcol.xc4_qb) v(xcol.xc5_q) v(xcol.xc5_qb) v(xcol.xc6_q) v(xcol.xc6_qb) v(xcol.xc7_q) v(xcol.xc7_qb) v(xcol.xc8_q) v(xcol.xc8_qb) v(xcol.xc9_q) v(xcol.xc9_qb) v(xcol.xc10_q) v(xcol.xc10_qb) v(xcol.xc11_q) v(xcol.xc11_qb) v(xcol.xc12_q) v(xcol.xc12_qb) v(xcol.xc13_q) v(xcol.xc13_qb) v(xcol.xc14_q) v(xcol.xc14_qb) v(xcol.xc15_q) v(xcol.xc15_qb)
tran 20p 20n 0 0.2n
let half = v(vdd)[0]/2
let ck_ff = v(ck_ff)[0]
echo "ck_ff = $&ck_ff"

* WAVEFORMS
* For the datasheet's plot, written into the run folder.
set wr_singlescale
set wr_vecnames
wrdata nbl_wave.dat v(xcol.bl) v(xcol.nbl) v(wl0)

* NEGATIVE BITLINE
* v_nbl_mv takes t_flip, so a selected cell that never flips voids the run.
meas tran t_flip when v(xcol.xc0_q)=v(xcol.xc0_qb) cross=1
meas tran bl_min min v(xcol.bl) from=0.5n to=20n
let v_nbl_mv = bl_min*1e3 + 0*t_flip
echo "v_nbl_mv = $&v_nbl_mv"

* KICK STEP AGAINST THE RATIO
* The step is the NBL node's fall from the kick edge to its lowest point before the footer
* returns. The ratio is VDD*Ck/(Ck + Cb + Cn + Cbl) from the capacitances above.
meas tran t_kick_edge when v(nbl_kick)=$&half fall=1
meas tran t_footer when v(nbl_hold)=$&half rise=1
meas tran nbl_start find v(xcol.nbl) at=$&t_kick_edge
meas tran nbl_low min v(xcol.nbl) from=$&t_kick_edge to=$&t_footer
let nbl_step_mv = (nbl_start - nbl_low)*1e3
let ratio_mv = v(vdd)[0]*ck_ff/($c_nbl_ff + $c_bl_ff)*1e3
let ratio_error_pct = abs(nbl_step_mv - ratio_mv)/ratio_mv*100
let nbl_start_mv = nbl_start*1e3
echo "nbl_start_mv = $&nbl_start_mv"
echo "nbl_step_mv = $&nbl_step_mv"
echo "ratio_mv = $&ratio_mv"
echo "ratio_error_pct = $&ratio_error_pct"

* FOOTER RELEASE
* The written bitline's level as the footer lets the NBL node go (NBL_HOLD at half the supply)
* and as the wordline starts to rise (10% of the supply).
let tenth = v(vdd)[0]/10
meas tran t_release when v(nbl_hold)=$&half fall=1
meas tran t_wl_start when v(wl0)=$&tenth rise=1
meas tran bl_release find v(xcol.bl) at=$&t_release
meas tran bl_wl_start find v(xcol.bl) at=$&t_wl_start
let bl_release_mv = bl_release*1e3
let bl_wl_start_mv = bl_wl_start*1e3
echo "bl_release_mv = $&bl_release_mv"
echo "bl_wl_start_mv = $&bl_wl_start_mv"

* DISTURB
* Each of the fifteen unselected cells must still hold 1 at the end of the cycle.
meas tran q1 find v(xcol.xc1_q) at=19.9n
meas tran qb1 find v(xcol.xc1_qb) at=19.9n
meas tran q2 find v(xcol.xc2_q) at=19.9n
meas tran qb2 find v(xcol.xc2_qb) at=19.9n
meas tran q3 find v(xcol.xc3_q) at=19.9n
meas tran qb3 find v(xcol.xc3_qb) at=19.9n
meas tran q4 find v(xcol.xc4_q) at=19.9n
meas tran qb4 find v(xcol.xc4_qb) at=19.9n
meas tran q5 find v(xcol.xc5_q) at=19.9n
meas tran qb5 find v(xcol.xc5_qb) at=19.9n
meas tran q6 find v(xcol.xc6_q) at=19.9n
meas tran qb6 find v(xcol.xc6_qb) at=19.9n
meas tran q7 find v(xcol.xc7_q) at=19.9n
meas tran qb7 find v(xcol.xc7_qb) at=19.9n
meas tran q8 find v(xcol.xc8_q) at=19.9n
meas tran qb8 find v(xcol.xc8_qb) at=19.9n
meas tran q9 find v(xcol.xc9_q) at=19.9n
meas tran qb9 find v(xcol.xc9_qb) at=19.9n
meas tran q10 find v(xcol.xc10_q) at=19.9n
meas tran qb10 find v(xcol.xc10_qb) at=19.9n
meas tran q11 find v(xcol.xc11_q) at=19.9n
meas tran qb11 find v(xcol.xc11_qb) at=19.9n
meas tran q12 find v(xcol.xc12_q) at=19.9n
meas tran qb12 find v(xcol.xc12_qb) at=19.9n
meas tran q13 find v(xcol.xc13_q) at=19.9n
meas tran qb13 find v(xcol.xc13_qb) at=19.9n
meas tran q14 find v(xcol.xc14_q) at=19.9n
meas tran qb14 find v(xcol.xc14_qb) at=19.9n
meas tran q15 find v(xcol.xc15_q) at=19.9n
meas tran qb15 find v(xcol.xc15_qb) at=19.9n
let flips = (q1 lt qb1) + (q2 lt qb2) + (q3 lt qb3) + (q4 lt qb4) + (q5 lt qb5) + (q6 lt qb6) + (q7 lt qb7) + (q8 lt qb8) + (q9 lt qb9) + (q10 lt qb10) + (q11 lt qb11) + (q12 lt qb12) + (q13 lt qb13) + (q14 lt qb14) + (q15 lt qb15)
echo "flips = $&flips"
.endc
.end
