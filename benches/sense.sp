* DARSA sense margin, bitline split at SAE against the offset of the same sense amplifier
.include ../spice/column.spice
.include slice.spice

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* One read of word 0: CLK rises at 0.5 ns, CEN low, WEN high.
vclk clk_src 0 pwl 0 0 0.5n 0 0.6n {vdd}
vcen cen_src 0 pwl 0 0
vwen wen_src 0 pwl 0 {vdd}
vnbl_dis nbl_dis_src 0 pwl 0 0
vd d_src 0 pwl 0 0
vdb db_src 0 pwl 0 {vdd}

* INITIAL STATE
* The selected cell holds 0 and the 15 others hold 1, so their leakage pulls
* BLB down against the split, and the output latch starts at the opposite value.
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

* BITLINE FORCING
* Test sources, not part of the macro. They are open (1e15 ohm) during the
* read and closed (1 milliohm) only for the offset search, so both figures come
* from one mismatch draw.
vforce_bl force_bl 0 {vdd}
vforce_blb force_blb 0 {vdd}
rforce_bl force_bl xcol.bl 1e15
rforce_blb force_blb xcol.blb 1e15

.control
set num_threads=1
save v(vdd) v(sae) v(xcol.bl) v(xcol.blb) v(xcol.xsa_out_l) v(xcol.xsa_out_r)

* READ
* The split is taken in the direction of the stored 0, so a read that goes
* the wrong way gives a negative margin.
tran 10p 5n
let half = v(vdd)[0]/2
let common = v(vdd)[0] - 0.1
let bitline_split = v(xcol.blb) - v(xcol.bl)
meas tran t_sae when v(sae)=$&half rise=1
meas tran split find bitline_split when v(sae)=$&half rise=1
let split_mv = split*1e3
let step_stop = t_sae + 1n
set split_mv = "$&split_mv"
set common = "$&common"
set step_stop = "$&step_stop"
destroy all

* OFFSET SEARCH
* Bisection on v(bl) - v(blb) around vdd - 0.1 V, one read cycle a step, to
* 1 mV. OUT_L low means that the amplifier took BL as the higher input. Only
* the sign of OUT_R - OUT_L is read, because a step close to the offset can
* still be regenerating when it ends.
alter rforce_bl = 1m
alter rforce_blb = 1m
set low = -0.128
set high = 0.128
set seen_high = 0
set seen_low = 0
repeat 8
  let input = ($low + $high)/2
  let level_bl = $common + input/2
  let level_blb = $common - input/2
  alter vforce_bl dc = $&level_bl
  alter vforce_blb dc = $&level_blb
  tran 20p $step_stop
  let last = length(time) - 1
  let decision = v(xcol.xsa_out_r)[last] - v(xcol.xsa_out_l)[last]
  if decision > 0
    set high = "$&input"
    set seen_high = 1
  else
    set low = "$&input"
    set seen_low = 1
  end
  destroy all
end

* FIGURES
let offset_mv = ($low + $high)/2*1e3
let margin_mv = $split_mv - abs(offset_mv)
if $seen_high = 0 or $seen_low = 0
  echo "Error: the sense amplifier offset lies outside +-128 mV"
else
  echo "split_mv = $split_mv"
  echo "offset_mv = $&offset_mv"
  echo "margin_mv = $&margin_mv"
end
.endc
.end
