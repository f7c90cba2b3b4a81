* DARSA reads after the clock has stopped low for a microsecond, both data values
.include ../spice/column.spice
.include slice.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* The clock stops low for 1 us, then word 0 is read (it holds 0), written with 1 in the
* next cycle, the clock stops low for another 1 us, and word 0 is read again. CEN is low
* throughout. The slice has no input registers, so WEN and D change only while the clock
* is low, 2 ns after it falls.
vclk clk_src 0 pwl 0 0 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0 1020n 0 1020.1n {vdd} 1030n {vdd} 1030.1n 0
+ 2040n 0 2040.1n {vdd} 2050n {vdd} 2050.1n 0
vcen cen_src 0 pwl 0 0
vwen wen_src 0 pwl 0 {vdd} 1012n {vdd} 1012.1n 0 1032n 0 1032.1n {vdd}
vnbl_dis nbl_dis_src 0 pwl 0 0
vd d_src 0 pwl 0 0 1012n 0 1012.1n {vdd}
vdb db_src 0 pwl 0 {vdd} 1012n {vdd} 1012.1n 0

* INITIAL STATE
* Word 0 holds 0 and the fifteen others 1, so their leakage pulls BLB against the first
* read, and the output latch starts at 1, so the first read must move it.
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
.ic v(xcol.xsa_qi)={vdd} v(xcol.xsa_qn)=0

.control
set num_threads=1
save v(vdd) v(q) v(xcol.bl) v(xcol.blb)
tran 0.1n 2061n 0 1n

* READS
* Q is sampled 0.2 ns before the edge that follows each read. The lowest bitline level
* before each read shows how far the bitlines sagged while the clock was stopped.
let half = v(vdd)[0]/2
meas tran q_first find v(q) at=1019.8n
meas tran q_second find v(q) at=2059.8n
meas tran bl_sag_first min v(xcol.bl) from=10n to=999n
meas tran blb_sag_first min v(xcol.blb) from=10n to=999n
meas tran bl_sag_second min v(xcol.bl) from=1050n to=2039n
meas tran blb_sag_second min v(xcol.blb) from=1050n to=2039n
let errors = (q_first gt half) + (q_second lt half)
let sag = bl_sag_first
if blb_sag_first lt sag
  let sag = blb_sag_first
end
if bl_sag_second lt sag
  let sag = bl_sag_second
end
if blb_sag_second lt sag
  let sag = blb_sag_second
end
let sag_mv = (v(vdd)[0] - sag)*1e3
echo "errors = $&errors"
echo "bitline_sag_mv = $&sag_mv"
.endc
.end
