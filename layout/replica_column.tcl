set layout [file dirname [file normalize [info script]]]
source $layout/floorplan.tcl
foreach leaf {bitcell precharge write_driver sense_amp} {
    source $layout/$leaf.tcl
}
drc off
units microns

# REPLICA ROWS
# The cells of rows 0 to k - 1 are tied and switched by RWL. REPLICA_K draws
# another k, as the sweep that chose k does.
set replica_k 4
if {[info exists env(REPLICA_K)]} { set replica_k $env(REPLICA_K) }
set replica_rows {}
for {set row 0} {$row < $replica_k} {incr row} { lappend replica_rows $row }

# TIED CELL
# The bitcell as drawn, with local interconnect from Q down to the VSS
# contacts across the pull-down gate, and from QB down to the VDD contact
# across the pull-up gate.
proc draw_replica_cell {} {
    bitcell::new_cell replica_cell
    place bitcell xcell 0
    rect locali 0.875 0 1.045 0.46
    rect locali 3.415 0 3.585 0.46
    bitcell::set_abutment $bitcell::w $bitcell::h
}

# ARRAY
# The column's array with tied cells in the replica rows. The wordlines of
# the other rows are strapped on metal1 to the VSS pads at both edges, and
# the replica wordlines meet on a metal2 strap in the empty q track.
proc draw_replica_array {rows} {
    set H $bitcell::h
    set T $bitcell::tap_h
    set top [expr {2 * $T + 16 * $H}]
    bitcell::draw_tap
    bitcell::new_cell replica_array
    box values 0 0 0 0
    getcell bitcell_tap child 0 0 parent 0 0
    identify xtap0
    for {set k 0} {$k < 16} {incr k} {
        set cell [expr {$k in $rows ? "replica_cell" : "bitcell"}]
        set y0 [expr {$T + $k * $H}]
        if {$k % 2 == 0} {
            getcell $cell child 0 0 parent 0 ${y0}um
        } else {
            getcell $cell child 0 0 parent 0 [expr {$y0 + $H}]um v
        }
        identify xc$k
    }
    getcell bitcell_tap child 0 0 parent 0 ${top}um v
    identify xtap1
    select clear
    foreach t {vss_left bl vdd_left vdd_right blb vss_right} {
        draw_track $t 0 $top
    }

    # The VSS pads lie on a cell's bottom edge, or on its top edge when flipped,
    # and the wordline's metal1 0.85 um from that edge.
    set ends {}
    for {set k 0} {$k < 16} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        set edge [expr {$T + ($k + ($k % 2)) * $H}]
        set wordline [expr {$edge + $side * 0.85}]
        if {$k in $rows} {
            square via1 2.70 $wordline 0.13
            rect metal1 2.54 [expr {$wordline - 0.13}] 2.86 [expr {$wordline + 0.13}]
            lappend ends $wordline
        } else {
            mirror metal1 0 [expr {$edge + $side * 0.16}] 0.30 [expr {$edge + $side * 0.64}]
        }
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ends] - 0.16}]
    set y1 [expr {[tcl::mathfunc::max {*}$ends] + 0.16}]
    rect metal2 2.55 $y0 2.85 $y1

    bitcell::pin BL metal2 0.76 [expr {$top / 2}]
    bitcell::pin BLB metal2 4.64 [expr {$top / 2}]
    bitcell::pin VDD metal2 2.05 [expr {$top / 2}]
    bitcell::pin VSS metal2 0.15 [expr {$top / 2}]
    bitcell::pin RWL metal2 2.70 [expr {($y0 + $y1) / 2}]
    bitcell::set_abutment $bitcell::w $top
}

# LEAVES
draw_bitcell
draw_replica_cell
draw_replica_array $replica_rows
draw_precharge
draw_write_driver
draw_sense_amp

# STACK
cellname create replica_column
load replica_column
place sense_amp xsa $y_sense
place write_driver xwd $y_driver
place precharge xpch $y_precharge
place replica_array xarray $y_array
foreach name {vss_left bl vdd_left vdd_right blb vss_right} {
    draw_track $name $y_gap $y_array
}

# TIES
# D to VDD and DB to VSS below the sense amplifier, so that WR discharges WBL
# through the driver's BLB stack. SAE to the amplifier's top VSS rail.
rect metal2 [lindex $track(d) 1] 0.60 [lindex $track(vdd_left) 0] 0.90
rect metal2 [lindex $track(db) 1] 0.60 [lindex $track(vss_right) 0] 0.90
rect metal1 0.40 [expr {$y_sense + 11.275}] 0.70 [expr {$y_sense + 11.72}]

# LABELS
set first [expr {$y_array + 1.00 + 0.85}]
pin RWL metal2 2.55 [expr {$first - 0.13}] 2.85 [expr {$first + 0.13}]
pin PCH_B metal1 0.00 [expr {$y_precharge + 1.62}] 0.30 [expr {$y_precharge + 1.92}]
pin NBL_HOLD metal1 0.00 [expr {$y_driver + 5.00}] 0.30 [expr {$y_driver + 5.30}]
pin WR metal1 0.00 [expr {$y_driver + 9.33}] 0.30 [expr {$y_driver + 9.63}]
pin NBL_KICK metal1 0.00 [expr {$y_driver + 9.84}] 0.30 [expr {$y_driver + 10.14}]
pin NBL metal4 2.40 [expr {$y_driver + 1.22}] 3.00 [expr {$y_driver + 1.52}]
foreach {name lane} {VDD vdd_left VSS vss_left} {
    lassign $track($lane) x0 x1
    pin $name metal2 $x0 0.00 $x1 0.30
}
foreach {name lane} {RBL bl WBL blb} {
    lassign $track($lane) x0 x1
    pin $name metal2 $x0 $y_gap $x1 $y_array
}

select top cell
gds write replica_column.gds
quit -noprompt
