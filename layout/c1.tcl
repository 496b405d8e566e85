namespace eval c1 {

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc contact {layer size x y} {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    proc build {} {

        # START FROM AN EMPTY CELL
        # load reads a c1.mag left in the folder by an earlier run, so its
        # contents are deleted before drawing.
        load c1
        box values -100000 -100000 100000 100000
        select area
        delete
        select clear

        # UNIT
        # Offsets in the kit's cap_mim_m3_1 cell for W = L = 14, from the lower-left
        # corner of its bottom plate.
        set unit_w 15.86
        set unit_h 14.4
        set plate_low 0.395
        set plate_high 14.005
        set strip_low 15.36     ;# bottom-plate contact column on met4, left edge
        # The pitches keep 0.4 um of wide-met4 spacing between a top plate and the
        # next contact column, and room for a 0.6 um bus between column ends.
        set pitch_x 16.0
        set pitch_y 15.6

        # ARRAY
        # A is OUTP, B is OUTN, D a dummy, top row first. Both sides hold 19 units
        # with exactly the same centroid. A pure checkerboard cannot do that with an
        # odd count, so the bottom row of the core holds two dummies and one unit of
        # the other side, which leaves one pair of equal neighbours at its left end.
        set pattern {
            "D D D D D D D D D D"
            "D A B A B A B A B D"
            "D B A B A B A B A D"
            "D A B A B A B A B D"
            "D B A B A B A B A D"
            "D B D A D A B A B D"
            "D D D D D D D D D D"
        }
        set rows [llength $pattern]
        set columns [llength [lindex $pattern 0]]
        set x_array 2.4
        set array_right [expr {$x_array + ($columns - 1) * $pitch_x + $unit_w}]
        set array_top [expr {($rows - 1) * $pitch_y + $unit_h}]
        set width [expr {$array_right + 2.4}]
        set height [expr {$array_top + 2.4}]

        # ROW GAPS
        # Gap k lies above array row k and carries one side's top-plate bus, A on
        # even gaps and B on odd ones, so every unit reaches its own bus directly.
        set bus_offset 15.0
        set bus_half 0.3
        for {set gap 0} {$gap < $rows - 1} {incr gap} {
            set bus_low($gap) {}
            set bus_high($gap) {}
        }

        # UNITS AND TOP-PLATE TABS
        for {set row 0} {$row < $rows} {incr row} {
            set line [lindex $pattern [expr {$rows - 1 - $row}]]
            for {set column 0} {$column < $columns} {incr column} {
                set kind [lindex $line $column]
                set x0 [expr {$x_array + $column * $pitch_x}]
                set y0 [expr {$row * $pitch_y}]
                box values 0 0 0 0
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C_${row}_${column} w 14 l 14
                select cell C_${row}_${column}
                move to [um $x0] [um $y0]
                select clear

                if {$kind eq "D"} {
                    # dummy top plate onto its own bottom-plate column
                    rect m4 [expr {$x0 + $plate_high - 0.1}] [expr {$y0 + 1.0}] \
                        [expr {$x0 + $strip_low + 0.1}] [expr {$y0 + $unit_h - 1.0}]
                    continue
                }
                set bus_net [expr {$row % 2 == 0 ? "A" : "B"}]
                set tab_left [expr {$x0 + 6.2}]
                set tab_right [expr {$x0 + 8.2}]
                if {$kind eq $bus_net} {
                    set gap $row
                    rect m4 $tab_left [expr {$y0 + $plate_high - 0.1}] \
                        $tab_right [expr {$y0 + $bus_offset + $bus_half}]
                } else {
                    set gap [expr {$row - 1}]
                    rect m4 $tab_left [expr {$y0 - $pitch_y + $bus_offset - $bus_half}] \
                        $tab_right [expr {$y0 + $plate_low + 0.1}]
                }
                lappend bus_low($gap) $tab_left
                lappend bus_high($gap) $tab_right
            }
        }

        # TOP-PLATE BUSES AND SPINES
        set spine_top [expr {$array_top - 0.3}]
        set lowest(A) $array_top
        set lowest(B) $array_top
        for {set gap 0} {$gap < $rows - 1} {incr gap} {
            if {[llength $bus_low($gap)] == 0} continue
            set y [expr {$gap * $pitch_y + $bus_offset}]
            if {$gap % 2 == 0} {
                rect m4 0 [expr {$y - $bus_half}] [tcl::mathfunc::max {*}$bus_high($gap)] [expr {$y + $bus_half}]
                set lowest(A) [expr {min($lowest(A), $y - $bus_half)}]
            } else {
                rect m4 [tcl::mathfunc::min {*}$bus_low($gap)] [expr {$y - $bus_half}] $width [expr {$y + $bus_half}]
                set lowest(B) [expr {min($lowest(B), $y - $bus_half)}]
            }
        }
        rect m4 0 $lowest(A) 1.0 $spine_top
        rect m4 [expr {$width - 1.0}] $lowest(B) $width $spine_top

        # BOTTOM PLATES
        # One met3 sheet joins every bottom plate, with a tongue up to the VSS pin.
        set vss_x [expr {$width / 2.0}]
        rect m3 $x_array 0 $array_right $array_top
        rect m3 [expr {$vss_x - 0.5}] [expr {$array_top - 0.5}] [expr {$vss_x + 0.5}] [expr {$height - 2.0}]

        # PINS
        # Each pin's via2 sits just below the 2 um band at the top edge, so met3
        # stays out of the band altogether.
        set via2_y [expr {$height - 2.25}]
        set pins {}
        foreach {name x stub_width} [list OUTP 0.5 0.4 OUTN [expr {$width - 0.5}] 0.4 VSS $vss_x 1.0] {
            set half [expr {$stub_width / 2.0}]
            if {$name ne "VSS"} {
                rect m3 [expr {$x - 0.4}] [expr {$spine_top - 0.7}] [expr {$x + 0.4}] [expr {$height - 2.0}]
                contact via3 0.32 $x [expr {$spine_top - 0.3}]
                contact via2 0.28 $x $via2_y
            } else {
                contact via2 0.28 [expr {$x - 0.25}] $via2_y
                contact via2 0.28 [expr {$x + 0.25}] $via2_y
            }
            rect m2 [expr {$x - $half}] [expr {$via2_y - 0.3}] [expr {$x + $half}] $height
            box values [um [expr {$x - $half}]] [um [expr {$height - 2.0}]] [um [expr {$x + $half}]] [um $height]
            label $name FreeSans 0.2 0 0 0 c met2
            port make
            lappend pins [list $name [format %.3f $x] $stub_width]
        }

        set ::c1_pins $pins
        set ::c1_size [list [format %.3f $width] [format %.3f $height]]
        select clear
    }
}

c1::build
