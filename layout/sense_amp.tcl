proc draw_sense_amp {} {
    global column_width
    set height 12.22
    cellname create sense_amp
    load sense_amp

    # Left-hand shapes are painted with their mirror image about x = 2.70, so
    # BL's half of the latch is the reflection of BLB's. The amplifier's offset
    # must come from device mismatch alone, because the sense testbench holds
    # the bitline split at SAE against it.

    # TRACKS
    foreach name {vss_left vss_right vdd_left vdd_right d db} {
        draw_track $name 0 $height
    }
    # bitlines enter at the top and stop on the input gates
    draw_track bl 9.945 $height
    draw_track blb 9.945 $height
    draw_track q 0 1.245

    # BOTTOM SUBSTRATE TAP
    rect psd 0.40 0.14 5.00 0.44
    rect psc 0.52 0.205 4.88 0.375
    rect locali 0.44 0.205 4.96 0.375
    rect mcon 0.52 0.205 4.88 0.375
    # Edge vias sit 0.09 um in, so the neighbouring column's vias stay 0.17 um away.
    rect metal1 0 0.13 $column_width 0.45
    mirror via1 0.035 0.16 0.295 0.42

    # OUTPUT LATCH NMOS
    # set NAND on the left, clear NAND on the right, Q driver between them
    mirror ndiff 0.815 0.87 2.025 1.71
    mirror ndc 0.875 0.93 1.045 1.65
    mirror ndc 1.795 0.93 1.965 1.65
    mirror locali 0.875 0.375 1.045 1.73
    mirror locali 1.795 0.85 1.965 1.88
    rect ndiff 2.325 0.71 3.075 1.71
    rect ndc 2.385 0.77 2.555 1.65
    rect ndc 2.845 0.77 3.015 1.65
    rect locali 2.385 0.375 2.555 1.73

    # OUTPUT LATCH PMOS
    rect nwell 0.635 2.80 4.765 8.41
    mirror pdiff 0.815 3.35 2.025 4.61
    mirror pdc 0.875 3.41 1.045 4.55
    mirror pdc 1.335 3.41 1.505 4.55
    mirror pdc 1.795 3.41 1.965 4.55
    mirror locali 0.875 3.33 1.045 5.685
    mirror locali 1.795 3.33 1.965 5.685
    rect pdiff 2.325 3.35 3.075 5.35
    rect pdc 2.385 3.41 2.555 5.29
    rect pdc 2.845 3.41 3.015 5.29
    rect locali 2.385 3.33 2.555 5.685

    # QI and QN nodes
    mirror locali 1.335 1.71 1.505 4.63
    mirror locali 1.335 1.71 1.965 1.88
    rect locali 2.845 0.69 3.015 5.37

    # OUT_L and OUT_R gates
    # The set and clear inputs are mirror images, so OUT_L and OUT_R see the
    # same gate and wire load from the output latch.
    mirror poly 1.10 2.84 1.28 4.74
    mirror poly 1.115 0.74 1.265 2.84
    mirror poly 0.90 2.84 1.23 3.11
    mirror pc 0.98 2.89 1.15 3.06
    mirror locali 0.98 2.805 1.15 3.145
    mirror mcon 0.98 2.89 1.15 3.06

    # QN gates
    rect poly 1.56 2.47 1.74 4.74
    rect poly 1.575 0.74 1.725 2.47
    rect poly 1.60 2.47 1.93 2.74
    rect pc 1.68 2.52 1.85 2.69
    rect locali 1.68 2.435 1.85 2.775
    rect poly 2.61 2.47 2.79 5.48
    rect poly 2.625 0.58 2.775 2.47
    rect poly 2.41 2.47 2.74 2.74
    rect pc 2.49 2.52 2.66 2.69
    rect locali 2.49 2.435 2.66 2.775
    rect mcon 1.68 2.52 1.85 2.69
    rect mcon 2.49 2.52 2.66 2.69
    rect mcon 3.895 2.52 4.065 2.69
    rect metal1 1.62 2.49 4.125 2.72

    # QI gates
    rect poly 3.66 2.10 3.84 4.74
    rect poly 3.675 0.74 3.825 2.10
    rect poly 3.47 2.10 3.80 2.37
    rect pc 3.55 2.15 3.72 2.32
    rect locali 3.55 2.065 3.72 2.405
    rect mcon 3.55 2.15 3.72 2.32
    rect mcon 1.335 2.15 1.505 2.32
    rect metal1 1.275 2.12 3.78 2.35

    # Q output
    rect mcon 2.845 1.00 3.015 1.17
    rect metal1 2.555 0.925 3.075 1.245
    rect via1 2.57 0.955 2.83 1.215

    # N-WELL TAP
    rect nsd 0.815 5.62 4.585 5.92
    rect nsc 0.935 5.685 4.465 5.855
    rect locali 0.855 5.685 4.545 5.855
    mirror mcon 1.965 5.685 2.135 5.855
    mirror metal1 1.905 5.61 2.195 5.93
    mirror via1 1.92 5.64 2.18 5.90

    # LATCH PMOS AND RESET DEVICES
    # One mirrored strip a side, top to bottom: latch PMOS as two 0.42 um
    # fingers, the OUT reset and the DRAIN reset. The reset gates are single
    # poly lines across both strips, contacted on the centre line.
    mirror pdiff 1.72 6.19 2.14 8.23
    # strip contact rows
    foreach y {6.235 6.665 7.095 7.555 8.015} {
        mirror pdc 1.845 $y 2.015 [expr {$y + 0.17}]
    }
    rect poly 1.59 6.46 3.81 6.61
    rect poly 1.59 6.89 3.81 7.04
    rect poly 2.535 6.46 2.865 7.04
    rect pc 2.615 6.665 2.785 6.835
    rect locali 2.615 6.58 2.785 6.92
    rect mcon 2.615 6.665 2.785 6.835
    rect metal1 2.555 6.59 2.845 6.91
    rect via1 2.57 6.62 2.83 6.88
    mirror poly 1.59 7.32 2.595 7.50
    mirror poly 1.59 7.78 2.595 7.96
    mirror poly 2.325 7.32 2.595 7.96
    mirror pc 2.375 7.555 2.545 7.725

    # strip VDD rows
    foreach y {6.665 7.555} {
        mirror locali 1.845 [expr {$y - 0.08}] 2.015 [expr {$y + 0.25}]
        mirror mcon 1.845 $y 2.015 [expr {$y + 0.17}]
        mirror metal1 1.785 [expr {$y - 0.075}] 2.21 [expr {$y + 0.245}]
        mirror via1 1.92 [expr {$y - 0.045}] 2.18 [expr {$y + 0.215}]
    }

    # strip OUT rows
    foreach y {7.095 8.015} {
        mirror locali 0.92 $y 2.095 [expr {$y + 0.17}]
        mirror mcon 0.98 $y 1.15 [expr {$y + 0.17}]
    }

    # strip DRAIN row
    mirror locali 0.40 6.235 2.095 6.405
    mirror mcon 0.43 6.235 0.60 6.405

    # CROSS-COUPLED NMOS
    mirror ndiff 0.685 8.75 2.185 9.44
    mirror ndc 0.745 8.795 2.125 8.965
    mirror ndc 0.745 9.225 2.125 9.395
    mirror poly 0.555 9.02 2.595 9.17
    mirror poly 2.325 8.93 2.595 9.26
    mirror pc 2.375 9.01 2.545 9.18
    mirror locali 0.665 8.795 2.205 8.965
    mirror mcon 0.98 8.795 1.15 8.965

    # Each half's latch gates hang on one inner strip of local interconnect,
    # which keeps the two gate nets identical in shape.
    mirror locali 2.375 7.47 2.545 9.26

    # OUT_L and OUT_R wiring
    # Mirror-image verticals carry each output from its own half down to the
    # output latch. The crossing cannot be a reflection, so the two crossovers
    # are the same metal1 length, each over both inner strips, and they sit
    # one above the other in the middle of the gap.
    mirror metal1 0.92 2.86 1.21 9.025
    rect metal1 0.92 8.56 3.085 8.79
    rect mcon 2.855 8.59 3.025 8.76
    rect metal1 2.315 8.19 4.48 8.42
    rect mcon 2.375 8.22 2.545 8.39

    # DRAIN_L and DRAIN_R wiring
    # mirror images, from the input drains down to the drain resets
    mirror locali 0.40 9.225 2.205 9.395
    mirror locali 0.765 9.395 2.205 9.755
    mirror mcon 0.43 9.225 0.60 9.395
    mirror metal1 0.40 6.175 0.63 9.455

    # INPUT PAIR
    # BL on the left, BLB on the right, both contacted under their own tracks
    mirror ndiff 0.785 9.71 2.465 10.50
    mirror ndc 0.845 9.755 2.405 9.925
    mirror ndc 0.845 10.285 2.405 10.455
    mirror locali 0.765 9.755 2.485 9.925
    mirror poly 0.345 9.98 2.595 10.23
    mirror poly 0.345 9.97 0.675 10.24
    mirror pc 0.425 10.02 0.595 10.19
    mirror locali 0.425 9.935 0.595 10.275
    mirror mcon 0.425 10.02 0.595 10.19
    mirror metal1 0.365 9.945 0.92 10.265
    mirror via1 0.63 9.975 0.89 10.235

    # TAIL
    # Two 1.5 um fingers, one a side, with the gate contact on the centre line,
    # so the common source node is symmetric too.
    rect locali 0.765 10.285 4.635 10.455
    mirror ndiff 0.925 10.77 2.425 11.46
    mirror ndc 0.985 10.815 2.365 10.985
    mirror ndc 0.985 11.245 2.365 11.415
    mirror locali 0.905 10.455 2.445 10.985
    rect poly 0.795 11.04 4.605 11.19
    rect poly 2.535 10.98 2.865 11.25
    rect pc 2.615 11.03 2.785 11.20
    rect locali 2.615 10.945 2.785 11.285
    rect mcon 2.615 11.03 2.785 11.20

    # SAE
    # The line is metal1, edge to edge. It drops to the reset gates on metal2 in
    # the q track, which Q leaves empty above the output latch.
    rect metal1 0 10.955 $column_width 11.275
    rect via1 2.57 10.985 2.83 11.245
    rect metal2 2.55 6.59 2.85 11.275

    # TOP SUBSTRATE TAP
    mirror locali 0.905 11.245 2.445 11.795
    rect psd 0.40 11.73 5.00 12.03
    rect psc 0.52 11.795 4.88 11.965
    rect locali 0.44 11.795 4.96 11.965
    rect mcon 0.52 11.795 4.88 11.965
    rect metal1 0 11.72 $column_width 12.04
    mirror via1 0.035 11.75 0.295 12.01

    # PORTS
    foreach {name layer x0 y0 x1 y1} {
        BL metal2 0.62 11.92 0.90 12.22
        BLB metal2 4.50 11.92 4.78 12.22
        SAE metal1 0.30 10.955 0.60 11.275
        Q metal2 2.55 0 2.85 0.30
        VDD metal2 1.90 0 2.20 0.30
        VDD metal2 3.20 0 3.50 0.30
        VSS metal2 0 0 0.30 0.30
        VSS metal2 5.10 0 5.40 0.30
    } {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
    }
}
