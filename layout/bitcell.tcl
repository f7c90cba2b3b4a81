namespace eval bitcell {
    variable w 5.40
    # The height is where the rules stop it: the wordline's poly contact, left
    # of the access device, must clear the pull-down's diffusion (licon.14) and
    # the mirrored contact of the cell above (poly.2).
    variable h 1.055
    # the tap rows' height; the array is 2 * tap_h + 16 * h high
    variable tap_h 1.00
}

proc draw_bitcell {} { bitcell::draw_cell }
proc draw_bitcell_array {} { bitcell::draw_array }

# Open a new cell. The kit's search path holds a bitcell_array of its own, which a
# plain load would read.
proc bitcell::new_cell {name} {
    if {![cellname list exists $name]} { cellname create $name }
    load $name
}

# Put a label on a layer at a point.
proc bitcell::pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Mark the cell's abutment box, the size that the cells above it go by.
proc bitcell::set_abutment {w h} {
    # `box values` reads and writes in the current units, and so does the property
    box values 0 0 ${w}um ${h}um
    property FIXED_BBOX [box values]
}

proc bitcell::draw_cell {} {
    variable w
    variable h
    set H $h
    new_cell bitcell
    # Everything but the storage nodes' crossover is drawn with mirror, so BL
    # and BLB see the same metal, length, width and neighbours, and the two
    # inverters are identical: neither bitline loads the read more, and neither
    # state is the easier one to write.
    # Diffusion. The pull-down's strip is 0.84 wide up to 0.25 above its gate,
    # then the access device's 0.42; both stop past the shared edge contacts.
    mirror ndiffusion 0.33 -0.145 1.17 0.54
    mirror ndiffusion 0.75 0.54 1.17 [expr {$H + 0.145}]
    mirror pdiffusion 1.69 -0.145 2.11 0.585
    mirror nwell 1.51 -0.33 3.89 $H

    # Inverter gates: 0.15 over the pull-down, 0.18 over the pull-up, and a
    # contact pad beside the centre line (left gate QB, right gate Q).
    mirror polysilicon 0.20 0.14 1.30 0.29
    mirror polysilicon 1.30 0.14 2.40 0.32
    mirror polysilicon 2.325 0.105 2.595 0.435
    # Wordline: a 0.15 line edge to edge, 0.25 over the access devices, and a
    # contact pad at each end of the cell.
    rect polysilicon 0 0.765 $w 0.915
    mirror polysilicon 0.62 0.665 1.30 0.915
    mirror polysilicon 0.165 0.68 0.62 0.915
    mirror polysilicon 0.165 0.68 0.495 0.95

    # Contacts.
    mirror ndcontact 0.39 -0.085 0.56 0.085
    mirror ndcontact 0.94 -0.085 1.11 0.085
    mirror ndcontact 0.875 0.375 1.045 0.545
    mirror ndcontact 0.875 [expr {$H - 0.085}] 1.045 [expr {$H + 0.085}]
    mirror pdcontact 1.815 -0.085 1.985 0.085
    mirror pdcontact 1.815 0.375 1.985 0.545
    mirror pcontact 2.375 0.185 2.545 0.355
    mirror pcontact 0.245 0.73 0.415 0.90

    # Local interconnect.
    mirror locali 0.095 -0.085 1.19 0.085
    mirror locali 1.735 -0.085 2.065 0.085
    mirror locali 0.795 0.375 2.065 0.545
    mirror locali 0.795 [expr {$H - 0.085}] 1.125 [expr {$H + 0.085}]
    mirror locali 0.165 0.73 0.495 0.90

    # Crossover (the one asymmetric part). QB: li from its contacts over the
    # centre and down onto the left gate's pad. Q: li on past its p-contact,
    # then a metal1 bridge over QB's li to the right gate's pad. QB's li runs
    # up over the wordline's poly so that each node couples about as much to
    # the wordline (Q's bridge lies near the wordline's metal1).
    rect locali 2.375 0.105 2.545 0.695
    rect locali 2.375 0.525 3.665 0.86
    rect locali 2.775 0.185 3.125 0.355
    rect locali 1.955 0.33 2.205 0.545
    rect viali 2.035 0.33 2.205 0.50
    rect viali 2.855 0.185 3.025 0.355
    rect metal1 1.975 0.30 3.055 0.53
    rect metal1 2.825 0.125 3.055 0.53

    # Supplies and bitlines up to metal2, wordline up to metal1.
    mirror viali 0.095 -0.085 0.265 0.085
    mirror viali 1.815 -0.085 1.985 0.085
    mirror viali 0.875 [expr {$H - 0.085}] 1.045 [expr {$H + 0.085}]
    mirror viali 0.245 0.73 0.415 0.90
    mirror metal1 0 -0.16 0.30 0.16
    mirror metal1 1.755 -0.13 2.20 0.13
    mirror metal1 0.60 [expr {$H - 0.13}] 1.105 [expr {$H + 0.13}]
    mirror metal1 0.215 0.67 0.445 0.96
    # the wordline's metal1 steps up between the bitline pads, away from Q's bridge
    mirror metal1 0 0.64 1.40 0.78
    mirror metal1 1.26 0.64 1.40 0.92
    rect metal1 1.26 0.78 [expr {$w - 1.26}] 0.92
    mirror via1 0.03 -0.13 0.29 0.13
    mirror via1 1.91 -0.13 2.17 0.13
    mirror via1 0.63 [expr {$H - 0.13}] 0.89 [expr {$H + 0.13}]
    foreach t {vss_left bl vdd_left vdd_right blb vss_right} {
        draw_track $t -0.16 [expr {$H + 0.16}]
    }

    pin BL metal2 0.76 [expr {$H / 2}]
    pin BLB metal2 4.64 [expr {$H / 2}]
    pin WL metal1 2.70 0.85
    pin VDD metal2 2.05 [expr {$H / 2}]
    pin VDD metal2 3.35 [expr {$H / 2}]
    pin VSS metal2 0.15 [expr {$H / 2}]
    pin VSS metal2 5.25 [expr {$H / 2}]
    set_abutment $w $H
}

# TAP ROW
# Below the array's bottom cell (and, flipped, above its top cell), whose VSS
# and VDD contacts sit on the shared edge y = tap_h. A p-tap under each
# n-diffusion strip ties the substrate to VSS, an n-tap across the n-well ties
# it to VDD; metal1 joins both VDD tracks, and a rail on the outer edge both VSS.
proc bitcell::draw_tap {} {
    variable w
    variable tap_h
    set T $tap_h
    new_cell bitcell_tap
    # distances below the shared edge
    foreach name {tap0 tap1 cut0 cut1 vdd0 vdd1 well0} d {0.665 0.415 0.625 0.455 0.685 0.395 0.845} {
        set $name [expr {$T - $d}]
    }
    # The taps keep 0.44 or more from the diffusion of the other implant
    # diagonally above them, so that NSDM and PSDM meet on straight edges, and
    # the p-taps' PSDM keeps 0.39 from the next column's across the edge.
    mirror psubstratepdiff 0.32 $tap0 1.00 $tap1
    rect nsubstratendiff 1.90 $tap0 3.50 $tap1
    rect nwell 1.51 $well0 3.89 $T
    mirror psubstratepcontact 0.58 $cut0 0.75 $cut1
    mirror nsubstratencontact 2.02 $cut0 2.19 $cut1
    rect nsubstratencontact 2.615 $cut0 2.785 $cut1
    mirror locali 0.095 $cut0 0.83 $cut1
    rect locali 1.94 $cut0 3.46 $cut1
    mirror viali 0.095 $cut0 0.265 $cut1
    mirror viali 2.02 $cut0 2.19 $cut1
    mirror metal1 0 0 0.30 $T
    mirror metal1 1.755 $vdd0 2.20 $T
    rect metal1 1.755 $vdd0 3.645 $vdd1
    rect metal1 0 0 $w 0.14
    foreach t {vss_left bl vdd_left vdd_right blb vss_right} {
        draw_track $t 0 $T
    }
    set_abutment $w $T
}

# ARRAY
# Sixteen cells xc0 (bottom, WL0) to xc15 (top), the odd ones flipped upside
# down, between two tap rows. The tracks run in the array's own cell from its
# bottom edge to its top edge, and the ports are labelled there.
proc bitcell::draw_array {} {
    variable w
    variable h
    variable tap_h
    set H $h
    set T $tap_h
    if {![cellname list exists bitcell]} { draw_cell }
    draw_tap
    new_cell bitcell_array
    box values 0 0 0 0
    getcell bitcell_tap child 0 0 parent 0 0
    identify xtap0
    for {set k 0} {$k < 16} {incr k} {
        set y0 [expr {$T + $k * $H}]
        if {$k % 2 == 0} {
            getcell bitcell child 0 0 parent 0 ${y0}um
        } else {
            getcell bitcell child 0 0 parent 0 [expr {$y0 + $H}]um v
        }
        identify xc$k
    }
    set top [expr {2 * $T + 16 * $H}]
    getcell bitcell_tap child 0 0 parent 0 ${top}um v
    identify xtap1
    select clear
    foreach t {vss_left bl vdd_left vdd_right blb vss_right} {
        draw_track $t 0 $top
    }
    set ym [expr {$top / 2}]
    pin BL metal2 0.76 $ym
    pin BLB metal2 4.64 $ym
    pin VDD metal2 2.05 $ym
    pin VSS metal2 0.15 $ym
    for {set k 0} {$k < 16} {incr k} {
        # the wordline's metal1 lies 0.78 to 0.92 above a cell's bottom at the
        # centre line, or below its top when flipped
        set y0 [expr {$T + $k * $H}]
        set yw [expr {$k % 2 == 0 ? $y0 + 0.85 : $y0 + $H - 0.85}]
        rect metal1 2.60 [expr {$yw - 0.07}] 2.80 [expr {$yw + 0.07}]
        pin WL$k metal1 2.70 $yw
    }
    set_abutment $w $top
}
