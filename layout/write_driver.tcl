namespace eval write_driver {
    # MIM SIZES
    # Both top plates are NBL. The ballast keeps the capacitance of a 6 x 6 um
    # plate, (w + 0.15)(l + 0.15) within 1%, in a plate narrow enough for the
    # column. Retune here after extraction, and copy W and L into the schematic.
    variable kick_w 3.0
    variable kick_l 3.0
    variable ballast_w 3.9
    variable ballast_l 9.19
}

# Vertical diffusion contact column, its local interconnect 0.08 longer at both ends.
proc write_driver::column {layer x y0 y1} {
    rect $layer [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
}

# Horizontal diffusion contact row.
proc write_driver::row {layer x0 x1 y} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    rect $layer $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    rect locali [expr {$left - 0.08}] [expr {$y - 0.085}] [expr {$right + 0.08}] [expr {$y + 0.085}]
}

# Poly contact with its pad; li_below and li_above extend the local interconnect.
proc write_driver::gate_contact {x y {li_below 0.08} {li_above 0.08}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square polycont $x $y 0.085
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085 - $li_below}] \
        [expr {$x + 0.165}] [expr {$y + 0.085 + $li_above}]
}

# Contact from local interconnect to a metal1 pad.
proc write_driver::mcon {x y} {
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc write_driver::via1 {x y} {
    square via1 $x $y 0.13
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc write_driver::via2 {x y} {
    square via2 $x $y 0.14
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square metal3 $x $y 0.19
}

# Hand-drawn cap_mim_m3_1 centred on x: metal3 bottom plate, capm, and the
# contact array up to the metal4 top plate.
proc write_driver::mim {x y0 w l} {
    set x0 [expr {$x - $w / 2}]
    set x1 [expr {$x + $w / 2}]
    set y1 [expr {$y0 + $l}]
    rect metal3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]
}

proc draw_write_driver {} {
    global column_width track
    set width $column_width
    set height 17.10
    set centre [expr {$width / 2}]

    # ROW HEIGHTS
    set d_y 0.95                                ;# D jog to its data gate
    set db_y 1.50                               ;# DB jog to its data gate
    set tab_y 2.20                              ;# ballast plate to VSS
    set stack_y0 1.95
    set stack_y1 4.45
    set strap_y 3.60                            ;# BL and BLB to the stack
    set nbl_via_y 3.00                          ;# stack NBL to the spine
    set wr_gate_y 4.82                          ;# WR_GATE over the stack
    set hold_y 5.15                             ;# NBL_HOLD, metal1
    set footer_y0 5.55
    set kick_pad_y 7.60                         ;# KICK down to metal2
    set vss_y 9.00
    set wr_y 9.48                               ;# WR, metal1
    set nbl_kick_y 9.99                         ;# NBL_KICK, metal1
    set n_top 9.20
    set p_bottom 10.35
    set vdd_y 10.56
    set keeper_y0 13.80
    set keeper_y1 14.64
    set keeper_strap_y 14.22
    set tap_y 15.72

    set island_y0 0.72
    set ballast_y0 2.46
    set kick_y0 [expr {$ballast_y0 + $write_driver::ballast_l + 1.50}] ;# plates 1.2 um apart

    cellname create write_driver
    load write_driver
    box values 0 0 0 0

    # TRACKS
    foreach name {vss_left bl vdd_left vdd_right blb vss_right} {
        draw_track $name 0 $height
    }
    # D and DB end at the same height, so BL and BLB run beside equal lengths.
    draw_track d 0 [expr {$db_y + 0.16}]
    draw_track db 0 [expr {$db_y + 0.16}]
    foreach name {bl blb d db} {
        lassign $track($name) left right
        set x($name) [expr {($left + $right) / 2}]
    }
    # Vias on the edge VSS tracks sit 0.01 um outward of the track centre, so
    # that they keep via spacing to the neighbour's vias on the merged track.
    set x(vss_left) 0.16
    set x(vss_right) [expr {$width - 0.16}]

    # WRITE STACKS
    # One strip BL | MWR_BL | MDATA_BL | NBL | MDATA_BLB | MWR_BLB | BLB,
    # mirrored about the centre line, so both bitlines see the same stack.
    rect ndiff [expr {$centre - 0.935}] $stack_y0 [expr {$centre + 0.935}] $stack_y1
    write_driver::column ndiffc $centre [expr {$stack_y0 + 0.06}] [expr {$stack_y1 - 0.06}]
    write_driver::mcon $centre $nbl_via_y
    write_driver::via1 $centre $nbl_via_y
    foreach side {-1 1} name {bl blb} {
        set contact [expr {$centre + $side * 0.79}]
        set wr_gate [expr {$centre + $side * 0.575}]
        write_driver::column ndiffc $contact [expr {$stack_y0 + 0.06}] [expr {$stack_y1 - 0.06}]
        write_driver::mcon $contact $strap_y
        write_driver::via1 $x($name) $strap_y
        rect metal1 [expr {$x($name) + $side * 0.13}] [expr {$strap_y - 0.145}] \
            [expr {$contact - $side * 0.115}] [expr {$strap_y + 0.145}]
        rect poly [expr {$wr_gate - 0.075}] [expr {$stack_y0 - 0.13}] \
            [expr {$wr_gate + 0.075}] $wr_gate_y
        write_driver::gate_contact [expr {$wr_gate + $side * 0.06}] $wr_gate_y
    }
    rect locali 1.09 [expr {$wr_gate_y - 0.085}] [expr {$centre + 0.8}] [expr {$wr_gate_y + 0.085}]

    # DATA GATES
    # D and DB cross under the stack to the opposite data gate. The DB jog
    # sits 0.55 um higher, so its poly is that much shorter than D's.
    foreach data {d db} side {1 -1} y [list $d_y $db_y] {
        set gate [expr {$centre + $side * 0.215}]
        rect poly [expr {$gate - 0.075}] $y [expr {$gate + 0.075}] [expr {$stack_y1 + 0.13}]
        write_driver::gate_contact $gate $y
        write_driver::mcon $gate $y
        write_driver::via1 $x($data) $y
        rect metal1 $x($data) [expr {$y - 0.145}] [expr {$gate + $side * 0.115}] [expr {$y + 0.145}]
    }

    # NBL ISLAND AND SPINE
    # The top plates come down through a metal3 island, which must stay 1.34 um
    # from any capm it does not belong to, then a metal2 spine on the empty q
    # track up to the stack and the footer.
    rect metal3 [expr {$centre - 0.62}] $island_y0 [expr {$centre + 0.62}] [expr {$island_y0 + 0.38}]
    write_driver::via2 $centre [expr {$island_y0 + 0.19}]
    foreach side {-1 1} {
        square via3 [expr {$centre + $side * 0.40}] [expr {$island_y0 + 0.19}] 0.16
    }
    rect metal4 [expr {$centre - 0.62}] $island_y0 [expr {$centre + 0.62}] [expr {$ballast_y0 + 0.3}]
    rect metal2 [expr {$centre - 0.15}] [expr {$island_y0 + 0.01}] [expr {$centre + 0.15}] [expr {$footer_y0 + 0.735}]

    # SUBSTRATE TAPS AND BALLAST PLATE TO VSS
    foreach side {-1 1} name {vss_left vss_right} {
        set tab [expr {$centre + $side * 1.30}]
        rect psubdiff [expr {$centre + $side * 1.60}] [expr {$tab_y - 0.15}] \
            [expr {$centre + $side * 2.30}] [expr {$tab_y + 0.15}]
        write_driver::row psubdiffcont [expr {$centre + $side * 1.72}] [expr {$centre + $side * 2.18}] $tab_y
        write_driver::mcon [expr {$centre + $side * 1.95}] $tab_y
        write_driver::via1 $x($name) $tab_y
        write_driver::via1 $tab $tab_y
        write_driver::via2 $tab $tab_y
        rect metal1 [expr {$centre + $side * 2.70}] [expr {$tab_y - 0.16}] \
            [expr {$tab - $side * 0.13}] [expr {$tab_y + 0.16}]
        rect metal3 [expr {$tab - 0.19}] [expr {$tab_y - 0.19}] [expr {$tab + 0.19}] [expr {$ballast_y0 - 0.10}]
    }

    # NBL_HOLD LINE AND FOOTER
    # Two horizontal fingers of 2.5 um, VSS | NBL | VSS, NBL on the centre
    # line under the spine.
    rect metal1 0 [expr {$hold_y - 0.15}] $width [expr {$hold_y + 0.15}]
    set f $footer_y0
    rect ndiff 1.45 $f 3.95 [expr {$f + 1.15}]
    write_driver::row ndiffc 1.51 3.89 [expr {$f + 0.145}]
    write_driver::row ndiffc 1.51 3.89 [expr {$f + 0.575}]
    write_driver::row ndiffc 1.51 3.89 [expr {$f + 1.005}]
    rect poly 1.32 [expr {$f + 0.285}] 4.20 [expr {$f + 0.435}]
    rect poly 1.32 [expr {$f + 0.715}] 4.20 [expr {$f + 0.865}]
    rect poly 4.05 $hold_y 4.20 [expr {$f + 0.865}]
    write_driver::gate_contact 4.125 $hold_y
    write_driver::mcon 4.125 $hold_y
    write_driver::mcon $centre [expr {$f + 0.575}]
    write_driver::via1 $centre [expr {$f + 0.575}]
    foreach y [list [expr {$f + 0.145}] [expr {$f + 1.005}]] {
        foreach side {-1 1} name {vss_left vss_right} {
            rect metal1 [expr {$centre + $side * 2.70}] [expr {$y - 0.16}] \
                [expr {$centre + $side * 0.55}] [expr {$y + 0.16}]
            write_driver::via1 $x($name) $y
            foreach offset {0.75 1.15 2.20} {
                write_driver::mcon [expr {$centre + $side * $offset}] $y
            }
        }
    }
    foreach side {-1 1} {
        set tap [expr {$centre + $side * 2.20}]
        rect psubdiff [expr {$tap - 0.21}] $f [expr {$tap + 0.21}] [expr {$f + 1.15}]
        write_driver::column psubdiffcont $tap [expr {$f + 0.06}] [expr {$f + 1.09}]
    }

    # BUFFERS
    # Four inverters with vertical gates: NMOS below the WR and NBL_KICK lines,
    # PMOS above them. Each row: name, left edge, L of n and p, W of n and p,
    # x and line of its gate contact.
    foreach {name x0 ln lp wn wp contact_x contact_y} [list \
        wrg 0.825 0.15 0.18 0.42 3.00 1.45 $nbl_kick_y \
        wrb 1.845 0.15 0.15 1.00 0.42 2.45 $wr_y \
        kick 2.835 0.15 0.15 2.00 1.00 3.45 $wr_y \
        kickb 3.825 0.15 0.18 0.42 1.68 4.45 $nbl_kick_y] {
        set gate [expr {$x0 + 0.285}]
        set output($name) [expr {$x0 + 0.145}]
        set n_bottom [expr {$n_top - $wn}]
        set p_top [expr {$p_bottom + $wp}]
        rect ndiff $x0 $n_bottom [expr {$x0 + 0.57 + $ln}] $n_top
        rect pdiff $x0 $p_bottom [expr {$x0 + 0.57 + $lp}] $p_top
        write_driver::column ndiffc $output($name) [expr {$n_bottom + 0.06}] [expr {$n_top - 0.06}]
        write_driver::column pdiffc $output($name) [expr {$p_bottom + 0.06}] [expr {$p_top - 0.06}]
        set supply [expr {$x0 + 0.425 + $ln}]
        write_driver::column ndiffc $supply [expr {$n_bottom + 0.06}] [expr {$n_top - 0.06}]
        write_driver::mcon $supply $vss_y
        set supply [expr {$x0 + 0.425 + $lp}]
        write_driver::column pdiffc $supply [expr {$p_bottom + 0.06}] [expr {$p_top - 0.06}]
        write_driver::mcon $supply $vdd_y
        rect poly $gate [expr {$n_bottom - 0.13}] [expr {$gate + $ln}] $nbl_kick_y
        rect poly $gate $wr_y [expr {$gate + $lp}] [expr {$p_top + 0.13}]
        rect poly $gate [expr {$contact_y - 0.165}] $contact_x [expr {$contact_y + 0.165}]
        if {$contact_y == $wr_y} {
            write_driver::gate_contact $contact_x $contact_y 0 0.08
        } else {
            write_driver::gate_contact $contact_x $contact_y 0.08 0
        }
        rect locali [expr {$output($name) - 0.085}] [expr {$n_top - 0.06}] \
            [expr {$output($name) + 0.085}] [expr {$p_bottom + 0.06}]
    }
    write_driver::mcon 2.45 $wr_y
    write_driver::mcon 4.45 $nbl_kick_y
    rect locali 1.285 [expr {$nbl_kick_y - 0.085}] [expr {$output(wrb) + 0.085}] [expr {$nbl_kick_y + 0.085}]
    rect locali 3.285 [expr {$wr_y - 0.085}] [expr {$output(kickb) + 0.085}] [expr {$wr_y + 0.085}]
    # WR_GATE runs down to the stack 0.19 um clear of the BL track.
    rect locali 1.09 [expr {$wr_gate_y - 0.085}] 1.26 8.59
    rect locali [expr {$output(wrg) - 0.085}] 8.42 1.26 8.59
    rect locali [expr {$output(wrg) - 0.085}] 8.42 [expr {$output(wrg) + 0.085}] [expr {$n_top - 0.42}]
    write_driver::mcon $output(kick) $kick_pad_y
    rect metal1 [expr {$centre - 0.13}] [expr {$kick_pad_y - 0.145}] \
        [expr {$output(kick) + 0.115}] [expr {$kick_pad_y + 0.145}]
    write_driver::via1 $centre $kick_pad_y

    # SUPPLY STRAPS AND LINES
    rect metal1 0 [expr {$vss_y - 0.16}] $width [expr {$vss_y + 0.16}]
    foreach name {vss_left vss_right} {
        write_driver::via1 $x($name) $vss_y
    }
    foreach side {-1 1} {
        set tap [expr {$centre + $side * 2.325}]
        rect psubdiff [expr {$tap - 0.175}] [expr {$vss_y - 0.25}] [expr {$tap + 0.175}] [expr {$vss_y + 0.25}]
        square psubdiffcont $tap $vss_y 0.085
        rect locali [expr {$tap - 0.085}] [expr {$vss_y - 0.165}] [expr {$tap + 0.085}] [expr {$vss_y + 0.165}]
        write_driver::mcon $tap $vss_y
    }
    rect metal1 0.84 [expr {$vdd_y - 0.16}] 2.55 [expr {$vdd_y + 0.16}]
    rect metal1 2.85 [expr {$vdd_y - 0.16}] 4.56 [expr {$vdd_y + 0.16}]
    foreach name {vdd_left vdd_right} {
        lassign $track($name) left right
        write_driver::via1 [expr {($left + $right) / 2}] $vdd_y
    }
    rect metal1 0 [expr {$wr_y - 0.15}] $width [expr {$wr_y + 0.15}]
    rect metal1 0 [expr {$nbl_kick_y - 0.15}] $width [expr {$nbl_kick_y + 0.15}]

    # KEEPERS
    # MKEEP_BL and MKEEP_BLB are mirror images about the centre line. Each gate
    # is tied to the opposite drain by a short poly and li loop, one under the
    # pair and one over it, so that neither bitline carries a long jog across
    # the column.
    rect pdiff [expr {$centre - 0.605}] $keeper_y0 [expr {$centre + 0.605}] $keeper_y1
    write_driver::column pdiffc $centre [expr {$keeper_y0 + 0.06}] [expr {$keeper_y1 - 0.06}]
    rect locali [expr {$centre - 0.085}] $keeper_y1 [expr {$centre + 0.085}] $tap_y
    foreach side {-1 1} name {bl blb} {
        set contact [expr {$centre + $side * 0.46}]
        write_driver::column pdiffc $contact [expr {$keeper_y0 + 0.06}] [expr {$keeper_y1 - 0.06}]
        write_driver::mcon $contact $keeper_strap_y
        write_driver::via1 $x($name) $keeper_strap_y
        rect metal1 [expr {$x($name) + $side * 0.13}] [expr {$keeper_strap_y - 0.145}] \
            [expr {$contact - $side * 0.115}] [expr {$keeper_strap_y + 0.145}]
    }
    foreach side {-1 1} loop_y [list [expr {$keeper_y1 + 0.52}] [expr {$keeper_y0 - 0.52}]] {
        set gate [expr {$centre + $side * 0.23}]
        set drain [expr {$centre - $side * 0.46}]
        rect poly [expr {$gate - 0.09}] [expr {$keeper_y0 - 0.13}] [expr {$gate + 0.09}] [expr {$keeper_y1 + 0.13}]
        rect poly [expr {$gate - $side * 0.09}] [expr {$loop_y - 0.075}] \
            [expr {$drain - $side * 0.135}] [expr {$loop_y + 0.075}]
        rect poly [expr {$gate - 0.09}] [expr {$loop_y - $side * 0.075}] [expr {$gate + 0.09}] $keeper_y0
        write_driver::gate_contact $drain $loop_y
        rect locali [expr {$drain - 0.085}] $loop_y [expr {$drain + 0.085}] \
            [expr {($keeper_y0 + $keeper_y1) / 2}]
    }

    # WELL TAP
    rect nsubdiff 1.80 [expr {$tap_y - 0.17}] 3.60 [expr {$tap_y + 0.17}]
    write_driver::row nsubdiffcont 1.92 3.48 $tap_y
    foreach name {vdd_left vdd_right} {
        lassign $track($name) left right
        set middle [expr {($left + $right) / 2}]
        write_driver::mcon $middle $tap_y
        write_driver::via1 $middle $tap_y
    }
    rect nwell 0.645 9.80 4.755 [expr {$tap_y + 0.35}]

    # MIM CAPACITORS
    # Both plates are centred on the column, so BL and BLB run under the
    # ballast plate alike and under the kick plate not at all. The NBL depth
    # and the read then do not depend on which bitline is low.
    write_driver::mim $centre $ballast_y0 $write_driver::ballast_w $write_driver::ballast_l
    write_driver::mim $centre $kick_y0 $write_driver::kick_w $write_driver::kick_l
    set ballast_y1 [expr {$ballast_y0 + $write_driver::ballast_l}]
    set kick_y1 [expr {$kick_y0 + $write_driver::kick_l}]
    rect metal4 [expr {$centre - 0.62}] [expr {$ballast_y1 - 0.3}] [expr {$centre + 0.62}] [expr {$kick_y0 + 0.3}]
    write_driver::via2 $centre [expr {$kick_y1 + 0.24}]
    rect metal2 [expr {$centre - 0.15}] [expr {$kick_pad_y - 0.16}] [expr {$centre + 0.15}] [expr {$kick_y1 + 0.24}]

    # LABELS
    foreach line {WR NBL_HOLD NBL_KICK} y [list $wr_y $hold_y $nbl_kick_y] {
        box values 0um [expr {$y - 0.15}]um 0.3um [expr {$y + 0.15}]um
        label $line c metal1
    }
    foreach name {bl blb vdd_left vdd_right vss_left vss_right} port {BL BLB VDD VDD VSS VSS} {
        lassign $track($name) left right
        box values ${left}um [expr {$height - 0.3}]um ${right}um ${height}um
        label $port c metal2
    }
    foreach name {d db} port {D DB} {
        lassign $track($name) left right
        box values ${left}um 0um ${right}um 0.3um
        label $port c metal2
    }
    box values [expr {$centre - 0.3}]um [expr {$island_y0 + 0.5}]um [expr {$centre + 0.3}]um [expr {$island_y0 + 0.8}]um
    label NBL c metal4
}
