* bitcell write margin, bitline voltage at which the cell flips

* CELL
xc bl blb wl vdd 0 bitcell
vsup vdd 0 {vdd}
.nodeset v(xc.q)={vdd} v(xc.qb)=0

* WORDLINE
vwlin wlin 0 {vdd}
xwl wlin 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2

* BITLINES
* A margin is a static figure of the cell alone, so the bitlines come from
* sources. BLB is held through 1 kohm, about the holder PMOS of the write
* driver, so the cell's own current drops it as in a write. BL is swept at
* the cell's pin, because the figure is the pin voltage: a series resistor
* would not move the trip level at the pin, but the pin would jump at the
* flip and the measure would read between the two levels. The sweep runs
* below ground, so that a cell that needs the negative bitline still gives
* a figure.
vsweep sweep 0 1
ebl bl 0 sweep 0 {vdd}
vblb blbdrive 0 {vdd}
rblb blbdrive blb 1k

* SWEEP
* Each DC point starts from the last one and the first from Q high
* (nodeset), so the cell stays on its Q-high branch until that branch ends.
* A transient ramp flipped the cell up to 20 mV early or late depending on
* the time step, because the state drifts slowly near the trip point.
bmv blmv 0 v=1000*v(bl)
.save v(blmv) v(xc.q) v(xc.qb)
.dc vsweep 1 -0.2 -1m
.meas dc wm_mv find v(blmv) when v(xc.q)=v(xc.qb) cross=1
.end
