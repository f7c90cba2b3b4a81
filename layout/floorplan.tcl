# COLUMN FLOORPLAN
# Every leaf spans the column's full width and stacks with the others, so
# sixteen columns abut side by side in the macro and share the horizontal
# lines (wordlines, PCH_B, WR, NBL_HOLD, NBL_KICK, SAE) that cross them edge
# to edge. Units are um, from the column's lower left corner.
set column_width 5.40

# VERTICAL TRACKS
# Metal2, {left right}. Each track runs from the bottom to the top edge of
# every leaf it passes, so the leaves join by abutment. BL and BLB, D and DB,
# and the two VDD tracks are mirror images about the centre line, so each
# bitline sees the same metal, width and neighbours. The edge VSS tracks merge
# with the neighbouring column's.
array set track {
    vss_left  {0.00 0.30}
    bl        {0.62 0.90}
    d         {1.22 1.50}
    vdd_left  {1.90 2.20}
    q         {2.55 2.85}
    vdd_right {3.20 3.50}
    db        {3.90 4.18}
    blb       {4.50 4.78}
    vss_right {5.10 5.40}
}

# SHAPES
# Paint a rectangle of a layer in the cell being edited, corners in um in either order.
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# A square of a layer centred on x y.
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a rectangle and its mirror image about the column's centre line. Every
# matched pair of the column is drawn this way.
proc mirror {layer x0 y0 x1 y1} {
    global column_width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$column_width - $x1}] $y0 [expr {$column_width - $x0}] $y1
}

# Draw a vertical metal2 track from y0 to y1 in the cell being edited.
proc draw_track {name y0 y1} {
    global track
    lassign $track($name) x0 x1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint metal2
}

# STACK
# The sense amplifier, write driver and precharge abut. The precharge's n-well
# stops 0.70 um below its top and the array's 0.155 um above its bottom, so a
# 0.5 um gap keeps the two wells 1.27 um apart, and the tracks cross it.
set y_sense 0.0
set y_driver 12.22
set y_precharge [expr {$y_driver + 17.10}]
set y_gap [expr {$y_precharge + 3.94}]
set y_array [expr {$y_gap + 0.50}]
set height [expr {$y_array + 18.88}]

# Place a leaf in the cell being edited, its lower left corner at x = 0 and y.
proc place {cell instance y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 ${y}um
    identify $instance
    select clear
}

# Paint a shape in the top cell and label it, so that every port and probed
# net has a label on metal in the top cell.
proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name c $layer
}
