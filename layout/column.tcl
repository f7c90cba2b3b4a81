set layout [file dirname [file normalize [info script]]]
source $layout/floorplan.tcl
foreach leaf {bitcell precharge write_driver sense_amp} {
    source $layout/$leaf.tcl
}
drc off
units microns

# ONE LEAF ALONE
# make layout-CELL sets CELL, as in make layout-sense_amp, and gets that cell alone.
if {[info exists env(CELL)]} {
    draw_$env(CELL)
    load $env(CELL)
    select top cell
    gds write $env(CELL).gds
    quit -noprompt
}

# LEAVES
# The kit's search path holds a bitcell_array of its own, so the array is
# drawn before anything could load that name.
draw_bitcell_array
draw_precharge
draw_write_driver
draw_sense_amp

cellname create column
load column
place sense_amp xsa $y_sense
place write_driver xwd $y_driver
place precharge xpch $y_precharge
place bitcell_array xarray $y_array

# Both bitlines cross the gap on their mirror-image tracks, so BL and BLB keep
# the same metal, length and neighbours from the top cell to the amplifier.
foreach name {vss_left bl vdd_left vdd_right blb vss_right} {
    draw_track $name $y_gap $y_array
}

# LABELS
# Wordlines on the array's metal1, at the centre line of each row.
for {set row 0} {$row < 16} {incr row} {
    set bottom [expr {$y_array + 1.00 + $row * 1.055}]
    set y [expr {$row % 2 == 0 ? $bottom + 0.85 : $bottom + 1.055 - 0.85}]
    pin WL$row metal1 2.60 [expr {$y - 0.07}] 2.80 [expr {$y + 0.07}]
}
pin PCH_B metal1 0.00 [expr {$y_precharge + 1.62}] 0.30 [expr {$y_precharge + 1.92}]
pin NBL_HOLD metal1 0.00 [expr {$y_driver + 5.00}] 0.30 [expr {$y_driver + 5.30}]
pin WR metal1 0.00 [expr {$y_driver + 9.33}] 0.30 [expr {$y_driver + 9.63}]
pin NBL_KICK metal1 0.00 [expr {$y_driver + 9.84}] 0.30 [expr {$y_driver + 10.14}]
pin SAE metal1 0.30 [expr {$y_sense + 10.955}] 0.60 [expr {$y_sense + 11.275}]
pin NBL metal4 2.40 [expr {$y_driver + 1.22}] 3.00 [expr {$y_driver + 1.52}]
foreach {name lane} {D d DB db Q q VDD vdd_left VSS vss_left} {
    lassign $track($lane) x0 x1
    pin $name metal2 $x0 0.00 $x1 0.30
}
foreach {name lane} {BL bl BLB blb} {
    lassign $track($lane) x0 x1
    pin $name metal2 $x0 $y_gap $x1 $y_array
}

select top cell
gds write column.gds
quit -noprompt
