* bitcell read and hold butterflies, one instance and one mismatch draw

* CELL
xc bl blb wl vdd 0 bitcell
vsup vdd 0 {vdd}

* Read SNM is defined with both bitlines clamped at the precharge level, so
* they are held by sources here.
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* WORDLINE
vwlin wlin 0 {vdd}
xwl wlin 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2

* NODE FORCING
* Each storage node is forced through its own resistor, and the unused one is
* opened with alter, so all four sweeps run on the same mismatch draw.
vsweep sweep 0 0
eforce force 0 sweep 0 {vdd}
rforceq force xc.q 1e15
rforceqb force xc.qb 1e15

* SWEEPS
* wrdata writes into the working folder, which is the run folder, and the
* post script reads the files from there.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xc.q) v(xc.qb) v(vdd)

alter rforceq = 1m
dc vsweep 0 1 2.5m
wrdata snm_read_q.dat v(xc.q) v(xc.qb) v(vdd)
alter rforceq = 1e15
alter rforceqb = 1m
dc vsweep 0 1 2.5m
wrdata snm_read_qb.dat v(xc.qb) v(xc.q) v(vdd)

alter vwlin dc = 0
dc vsweep 0 1 2.5m
wrdata snm_hold_qb.dat v(xc.qb) v(xc.q) v(vdd)
alter rforceqb = 1e15
alter rforceq = 1m
dc vsweep 0 1 2.5m
wrdata snm_hold_q.dat v(xc.q) v(xc.qb) v(vdd)
.endc
.end
