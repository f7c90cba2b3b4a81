namespace eval precharge {}

# Poly contact with its pad, local interconnect and metal1.
proc precharge::gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square polycont $x $y 0.085
    square locali $x $y 0.165
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Diffusion contact column, its local interconnect 0.08 longer at both ends.
proc precharge::column {layer x y0 y1} {
    rect $layer [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
}

# Via1 down from a vertical metal2 track to a metal1 pad.
proc precharge::via {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc draw_precharge {} {
    global column_width track
    set width $column_width
    set height 3.94
    set centre [expr {$width / 2}]
    set pch_y 1.77                              ;# PCH_B line, metal1
    set equaliser_y 1.11
    set precharge_y 2.64

    cellname create precharge
    load precharge
    box values 0 0 0 0

    # TRACKS
    # VSS passes through unconnected, because this leaf has no VSS port.
    foreach name {vss_left bl vdd_left vdd_right blb vss_right} {
        draw_track $name 0 $height
    }

    # NWELL AND TAP
    # No substrate tap here: only VSS may tap the substrate, and this leaf has
    # no VSS port. The bitcells above and the write driver below tie it.
    rect nwell 0.70 0.70 [expr {$width - 0.70}] 3.24
    rect nsubdiff [expr {$centre - 0.235}] 2.22 [expr {$centre + 0.235}] 3.06
    precharge::column nsubdiffcont $centre 2.31 2.97

    # EQUALISER
    # Gate on the centre line, BL and BLB contacts at equal distances, so the
    # equaliser loads both bitlines alike.
    rect pdiff [expr {$centre - 0.36}] 0.90 [expr {$centre + 0.36}] 1.32
    rect poly [expr {$centre - 0.075}] 0.77 [expr {$centre + 0.075}] 1.64
    precharge::gate_contact $centre $pch_y

    # PRECHARGE PAIR
    # MPRE_BL and MPRE_BLB are mirror images about the centre line, each with
    # its source under its own VDD track. An unbalanced pair leaves a split on
    # the bitlines that the sense amplifier reads as signal.
    foreach side {-1 1} {
        set bitline [expr {$centre + $side * 1.08}]
        set gate [expr {$centre + $side * 0.865}]
        set supply [expr {$centre + $side * 0.65}]
        rect pdiff [expr {$centre + $side * 0.505}] 2.22 [expr {$centre + $side * 1.225}] 3.06
        rect poly [expr {$gate - 0.075}] 1.90 [expr {$gate + 0.075}] 3.19
        precharge::gate_contact $gate $pch_y
        precharge::column pdiffc $bitline 2.31 2.97
        precharge::column pdiffc $supply 2.31 2.97
        square mcon $supply $precharge_y 0.085
        precharge::via $supply $precharge_y
    }
    rect locali [expr {$centre - 0.735}] 2.55 [expr {$centre + 0.735}] 2.73

    # BITLINE STRAPS
    # Mirror images, one pair for each row, so that BL and BLB carry the same
    # metal1 and contacts.
    foreach side {-1 1} name {bl blb} {
        lassign $track($name) left right
        set x [expr {($left + $right) / 2}]
        set contact [expr {$centre + $side * 0.215}]
        precharge::via $x $equaliser_y
        precharge::column pdiffc $contact 1.025 1.195
        square mcon $contact $equaliser_y 0.085
        rect metal1 [expr {$x + $side * 0.13}] [expr {$equaliser_y - 0.145}] \
            [expr {$contact - $side * 0.115}] [expr {$equaliser_y + 0.145}]
        set contact [expr {$centre + $side * 1.08}]
        precharge::via $x $precharge_y
        square mcon $contact $precharge_y 0.085
        rect metal1 [expr {$x + $side * 0.13}] [expr {$precharge_y - 0.145}] \
            [expr {$contact - $side * 0.115}] [expr {$precharge_y + 0.145}]
    }

    # PCH_B LINE
    rect metal1 0 [expr {$pch_y - 0.15}] $width [expr {$pch_y + 0.15}]

    # LABELS
    box values 0um [expr {$pch_y - 0.15}]um 0.3um [expr {$pch_y + 0.15}]um
    label PCH_B c metal1
    foreach name {bl blb vdd_left vdd_right} port {BL BLB VDD VDD} {
        lassign $track($name) left right
        box values ${left}um [expr {$height - 0.3}]um ${right}um ${height}um
        label $port c metal2
    }
}
