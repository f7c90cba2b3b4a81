* DARSA column alone, negative bitline of one write against fifteen cells that hold the disturbed state
* Written by benches/gen_core_benches.py. Edit the generator, not this deck.
.include ../spice/column.spice

* DRIVER
* Every control line is driven through two inverters of the testbench's own, because only the
* column is supplied here.
.subckt drive in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends drive

* SUPPLY
* The column and its drivers power up with every wordline high, WR high and D high, so the
* write driver holds BLB low while the cells come up and every cell starts at 1 without an
* initial condition on an inner node.
vdd vdd 0 pwl(0 0 1n {vdd})

* COLUMN
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d db nbl_hold nbl_kick sae q vdd 0 column
xload_p qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Estimate, not extracted: Q's wire to the macro's output pin.
cq q 0 10f

* STIMULUS
* The second cycle writes word 0 to 0 with the assist, so BL goes below ground under the
* fifteen cells that hold 1 on BL. The last sixteen cycles read every word back through Q.
vpch_b pch_b_src 0 pwl(0 {vdd} 14.600n {vdd} 14.700n 0 23.200n 0 23.300n {vdd} 34.600n {vdd} 34.700n 0 43.200n 0 43.300n {vdd} 54.600n {vdd} 54.700n 0 63.200n 0 63.300n {vdd} 74.600n {vdd} 74.700n 0 83.200n 0 83.300n {vdd} 94.600n {vdd} 94.700n 0 103.200n 0 103.300n {vdd} 114.600n {vdd} 114.700n 0 123.200n 0 123.300n {vdd} 134.600n {vdd} 134.700n 0 143.200n 0 143.300n {vdd} 154.600n {vdd} 154.700n 0 163.200n 0 163.300n {vdd} 174.600n {vdd} 174.700n 0 183.200n 0 183.300n {vdd} 194.600n {vdd} 194.700n 0 203.200n 0 203.300n {vdd} 214.600n {vdd} 214.700n 0 223.200n 0 223.300n {vdd} 234.600n {vdd} 234.700n 0 243.200n 0 243.300n {vdd} 254.600n {vdd} 254.700n 0 263.200n 0 263.300n {vdd} 274.600n {vdd} 274.700n 0 283.200n 0 283.300n {vdd} 294.600n {vdd} 294.700n 0 303.200n 0 303.300n {vdd} 314.600n {vdd} 314.700n 0 323.200n 0 323.300n {vdd} 334.600n {vdd} 334.700n 0 343.200n 0 343.300n {vdd} 354.600n {vdd} 354.700n 0)
xdrive_pch_b pch_b_src pch_b vdd 0 drive
vwr wr_src 0 pwl(0 {vdd} 14.000n {vdd} 14.100n 0 23.500n 0 23.600n {vdd} 34.000n {vdd} 34.100n 0)
xdrive_wr wr_src wr vdd 0 drive
vd d_src 0 pwl(0 {vdd} 21.000n {vdd} 21.100n 0)
xdrive_d d_src d vdd 0 drive
vdb db_src 0 pwl(0 0 21.000n 0 21.100n {vdd})
xdrive_db db_src db vdd 0 drive
vnbl_hold nbl_hold_src 0 pwl(0 {vdd} 23.750n {vdd} 23.850n 0 26.200n 0 26.300n {vdd})
xdrive_nbl_hold nbl_hold_src nbl_hold vdd 0 drive
vnbl_kick nbl_kick_src 0 pwl(0 {vdd} 23.850n {vdd} 23.950n 0 34.100n 0 34.200n {vdd})
xdrive_nbl_kick nbl_kick_src nbl_kick vdd 0 drive
vsae sae_src 0 pwl(0 0 44.700n 0 44.800n {vdd} 54.000n {vdd} 54.100n 0 64.700n 0 64.800n {vdd} 74.000n {vdd} 74.100n 0 84.700n 0 84.800n {vdd} 94.000n {vdd} 94.100n 0 104.700n 0 104.800n {vdd} 114.000n {vdd} 114.100n 0 124.700n 0 124.800n {vdd} 134.000n {vdd} 134.100n 0 144.700n 0 144.800n {vdd} 154.000n {vdd} 154.100n 0 164.700n 0 164.800n {vdd} 174.000n {vdd} 174.100n 0 184.700n 0 184.800n {vdd} 194.000n {vdd} 194.100n 0 204.700n 0 204.800n {vdd} 214.000n {vdd} 214.100n 0 224.700n 0 224.800n {vdd} 234.000n {vdd} 234.100n 0 244.700n 0 244.800n {vdd} 254.000n {vdd} 254.100n 0 264.700n 0 264.800n {vdd} 274.000n {vdd} 274.100n 0 284.700n 0 284.800n {vdd} 294.000n {vdd} 294.100n 0 304.700n 0 304.800n {vdd} 314.000n {vdd} 314.100n 0 324.700n 0 324.800n {vdd} 334.000n {vdd} 334.100n 0 344.700n 0 344.800n {vdd} 354.000n {vdd} 354.100n 0)
xdrive_sae sae_src sae vdd 0 drive
vwl0 wl0_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 23.700n 0 23.800n {vdd} 33.600n {vdd} 33.700n 0 43.700n 0 43.800n {vdd} 53.600n {vdd} 53.700n 0)
xdrive_wl0 wl0_src wl0 vdd 0 drive
vwl1 wl1_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 63.700n 0 63.800n {vdd} 73.600n {vdd} 73.700n 0)
xdrive_wl1 wl1_src wl1 vdd 0 drive
vwl2 wl2_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 83.700n 0 83.800n {vdd} 93.600n {vdd} 93.700n 0)
xdrive_wl2 wl2_src wl2 vdd 0 drive
vwl3 wl3_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 103.700n 0 103.800n {vdd} 113.600n {vdd} 113.700n 0)
xdrive_wl3 wl3_src wl3 vdd 0 drive
vwl4 wl4_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 123.700n 0 123.800n {vdd} 133.600n {vdd} 133.700n 0)
xdrive_wl4 wl4_src wl4 vdd 0 drive
vwl5 wl5_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 143.700n 0 143.800n {vdd} 153.600n {vdd} 153.700n 0)
xdrive_wl5 wl5_src wl5 vdd 0 drive
vwl6 wl6_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 163.700n 0 163.800n {vdd} 173.600n {vdd} 173.700n 0)
xdrive_wl6 wl6_src wl6 vdd 0 drive
vwl7 wl7_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 183.700n 0 183.800n {vdd} 193.600n {vdd} 193.700n 0)
xdrive_wl7 wl7_src wl7 vdd 0 drive
vwl8 wl8_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 203.700n 0 203.800n {vdd} 213.600n {vdd} 213.700n 0)
xdrive_wl8 wl8_src wl8 vdd 0 drive
vwl9 wl9_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 223.700n 0 223.800n {vdd} 233.600n {vdd} 233.700n 0)
xdrive_wl9 wl9_src wl9 vdd 0 drive
vwl10 wl10_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 243.700n 0 243.800n {vdd} 253.600n {vdd} 253.700n 0)
xdrive_wl10 wl10_src wl10 vdd 0 drive
vwl11 wl11_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 263.700n 0 263.800n {vdd} 273.600n {vdd} 273.700n 0)
xdrive_wl11 wl11_src wl11 vdd 0 drive
vwl12 wl12_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 283.700n 0 283.800n {vdd} 293.600n {vdd} 293.700n 0)
xdrive_wl12 wl12_src wl12 vdd 0 drive
vwl13 wl13_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 303.700n 0 303.800n {vdd} 313.600n {vdd} 313.700n 0)
xdrive_wl13 wl13_src wl13 vdd 0 drive
vwl14 wl14_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 323.700n 0 323.800n {vdd} 333.600n {vdd} 333.700n 0)
xdrive_wl14 wl14_src wl14 vdd 0 drive
vwl15 wl15_src 0 pwl(0 {vdd} 13.600n {vdd} 13.700n 0 343.700n 0 343.800n {vdd} 353.600n {vdd} 353.700n 0)
xdrive_wl15 wl15_src wl15 vdd 0 drive

* CAPACITANCE COLUMN
* A second copy of the column, held idle from a steady supply (precharge on, footer on, kick
* high, wordlines low), gives the small-signal capacitance of BL and of the NBL node from the
* operating point of the same netlist.
vdd_idle vdd_idle 0 {vdd}
xidle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_idle vdd_idle vdd_idle 0 q_idle vdd_idle 0 column
iprobe_bl 0 xidle.bl dc 0 ac 0
iprobe_nbl 0 xidle.nbl dc 0 ac 0
* Ck from the kit's MIM model at this corner, for the drawn 3 x 3 um plate.
vck ck_ff 0 {1e15*sw_cap_mim_ca*(3 + 1e6*sw_cap_mim_dw)*(3 + 1e6*sw_cap_mim_dw)}

.control
set num_threads=1

* CAPACITANCES
* BL is read at 100 GHz, where BLB behind the equaliser is an AC ground. The NBL node is read
* at 100 MHz, where the kick inverter holds the lower plate of Ck, so the figure holds Ck, Cb
* and the node's own Cn.
alter iprobe_bl acmag = 1
ac lin 1 100e9 100e9
let capacitance = imag(1/v(xidle.bl))/(2*pi*100e9)*1e15
set c_bl_ff = "$&capacitance"
alter iprobe_bl acmag = 0
alter iprobe_nbl acmag = 1
ac lin 1 100e6 100e6
let capacitance = imag(1/v(xidle.nbl))/(2*pi*100e6)*1e15
set c_nbl_ff = "$&capacitance"
echo "c_bl_ff = $c_bl_ff"
echo "c_nbl_ff = $c_nbl_ff"

* TRANSIENT
save v(vdd_idle) v(q) v(nbl_kick) v(xcol.bl) v(xcol.nbl) v(ck_ff)
tran 20p 363.0n 0 0.5n
let half = v(vdd_idle)[0]/2
let ck_ff = v(ck_ff)[0]
echo "ck_ff = $&ck_ff"

* NEGATIVE BITLINE
meas tran bl_min min v(xcol.bl) from=23.0n to=43.0n
let v_nbl_mv = bl_min*1e3
echo "v_nbl_mv = $&v_nbl_mv"

* KICK STEP AGAINST THE RATIO
* The step is the NBL node's fall from the kick edge to its lowest point before the footer
* returns. The ratio is VDD*Ck/(Ck + Cb + Cn + Cbl) from the capacitances above.
meas tran nbl_start find v(xcol.nbl) when v(nbl_kick)=$&half fall=1 td=23.0n
meas tran nbl_low min v(xcol.nbl) from=23.85n to=26.20n
let nbl_step_mv = (nbl_start - nbl_low)*1e3
let ratio_mv = v(vdd_idle)[0]*ck_ff/($c_nbl_ff + $c_bl_ff)*1e3
let ratio_error_pct = abs(nbl_step_mv - ratio_mv)/ratio_mv*100
let nbl_start_mv = nbl_start*1e3
echo "nbl_start_mv = $&nbl_start_mv"
echo "nbl_step_mv = $&nbl_step_mv"
echo "ratio_mv = $&ratio_mv"
echo "ratio_error_pct = $&ratio_error_pct"

* READ BACK
* Q is sampled just before each next cycle. Word 0 must read 0 and the fifteen others 1.
meas tran q_w0 find v(q) at=62.80n
meas tran q_w1 find v(q) at=82.80n
meas tran q_w2 find v(q) at=102.80n
meas tran q_w3 find v(q) at=122.80n
meas tran q_w4 find v(q) at=142.80n
meas tran q_w5 find v(q) at=162.80n
meas tran q_w6 find v(q) at=182.80n
meas tran q_w7 find v(q) at=202.80n
meas tran q_w8 find v(q) at=222.80n
meas tran q_w9 find v(q) at=242.80n
meas tran q_w10 find v(q) at=262.80n
meas tran q_w11 find v(q) at=282.80n
meas tran q_w12 find v(q) at=302.80n
meas tran q_w13 find v(q) at=322.80n
meas tran q_w14 find v(q) at=342.80n
meas tran q_w15 find v(q) at=362.80n
let written = q_w0 lt half
let flips = (q_w1 lt half) + (q_w2 lt half) + (q_w3 lt half) + (q_w4 lt half) + (q_w5 lt half) + (q_w6 lt half) + (q_w7 lt half) + (q_w8 lt half) + (q_w9 lt half) + (q_w10 lt half) + (q_w11 lt half) + (q_w12 lt half) + (q_w13 lt half) + (q_w14 lt half) + (q_w15 lt half)
echo "written = $&written"
echo "flips = $&flips"
.endc
.end
