* bitcell disturb, bitline level below ground that flips an unselected cell

* CELL
xc bl blb wl vdd 0 bitcell
vsup vdd 0 {vdd}
.nodeset v(xc.q)={vdd} v(xc.qb)=0

* WORDLINE
* Held low by a kit buffer, as the wordline driver holds an unselected row.
vwlin wlin 0 0
xwl wlin 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2

* BITLINES
* Q, the node on BL, is high, so a negative BL turns the access device on
* through its source and pulls Q against the pull-up. BLB stays at the
* supply, as the write driver's holder keeps it during a kicked write.
vbl bl 0 0
vblb blb 0 {vdd}

* SWEEP
* Each DC point starts from the last one and the first from Q high, so the
* cell stays on its Q-high branch until that branch ends. The hot corners
* flip only past 2 V below ground, beyond the devices' rated voltage, and some
* not at all, so the sweep stops at -5 V and a cell that still holds there is
* given -5000 mV. That end is shallower than the true level, which errs on
* the safe side against a bound from above.
.control
set num_threads=1
save v(bl) v(xc.q) v(xc.qb)
dc vbl 0 -5 -5m
let q_end = v(xc.q)[length(v(xc.q)) - 1]
let qb_end = v(xc.qb)[length(v(xc.qb)) - 1]
if q_end lt qb_end
  meas dc v_flip find v(bl) when v(xc.q)=v(xc.qb) cross=1
  let v_flip_mv = v_flip*1e3
else
  let v_flip_mv = -5000
end
echo "v_flip_mv = $&v_flip_mv"
.endc
.end
