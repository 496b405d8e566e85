namespace eval fdda_layout {
    # SIZES
    # W is a device's total width, as in the schematic, and nf the number of
    # fingers it is drawn in.
    variable tail {w 4 l 8 nf 1}
    variable pair {w 10 l 1 nf 2}
    variable mirror {w 13 l 4 nf 2}
    variable mirror_resistor 60.0
    variable finger {w 8 l 1 nf 1}
    # MLP fingers
    variable cross_finger $finger
    variable finger_resistor 24.0
    variable switched_resistor 44.0
    variable switch {w 1 l 0.15 nf 1}
    variable upper {w 2 l 2 nf 1}
    variable pcascode {w 4 l 1 nf 1}
    variable ncascode {w 2 l 0.5 nf 1}

    # Load fingers of side 1 from the centre line outward, mirrored onto side 2
    variable fingers {LN A D A LP A D B LN B LP B LN C D C}

    # Every x below is measured from the unit's vertical centre line. The
    # side-1 half lies at negative x and is mirrored onto positive x.
    variable pitch 2.85

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        variable centre
        box values [um [expr {$centre + min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {$centre + max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    proc mirrored {layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    }

    proc mcon {x y} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # WIRING WITH A SPACING CHECK
    # Every piece of met2 is recorded with its net, and check_metal2 stops the
    # script where two nets come closer than the rule allows.
    proc metal2 {net x1 y1 x2 y2} {
        variable metal2_shapes
        rect metal2 $x1 $y1 $x2 $y2
        lappend metal2_shapes [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }

    proc via1 {net x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        metal2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {net x y} {
        metal2 $net [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc riser {net x y1 y2} {
        metal2 $net [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] \
            [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
    }

    # A met1 point joined to another met1 point straight above or below
    proc jumper {net x y1 y2} {
        via1 $net $x $y1
        via1 $net $x $y2
        riser $net $x $y1 $y2
    }

    # Horizontal met3 lanes, one net a lane; nets on one side only may share a
    # lane's height with their mirror image.
    proc lane {net y} {
        variable lanes
        dict set lanes $net [list $y {}]
    }

    # Drops a via onto a net's lane at x
    proc join_lane {net x} {
        variable lanes
        lassign [dict get $lanes $net] lane_y xs
        via2 $net $x $lane_y
        dict set lanes $net [list $lane_y [lappend xs $x]]
    }

    # Joins a met1 point to its net's lane
    proc reach {net x y} {
        variable lanes
        set lane_y [lindex [dict get $lanes $net] 0]
        via1 $net $x $y
        if {abs($y - $lane_y) > 0.001} {
            riser $net $x $y $lane_y
        }
        join_lane $net $x
    }

    proc draw_lanes {} {
        variable lanes
        set spans {}
        dict for {net entry} $lanes {
            lassign $entry y xs
            if {[llength $xs] < 2} {
                error "lane $net has [llength $xs] connection"
            }
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            foreach other $spans {
                lassign $other other_net other_y other_left other_right
                if {abs($other_y - $y) < 0.69 && $left < $other_right + 0.3 && $other_left < $right + 0.3} {
                    error "lane $net meets lane $other_net"
                }
            }
            lappend spans [list $net $y $left $right]
            rect metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        }
    }

    proc check_metal2 {} {
        variable metal2_shapes
        set count [llength $metal2_shapes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $metal2_shapes $i] net x1 y1 x2 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $metal2_shapes $j] other u1 v1 u2 v2
                if {$net eq $other} continue
                if {$x1 < $u2 + 0.14 && $u1 < $x2 + 0.14 && $y1 < $v2 + 0.14 && $v1 < $y2 + 0.14} {
                    error "met2 of $net at ($x1 $y1 $x2 $y2) meets $other at ($u1 $v1 $u2 $v2)"
                }
            }
        }
    }

    proc pin {name x top} {
        variable pins
        metal2 $name [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $top
        lappend pins [list $name $x]
    }

    # The kit's generator draws the device around its own origin, which is
    # then placed at (x, y).
    proc device {name type parameters x y} {
        variable centre
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type fdda_generated {*}$parameters
        select cell fdda_generated
        set definition [instance list celldef]
        delete
        getcell $definition child 0 0 parent [um [expr {$centre + $x}]] [um $y]
        identify $name
        select clear
    }

    # Generator parameters for W split into nf fingers
    proc fet {size args} {
        set w [expr {[dict get $size w] / double([dict get $size nf])}]
        return [list w [format %.3f $w] l [dict get $size l] nf [dict get $size nf] {*}$args]
    }

    # Diffusion width of a row of fingers with contacts between them
    proc span {size} {
        set nf [dict get $size nf]
        return [expr {$nf * [dict get $size l] + ($nf + 1) * 0.29}]
    }

    # Snake length for an extracted length: Magic counts nx legs less the two
    # heads, plus 0.13 um at each turn.
    proc leg {length legs} {
        return [expr {round(($length + 4.16 - 0.13 * ($legs - 1)) / $legs * 100.0) / 100.0}]
    }

    proc draw {} {
        variable pins {}
        variable metal2_shapes {}
        variable lanes {}
        variable centre
        variable size
        variable probes
        variable pitch
        variable fingers
        foreach name {tail pair mirror mirror_resistor finger cross_finger finger_resistor
                switched_resistor switch upper pcascode ncascode} {
            variable $name
        }

        # START FROM AN EMPTY CELL
        # An fdda.mag left in the folder is never read in.
        if {[cellname list exists fdda] == 0} {
            cellname create fdda
        }
        load fdda
        box values -1000um -1000um 1000um 1000um
        select area
        delete
        erase *
        erase labels

        # HORIZONTAL PLAN
        # The tail row, next to the pins: pair A tails at the centre, pair B
        # tails, the output cascode and its current source.
        set tail_span [span $tail]
        set x_tail_a [expr {0.3 + $tail_span / 2.0}]
        set x_tail_b [expr {$x_tail_a + $tail_span + 0.6}]
        set x_pcascode [expr {$x_tail_b + $tail_span / 2.0 + 0.6 + [span $pcascode] / 2.0}]
        set x_upper [expr {$x_pcascode + ([span $pcascode] + [span $upper]) / 2.0 + 0.6}]
        set tail_column [expr {[dict get $tail l] / 2.0 + 0.145}]
        set pcascode_column [expr {[dict get $pcascode l] / 2.0 + 0.145}]
        set upper_column [expr {[dict get $upper l] / 2.0 + 0.145}]

        # The pairs in their own wells and the load mirror beside them. The
        # mirror's drain and its source strap rise where the load row has a
        # source column, the only places clear of the load's gate risers.
        set x_pair_a 2.85
        set x_pair_b 8.5
        set mirror_span [span $mirror]
        set drain_offset [expr {$mirror_span / 2.0 - 0.145 - [dict get $mirror l] - 0.29}]
        set least [expr {$x_pair_b + 2.125 + 1.4 + 0.18 + $mirror_span / 2.0 + $drain_offset}]
        set x_mirror_drain [expr {$pitch * ceil(($least + 0.28) / $pitch - 1e-6) - 0.28}]
        set x_mirror [expr {$x_mirror_drain - $drain_offset}]
        set x_mirror_source [expr {$x_mirror_drain + $pitch}]
        set mirror_columns {}
        for {set i 0} {$i <= [dict get $mirror nf]} {incr i} {
            lappend mirror_columns [expr {$x_mirror + $mirror_span / 2.0 - 0.145 \
                - $i * ([dict get $mirror l] + 0.29)}]
        }

        # Load columns, 2.85 um each, numbered from 1 at the centre line; a
        # dummy column outside them and the nfet cascode beyond it. A finger
        # sits at its column's outer edge, so that its source column lies under
        # its upper segment whatever its gate length; its gate and drain are offset
        # inward from there.
        set dummy_column [expr {[llength $fingers] / 2 + 1}]
        set contact_offset [expr {[dict get $finger l] / 2.0 + 0.145}]
        set gate_inset [expr {0.28 + $contact_offset}]
        set drain_inset [expr {$gate_inset + $contact_offset}]
        set x_dummy [expr {$pitch * $dummy_column - $gate_inset}]
        set x_ncascode [expr {$pitch * $dummy_column + 0.135 + 0.54}]
        set x_ncascode_gate [expr {$x_ncascode + 1.175}]
        set x_ring [expr {$x_ncascode + 0.54 + 0.35 + 0.29}]

        # Each finger's upper segment is a straight bar over its source column
        # and its lower segment a two-leg snake beside it. The row ends in a
        # dummy bar and the mirror's resistor, an even number of legs at the
        # kit's pitch.
        set height_finger [expr {$finger_resistor + 4.16}]
        set leg_switched [leg $switched_resistor 2]
        set height_bars [expr {max($height_finger, $leg_switched)}]
        set x_dummy_bar [expr {$pitch * $dummy_column - 2.12}]
        set mirror_legs 2
        while {[leg $mirror_resistor $mirror_legs] > $height_bars} {
            incr mirror_legs 2
        }
        set leg_mirror [leg $mirror_resistor $mirror_legs]
        set x_mirror_bar [expr {$x_dummy_bar + 1.11}]
        set x_mirror_end [expr {$x_mirror_bar + 0.83 * ($mirror_legs - 1)}]
        set x_vss [expr {$pitch * $dummy_column - 2.57}]
        set x_t4 [expr {$x_vss + 1.02}]

        # VDD rises midway between the SBM riser and the cascode's DN riser, and
        # the tail row's well and tap strip reach out to it.
        set x_supply [expr {($x_mirror_bar + $x_ncascode - 0.395) / 2.0}]
        set row_edge [expr {max($x_upper + [span $upper] / 2.0, $x_supply + 0.145) + 0.18}]

        set half [expr {max($x_mirror_end + 0.175 + 0.46, $x_ncascode_gate + 0.16, $x_ring + 0.29) + 0.05}]
        set centre $half

        # VERTICAL PLAN
        set y_vdd 1.2
        set y_row 4.0
        set y_sb 2.3
        set y_sa 3.0
        set y_vbg 3.7
        set y_vcmc 4.4
        set y_vcp 5.1
        set y_vtail 6.85
        set y_gate_row [expr {$y_row + 2.14}]
        set y_pair 11.1
        set y_pair_ring [expr {$y_pair - 3.155}]
        set y_pair_gate [expr {$y_pair - 2.64}]
        set y_pair_source [expr {$y_pair - 2.12}]
        set y_pair_drain [expr {$y_pair + 3.05}]
        set mirror_w [expr {[dict get $mirror w] / double([dict get $mirror nf])}]
        set mirror_bottom 7.75
        set y_mirror [expr {$mirror_bottom + $mirror_w / 2.0 - 0.18}]
        set mirror_top [expr {$mirror_bottom + $mirror_w}]
        set lower_top [expr {max($y_pair + 3.42, $mirror_top + 0.31)}]

        # Lanes between the pfet rows and the load, and over the load's lower
        # end. X1 and X2 run 1 um from each other and from the DN lanes below,
        # which cuts the coupling between the load nodes.
        set y_lanes [expr {ceil(($lower_top + 0.55) * 20.0) / 20.0}]
        set y_vcn $y_lanes
        set y_out [expr {$y_lanes + 0.7}]
        set y_sbm [expr {$y_lanes + 1.4}]
        set y_dn [expr {$y_lanes + 2.1}]
        set y_x1 [expr {$y_lanes + 3.5}]
        set y_x2 [expr {$y_lanes + 4.9}]
        set y_ring_low [expr {$lower_top + 0.65}]

        # Every load finger has its diffusion's lower edge at y_diff
        set y_diff [expr {$y_lanes + 1.205}]
        set y_finger_gate [expr {$y_diff - 0.275}]
        set finger_w [dict get $finger w]
        set widest [expr {max($finger_w, [dict get $cross_finger w])}]
        set y_ring_high [expr {$y_diff + $widest + 0.345}]
        set y_switch [expr {$y_ring_high + 0.29 + 0.3 + 0.655}]
        set y_t4 [expr {$y_switch + 1.05}]
        set y_bars [expr {$y_switch + 1.3}]
        set y_heads [expr {$y_bars + 1.0}]
        set y_top_rail [expr {$y_bars + $height_bars + 0.55}]
        set height [expr {$y_top_rail + 0.4}]
        set size [list [format %.3f [expr {2 * $half}]] [format %.3f $height]]

        foreach {net y} [list SA1 $y_sa SA2 $y_sa SB1 $y_sb SB2 $y_sb VBG $y_vbg VCMC $y_vcmc \
                VCP $y_vcp VTAIL $y_vtail VCN $y_vcn OUTP $y_out OUTN $y_out SBM1 $y_sbm SBM2 $y_sbm \
                DN1 $y_dn DN2 $y_dn X1 $y_x1 X2 $y_x2 T4 $y_t4] {
            lane $net $y
        }

        # TAIL ROW
        set gated_above {guard 0 topc 1 botc 0}
        set gated_below {guard 0 topc 0 botc 1}
        device MTA1 pfet_01v8 [fet $tail {*}$gated_above] -$x_tail_a $y_row
        device MTA2 pfet_01v8 [fet $tail {*}$gated_above] $x_tail_a $y_row
        device MTB2 pfet_01v8 [fet $tail {*}$gated_above] -$x_tail_b $y_row
        device MTB1 pfet_01v8 [fet $tail {*}$gated_above] $x_tail_b $y_row
        device MCP1 pfet_01v8_lvt [fet $pcascode {*}$gated_above] -$x_pcascode $y_row
        device MCP2 pfet_01v8_lvt [fet $pcascode {*}$gated_above] $x_pcascode $y_row

        # MU is narrower than the rest of the row and shares its top edge, so
        # that its gate pad lies on the gate row.
        set y_upper [expr {$y_row + ([dict get $tail w] - [dict get $upper w]) / 2.0}]
        device MU1 pfet_01v8_lvt [fet $upper {*}$gated_above] -$x_upper $y_upper
        device MU2 pfet_01v8_lvt [fet $upper {*}$gated_above] $x_upper $y_upper

        # Common n-well on VDD with its tap strip along the bottom
        rect nwell -$row_edge 0.7 $row_edge [expr {$y_row + 2.32}]
        rect nsubdiff [expr {0.3 - $row_edge}] [expr {$y_vdd - 0.2}] [expr {$row_edge - 0.3}] [expr {$y_vdd + 0.2}]
        rect nsubdiffcont [expr {0.45 - $row_edge}] [expr {$y_vdd - 0.085}] [expr {$row_edge - 0.45}] [expr {$y_vdd + 0.085}]
        rect locali [expr {0.3 - $row_edge}] [expr {$y_vdd - 0.165}] [expr {$row_edge - 0.3}] [expr {$y_vdd + 0.165}]
        rect mcon [expr {0.5 - $row_edge}] [expr {$y_vdd - 0.085}] [expr {$row_edge - 0.5}] [expr {$y_vdd + 0.085}]
        rect metal1 [expr {0.3 - $row_edge}] [expr {$y_vdd - 0.2}] [expr {$row_edge - 0.3}] [expr {$y_vdd + 0.2}]

        # Sources on VDD drop onto the strip
        set tail_bottom [expr {$y_row - [dict get $tail w] / 2.0 - 0.18}]
        set upper_bottom [expr {$y_upper - [dict get $upper w] / 2.0 - 0.18}]
        foreach x [list [expr {$x_tail_a + $tail_column}] [expr {$x_tail_b + $tail_column}] \
                [expr {$x_upper + $upper_column}]] bottom [list $tail_bottom $tail_bottom $upper_bottom] {
            mirrored metal1 [expr {$x - 0.115}] $y_vdd [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        }

        # MU drain to MCP source
        set x_dp [expr {$x_pcascode + $pcascode_column}]
        mirrored metal1 [expr {$x_dp - 0.115}] [expr {$y_row - 0.2}] \
            [expr {$x_upper - $upper_column + 0.115}] [expr {$y_row + 0.2}]

        # PAIRS AND LOAD MIRROR
        set pair_parameters [fet $pair guard 1 topc 0 botc 1]
        device MIA1 pfet_01v8_lvt $pair_parameters -$x_pair_a $y_pair
        device MIA2 pfet_01v8_lvt $pair_parameters $x_pair_a $y_pair
        device MIB2 pfet_01v8_lvt $pair_parameters -$x_pair_b $y_pair
        device MIB1 pfet_01v8_lvt $pair_parameters $x_pair_b $y_pair
        device MBM1 pfet_01v8 [fet $mirror {*}$gated_below] -$x_mirror $y_mirror
        device MBM2 pfet_01v8 [fet $mirror {*}$gated_below] $x_mirror $y_mirror
        mirrored nwell [expr {$x_mirror - $mirror_span / 2.0 - 0.18}] [expr {$y_row + 2.0}] \
            [expr {$x_mirror + $mirror_span / 2.0 + 0.18}] [expr {$mirror_bottom}]

        # Both gate pads of each pair device, and its drains strapped above
        foreach x [list $x_pair_a $x_pair_b] {
            mirrored metal1 [expr {$x - 1.125}] [expr {$y_pair - 2.755}] [expr {$x + 1.125}] [expr {$y_pair - 2.525}]
            foreach drain {-1.29 1.29} {
                set strip [expr {$x + $drain}]
                mirrored metal1 [expr {$strip - 0.115}] [expr {$y_pair + 2.6}] [expr {$strip + 0.115}] [expr {$y_pair + 3.15}]
            }
            mirrored metal1 [expr {$x - 1.405}] [expr {$y_pair + 2.85}] [expr {$x + 1.405}] [expr {$y_pair + 3.15}]
        }

        # Mirror gate pads joined, and its source columns strapped above
        set gate_bottom [expr {$mirror_bottom - 0.435}]
        mirrored metal1 [expr {$x_mirror - $mirror_span / 2.0 + 0.31}] $gate_bottom \
            [expr {$x_mirror + $mirror_span / 2.0 - 0.31}] [expr {$gate_bottom + 0.23}]
        set source_columns {}
        set drain_columns {}
        foreach x $mirror_columns {
            if {[llength $source_columns] == [llength $drain_columns]} {
                lappend source_columns $x
            } else {
                lappend drain_columns $x
            }
        }
        set strap_y [expr {$mirror_top + 0.4}]
        foreach x $source_columns {
            mirrored metal1 [expr {$x - 0.115}] [expr {$mirror_top - 0.1}] [expr {$x + 0.115}] [expr {$strap_y + 0.15}]
        }
        set strapped [concat $source_columns $x_mirror_source]
        mirrored metal1 [expr {[tcl::mathfunc::min {*}$strapped] - 0.115}] [expr {$strap_y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$strapped] + 0.115}] [expr {$strap_y + 0.15}]

        # N-tap beside the mirror, tied to the VDD riser
        set x_well_tap [expr {$x_mirror + $mirror_span / 2.0 + 0.655}]
        set y_well_tap [expr {($mirror_bottom + $mirror_top) / 2.0}]
        mirrored nwell [expr {$x_mirror + $mirror_span / 2.0}] [expr {$y_row + 2.0}] \
            [expr {$x_well_tap + 0.385}] [expr {$mirror_top + 0.31}]
        mirrored nsubdiff [expr {$x_well_tap - 0.205}] $mirror_bottom [expr {$x_well_tap + 0.205}] $mirror_top
        mirrored nsubdiffcont [expr {$x_well_tap - 0.085}] [expr {$mirror_bottom + 0.12}] \
            [expr {$x_well_tap + 0.085}] [expr {$mirror_top - 0.12}]
        mirrored locali [expr {$x_well_tap - 0.165}] [expr {$mirror_bottom + 0.04}] \
            [expr {$x_well_tap + 0.165}] [expr {$mirror_top - 0.04}]
        mirrored mcon [expr {$x_well_tap - 0.085}] [expr {$mirror_bottom + 0.2}] \
            [expr {$x_well_tap + 0.085}] [expr {$mirror_top - 0.2}]
        mirrored metal1 [expr {$x_well_tap - 0.16}] [expr {$mirror_bottom + 0.1}] \
            [expr {$x_well_tap + 0.16}] [expr {$mirror_top - 0.1}]
        mirrored metal1 $x_well_tap [expr {$y_well_tap - 0.15}] $x_supply [expr {$y_well_tap + 0.15}]

        # LOAD ROW
        set finger_parameters [fet $finger {*}$gated_below]
        set switch_parameters [fet $switch guard 0 topc 1 botc 0]
        set column 0
        foreach {kind letter} $fingers {
            incr column
            foreach side {1 2} sign {-1 1} {
                set own X$side
                set other X[expr {3 - $side}]
                set tag $kind$side$letter
                set name [expr {$kind eq "D" ? "MD$side$letter" : "M$tag"}]
                set edge [expr {$pitch * $column}]
                set x_gate [expr {$sign * ($edge - $gate_inset)}]
                set x_source [expr {$sign * ($edge - 0.28)}]
                set x_drain [expr {$sign * ($edge - $drain_inset)}]
                set x_tap [expr {$sign * ($edge - 1.29)}]
                set x_ground [expr {$sign * ($edge - 2.12)}]
                set x_switch [expr {$sign * ($edge - 1.2)}]
                set unit [expr {$kind eq "LP" ? $cross_finger : $finger}]
                set w [dict get $unit w]
                device $name nfet_01v8_lvt [fet $unit {*}$gated_below] $x_gate [expr {$y_diff + $w / 2.0 - 0.155}]
                device R$tag res_high_po_0p35 [list l $finger_resistor nx 1 guard 0] \
                    $x_source [expr {$y_bars + $height_finger / 2.0}]
                device RS$tag res_high_po_0p35 [list l $leg_switched nx 2 snake 1 guard 0] \
                    [expr {($x_tap + $x_ground) / 2.0}] [expr {$y_bars + $leg_switched / 2.0}]
                device MS$tag nfet_01v8 $switch_parameters $x_switch $y_switch

                # Gate and drain
                switch $kind {
                    LN {
                        rect metal1 [expr {$x_drain - $sign * 0.115}] [expr {$y_diff - 0.39}] \
                            [expr {$x_drain + $sign * 0.47}] [expr {$y_diff + 0.145}]
                        reach $own $x_drain [set y_x$side]
                    }
                    LP {
                        reach $own $x_drain [set y_x$side]
                        reach $other $x_gate $y_finger_gate
                    }
                    D {
                        reach DN$side $x_drain $y_dn
                        reach $own $x_gate $y_finger_gate
                    }
                }

                # Source to the top of its upper segment
                jumper S$tag $x_source [expr {$y_diff + $w - 0.255}] [expr {$y_bars + $height_finger - 1.0}]

                # Tap node: the foot of the upper segment, one head of the lower
                # segment and the switch drain
                foreach x [list $x_tap $x_ground] {
                    rect mcon [expr {$x - 0.095}] [expr {$y_bars + 0.09}] [expr {$x + 0.095}] [expr {$y_bars + 2.075}]
                    rect metal1 [expr {$x - 0.125}] [expr {$y_bars + 0.03}] [expr {$x + 0.125}] [expr {$y_bars + 2.135}]
                }
                rect metal1 $x_source [expr {$y_bars + 0.03}] [expr {$x_switch - $sign * 0.6}] [expr {$y_bars + 0.33}]
                rect metal1 [expr {$x_switch - $sign * 0.22}] [expr {$y_switch - 0.655}] \
                    [expr {$x_switch - $sign * 0.6}] [expr {$y_switch + 0.345}]
                rect metal1 [expr {$x_switch - $sign * 0.37}] [expr {$y_switch - 0.655}] \
                    [expr {$x_switch - $sign * 0.6}] [expr {$y_bars + 0.33}]

                # Switch source and the lower segment's other head to the VSS
                # strip, switch gate to T4
                set x_switch_source [expr {$x_switch + $sign * 0.22}]
                rect metal1 [expr {$x_switch_source - 0.115}] [expr {$y_ring_high + 0.2}] \
                    [expr {$x_switch_source + 0.115}] [expr {$y_switch - 0.5}]
                rect metal1 [expr {$x_ground - 0.125}] [expr {$y_ring_high + 0.2}] \
                    [expr {$x_ground + 0.125}] [expr {$y_bars + 0.33}]
                reach T4 $x_switch [expr {$y_switch + 0.7}]
            }
        }

        # DUMMIES
        # A dummy finger closes each end of the load row and a dummy segment each
        # end of the resistor row, every terminal on VSS.
        foreach side {1 2} sign {-1 1} {
            set x [expr {$sign * $x_dummy}]
            device MDUM$side nfet_01v8_lvt $finger_parameters $x [expr {$y_diff + $finger_w / 2.0 - 0.155}]
            foreach column_x [list [expr {$x - $contact_offset}] [expr {$x + $contact_offset}]] {
                rect metal1 [expr {$column_x - 0.115}] [expr {$y_diff + 0.045}] \
                    [expr {$column_x + 0.115}] [expr {$y_ring_high + 0.2}]
            }
            set strap [expr {$contact_offset + 0.115}]
            rect metal1 [expr {$x - $strap}] [expr {$y_diff - 0.39}] [expr {$x + $strap}] [expr {$y_diff + 0.145}]
            set x_bar [expr {$sign * $x_dummy_bar}]
            device RDUM$side res_high_po_0p35 [list l $finger_resistor nx 1 guard 0] \
                $x_bar [expr {$y_bars + $height_finger / 2.0}]
            rect metal1 [expr {$x_bar - 0.125}] [expr {$y_bars + $height_finger - 2.2}] \
                [expr {$x_bar + 0.125}] [expr {$y_top_rail + 0.1}]
            set x_tie [expr {$sign * $x_vss}]
            rect metal1 $x_tie [expr {$y_bars + 0.03}] [expr {$x_bar + $sign * 0.125}] [expr {$y_bars + 0.33}]
        }

        # LOAD MIRROR RESISTORS
        foreach side {1 2} sign {-1 1} {
            device RBM$side res_high_po_0p35 [list l $leg_mirror nx $mirror_legs snake 1 guard 0] \
                [expr {$sign * ($x_mirror_bar + $x_mirror_end) / 2.0}] [expr {$y_bars + $leg_mirror / 2.0}]
            foreach x [list $x_mirror_bar $x_mirror_end] {
                set x [expr {$sign * $x}]
                rect mcon [expr {$x - 0.095}] [expr {$y_bars + 0.09}] [expr {$x + 0.095}] [expr {$y_bars + 2.075}]
                rect metal1 [expr {$x - 0.125}] [expr {$y_bars + 0.03}] [expr {$x + 0.125}] [expr {$y_bars + 2.135}]
            }
            rect metal1 [expr {$sign * ($x_supply - 0.16)}] [expr {$y_bars + 0.03}] \
                [expr {$sign * ($x_mirror_end + 0.125)}] [expr {$y_bars + 0.33}]
        }

        # NFET CASCODES
        foreach side {1 2} sign {-1 1} out {OUTP OUTN} {
            set x [expr {$sign * $x_ncascode}]
            device MCN$side nfet_01v8_lvt [fet $ncascode {*}$gated_below] $x [expr {$y_diff + 0.845}]
            rect metal1 $x [expr {$y_diff - 0.39}] [expr {$sign * $x_ncascode_gate}] [expr {$y_diff - 0.16}]
            reach VCN [expr {$sign * $x_ncascode_gate}] $y_finger_gate
            reach DN$side [expr {$x - $sign * 0.395}] $y_dn
            reach $out [expr {$x + $sign * 0.395}] [expr {$y_diff + 0.245}]
        }

        # GUARD RINGS ON VSS
        # Around the load row, its top strip also the switches' source rail
        foreach y [list $y_ring_low $y_ring_high] {
            rect psubdiff -$x_ring $y [expr {$x_ring}] [expr {$y + 0.29}]
            rect psubdiffcont [expr {0.4 - $x_ring}] [expr {$y + 0.06}] [expr {$x_ring - 0.4}] [expr {$y + 0.23}]
            rect locali -$x_ring [expr {$y + 0.06}] $x_ring [expr {$y + 0.23}]
        }
        mirrored psubdiff [expr {-$x_ring}] $y_ring_low [expr {0.29 - $x_ring}] [expr {$y_ring_high + 0.29}]
        mirrored psubdiffcont [expr {0.06 - $x_ring}] [expr {$y_ring_low + 0.5}] \
            [expr {0.23 - $x_ring}] [expr {$y_ring_high - 0.2}]
        mirrored locali [expr {0.06 - $x_ring}] [expr {$y_ring_low + 0.06}] [expr {0.23 - $x_ring}] [expr {$y_ring_high + 0.23}]
        rect mcon [expr {0.3 - $x_ring}] [expr {$y_ring_high + 0.06}] [expr {$x_ring - 0.3}] [expr {$y_ring_high + 0.23}]
        rect metal1 -$x_ring [expr {$y_ring_high - 0.055}] $x_ring [expr {$y_ring_high + 0.345}]

        # Above the resistors
        set x_rail [expr {$half - 0.3}]
        rect psubdiff -$x_rail $y_top_rail $x_rail [expr {$y_top_rail + 0.29}]
        rect psubdiffcont [expr {0.15 - $x_rail}] [expr {$y_top_rail + 0.06}] [expr {$x_rail - 0.15}] [expr {$y_top_rail + 0.23}]
        rect locali -$x_rail [expr {$y_top_rail + 0.06}] $x_rail [expr {$y_top_rail + 0.23}]
        rect mcon [expr {0.2 - $x_rail}] [expr {$y_top_rail + 0.06}] [expr {$x_rail - 0.2}] [expr {$y_top_rail + 0.23}]
        rect metal1 -$x_rail [expr {$y_top_rail - 0.055}] $x_rail [expr {$y_top_rail + 0.345}]
        jumper VSS 0 [expr {$y_ring_high + 0.145}] [expr {$y_top_rail + 0.145}]

        # PFET CONNECTIONS
        foreach side {1 2} sign {-1 1} {
            set sa SA$side
            set sb SB[expr {3 - $side}]
            set own X$side
            set in_a [expr {$side == 1 ? "INAP" : "INAN"}]
            set in_b [expr {$side == 1 ? "INBN" : "INBP"}]

            # Tails
            set x_sa [expr {$sign * ($x_tail_a - $tail_column)}]
            set x_sb [expr {$sign * ($x_tail_b - $tail_column)}]
            reach $sa $x_sa [expr {$y_sa + 0.3}]
            reach $sa [expr {$sign * $x_pair_a}] $y_pair_source
            reach $sb $x_sb [expr {$y_sb + 0.3}]
            reach $sb [expr {$sign * $x_pair_b}] $y_pair_source
            reach VTAIL [expr {$sign * ($x_tail_a + 1.91)}] $y_gate_row
            reach VTAIL [expr {$sign * $x_tail_b}] $y_gate_row

            # Pins of the pair sources clear of the networks' risers below the unit
            set x [expr {$sign * ($x_pair_a - 0.75)}]
            pin $sa $x $y_sa
            join_lane $sa $x
            set x [expr {$sign * ($x_pair_b + 2.6)}]
            pin $sb $x $y_sb
            join_lane $sb $x

            # Pairs
            reach VBG [expr {$sign * ($x_pair_a + 0.65)}] $y_pair_gate
            reach VBG [expr {$sign * ($x_pair_b - 0.65)}] $y_pair_gate
            reach $own [expr {$sign * ($pitch - 0.28)}] $y_pair_drain
            reach $own [expr {$sign * (3 * $pitch - 0.28)}] $y_pair_drain
            foreach x [list $x_pair_a $x_pair_b] net [list $in_a $in_b] offset {1.45 1.85} {
                set x [expr {$sign * ($x + $offset)}]
                mcon $x $y_pair_ring
                via1 $net $x $y_pair_ring
                pin $net $x $y_pair_ring
            }

            # Load mirror
            reach VTAIL [expr {$sign * ($x_mirror - 1.0)}] [expr {$gate_bottom + 0.115}]
            foreach x $drain_columns {
                reach $own [expr {$sign * $x}] [expr {$mirror_top - 0.3}]
            }
            reach SBM$side [expr {$sign * $x_mirror_source}] $strap_y
            reach SBM$side [expr {$sign * $x_mirror_bar}] $y_heads

            # Output branch
            set out [expr {$side == 1 ? "OUTP" : "OUTN"}]
            set x_out [expr {$sign * ($x_pcascode - $pcascode_column)}]
            pin $out $x_out $y_out
            reach $out $x_out [expr {$y_row - 1.0}]
            reach VCP [expr {$sign * $x_pcascode}] $y_gate_row
            reach VCMC [expr {$sign * ($x_upper - 0.6)}] $y_gate_row

            # Supply and VSS risers beside the load row
            set x [expr {$sign * $x_supply}]
            pin VDD $x [expr {$y_bars + 0.18}]
            via1 VDD $x $y_vdd
            via1 VDD $x $y_well_tap
            via1 VDD $x [expr {$y_bars + 0.18}]
            set x [expr {$sign * $x_vss}]
            pin VSS $x [expr {$y_bars + 0.18}]
            mcon $x [expr {$y_ring_low + 0.145}]
            via1 VSS $x [expr {$y_ring_low + 0.145}]
            via1 VSS $x [expr {$y_ring_high + 0.145}]
            via1 VSS $x [expr {$y_bars + 0.18}]
        }
        pin T4 -$x_t4 $y_t4
        join_lane T4 -$x_t4

        # Common gate pins
        pin VTAIL [expr {-($x_tail_a + 1.91)}] $y_vtail
        pin VBG -1.3 $y_vbg
        join_lane VBG -1.3
        set x [expr {-($x_pcascode + $x_upper - $upper_column + $pcascode_column) / 2.0}]
        pin VCP $x $y_vcp
        join_lane VCP $x
        pin VCMC [expr {0.6 - $x_upper}] $y_gate_row
        pin VCN 5.675 $y_vcn
        join_lane VCN 5.675

        draw_lanes
        check_metal2

        # Labels follow the schematic's port order
        foreach name {VDD VSS INAP INAN INBP INBN OUTP OUTN VBG VTAIL VCN VCP VCMC T4 SA1 SA2 SB1 SB2} {
            foreach pin $pins {
                lassign $pin pin_name x
                if {$pin_name ne $name} continue
                box values [um [expr {$centre + $x - 0.2}]] 0um [um [expr {$centre + $x + 0.2}]] 2um
                label $name FreeSans 0.2 0 0 0 c met2
                port make
            }
        }
        select clear

        # A point on each of X1 and X2 (x, strap bottom, strap top) for the top cell's labels
        set probes [list [list X1 [expr {$centre - $x_pair_a}] [expr {$y_pair + 2.85}] [expr {$y_pair + 3.15}]] \
            [list X2 [expr {$centre + $x_pair_a}] [expr {$y_pair + 2.85}] [expr {$y_pair + 3.15}]]]

        set result {}
        foreach pin $pins {
            lassign $pin name x
            lappend result [list $name [format %.3f [expr {$centre + $x}]] 0.4]
        }
        return $result
    }
}

set fdda_pins [fdda_layout::draw]
set fdda_size $fdda_layout::size
set fdda_probes $fdda_layout::probes
