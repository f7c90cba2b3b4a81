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
* the wrong way gives a negative margin. The run stops once SAE is high.
let supply = @vdd[dc]
let sae_high = 0.7*supply
stop when v(sae) > $&sae_high
tran 20p 5n
let half = v(vdd)[0]/2
let common = v(vdd)[0] - 0.1
let bitline_split = v(xcol.blb) - v(xcol.bl)
meas tran t_sae when v(sae)=$&half rise=1
meas tran split find bitline_split when v(sae)=$&half rise=1
let split_mv = split*1e3
let step_stop = t_sae + 0.6n
let origin = t_sae - 0.4n
set split_mv = "$&split_mv"
set common = "$&common"
set step_stop = "$&step_stop"
set origin = "$&origin"
destroy all

* OFFSET SEARCH
* Each probe is a read cycle from time 0 with the bitlines forced to
* vdd - 0.1 V +- input/2, on the 1 mV grid. OUT_L low means that the
* amplifier took BL as the higher input. Only the sign of OUT_R - OUT_L is
* read, because a probe close to the offset can still be regenerating when it
* ends, 1 ns after SAE, or earlier once one output is below 0.2 vdd.
* The clock edge comes 0.4 ns earlier than in the read, exactly 20 steps, so
* every probe sees the same time grid around SAE as a probe from the original
* edge and takes the same decision.
delete all
save v(xcol.xsa_out_l) v(xcol.xsa_out_r)
let out_low = 0.2*supply
stop when v(xcol.xsa_out_l) < $&out_low
stop when v(xcol.xsa_out_r) < $&out_low
alter rforce_bl = 1m
alter rforce_blb = 1m
alter @vclk[pwl] = [ 0 0 0.1n 0 0.2n $&supply ]

* The next input is where the line through the OUT_R - OUT_L traces of the
* two probes nearest the offset crosses zero, taken at the latest of 30
* instants 20 ps apart after SAE at which both traces are still within vdd/6.
* It only places the probes. The search ends when two probes 1 mV apart
* disagree, so the offset is the one that a bisection of the same range
* would find, in 4 to 6 probes in place of 8.
let samples = 30
let linear = supply/6
let trace = vector(samples)
let trace_low = vector(samples)
let trace_low_before = vector(samples)
let trace_high = vector(samples)
let trace_high_before = vector(samples)
let trace_a = vector(samples)
let trace_b = vector(samples)
let low = -128
let high = 128
let low_before = 0
let high_before = 0
let seen_low = 0
let seen_high = 0
let seen_low_before = 0
let seen_high_before = 0
let input = 0
let probes = 0
let decision = 0
let estimate = 0
let found = 0
let input_a = 0
let input_b = 0
let level_a = 0
let level_b = 0
let index = 0
let failed = 0
while high - low > 1

  * PROBE
  let level_bl = $common + input*0.5e-3
  let level_blb = $common - input*0.5e-3
  alter vforce_bl dc = $&level_bl
  alter vforce_blb dc = $&level_blb
  tran 20p $step_stop

  * A stop condition met on the last point of a run leaves a pause pending,
  * which ends the next run at time 0, so such a probe is run again.
  if vecmax(time) < $origin
    destroy all
    tran 20p $step_stop
  end
  if vecmax(time) < $origin
    let failed[0] = 1
    break
  end
  let difference = v(xcol.xsa_out_r) - v(xcol.xsa_out_l)
  let points = length(time)
  let decision[0] = difference[points - 1]
  let saturated = supply
  if decision < 0
    let saturated = -supply
  end
  let i = 0
  let k = 0
  while k < samples
    let when = $origin + (k + 1)*20p
    if when > time[points - 1]
      let trace[k] = saturated
    else
      while time[i + 1] < when
        let i = i + 1
      end
      let weight = (when - time[i])/(time[i + 1] - time[i])
      let trace[k] = difference[i] + weight*(difference[i + 1] - difference[i])
    end
    let k = k + 1
  end
  destroy all
  let probes = probes + 1

  * BRACKET
  if decision > 0
    let high_before = high
    let trace_high_before = trace_high
    let seen_high_before = seen_high
    let high = input
    let trace_high = trace
    let seen_high = 1
  else
    let low_before = low
    let trace_low_before = trace_low
    let seen_low_before = seen_low
    let low = input
    let trace_low = trace
    let seen_low = 1
  end

  * ESTIMATE
  * Probes on one side only give an extrapolated line.
  let found = 0
  if seen_low and seen_high
    let input_a = low
    let input_b = high
    let trace_a = trace_low
    let trace_b = trace_high
    let found = 1
  end
  if seen_low and seen_low_before and not seen_high
    let input_a = low_before
    let input_b = low
    let trace_a = trace_low_before
    let trace_b = trace_low
    let found = 1
  end
  if seen_high and seen_high_before and not seen_low
    let input_a = high
    let input_b = high_before
    let trace_a = trace_high
    let trace_b = trace_high_before
    let found = 1
  end
  if found
    let found = 0
    let index = samples - 1
    while index >= 0
      let level_a = trace_a[index]
      let level_b = trace_b[index]
      if abs(level_a) < linear and abs(level_b) < linear and level_b > level_a
        let estimate = input_a - level_a*(input_b - input_a)/(level_b - level_a)
        let found = 1
        break
      end
      let index = index - 1
    end
  end

  * NEXT INPUT
  * The second probe goes 16 mV towards the offset. After 8 probes the
  * search falls back to bisection.
  if probes = 1
    let input = 16
    if decision > 0
      let input = -16
    end
  else
    if found and probes < 8
      let input = floor(estimate + 0.5)
    else
      let input = floor((low + high)/2)
    end
  end
  if input <= low
    let input = low + 1
  end
  if input >= high
    let input = high - 1
  end
end

* FIGURES
let offset_mv = (low + high)/2
let margin_mv = $split_mv - abs(offset_mv)
if failed
  echo "Error: a probe of the offset search ended before SAE"
else
  if seen_high = 0 or seen_low = 0
    echo "Error: the sense amplifier offset lies outside +-128 mV"
  else
    echo "split_mv = $split_mv"
    echo "offset_mv = $&offset_mv"
    echo "margin_mv = $&margin_mv"
  end
end
.endc
.end
