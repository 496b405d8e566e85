namespace eval degen1 {
    variable pitch 0.83         ;# resistor finger pitch
    variable x0 0.65            ;# left edge of finger 0
    variable ytop 60.42         ;# top of every resistor finger
    variable yrow 62.70         ;# centre line of the switch row
    variable width 53.94
    variable height 64.80
}

# DRAWING HELPERS
proc degen1::internal {value} {
    return [expr {round($value * 200.0)}]
}

proc degen1::rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc degen1::via1 {x y0 y1 {width 0.26}} {
    rect via1 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc degen1::finger {k} {
    variable x0
    variable pitch
    return [expr {$x0 + $k * $pitch}]
}

# The kit generator places a cell by its bounding box, so the instance is
# placed again by its origin, which the coordinates below refer to.
proc degen1::device {type name x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set celldef [instance list celldef $name]
    select cell $name
    delete
    set x [internal $x]
    set y [internal $y]
    box values $x $y $x $y
    getcell $celldef $orient child 0 0 parent $x $y
    identify $name
    select clear
}

proc degen1::draw {} {
    variable pitch
    variable ytop
    variable yrow
    variable width
    variable height

    load degen1
    box values -200000 -200000 200000 200000
    select area
    delete

    # RESISTOR ARRAY
    # name, fingers, finger length, first finger, end tied to S1, other end,
    # drop of the top below the others
    # Magic extracts a snake as nx*l + 0.13*(nx-1) - 4.16 um, and with these
    # lengths every leg of the extracted layout is within 0.03 um of its L.
    # Neighbouring snakes whose ends stepped by 0.2 to 0.76 um failed the rpm
    # width and spacing rules in KLayout, while steps of 0.9 um passed, so r1
    # is lowered to step by 1.54 um at the top and 0.9 um at the bottom.
    set legs {
        r0 32 58.11  0 right SW0 0
        r4  2 59.77 32 right SW4 0
        r2  8 58.43 34 right SW2 0
        rd  2 40.27 42 right S2  0
        r3  4 58.87 44 left  SW3 0
        r1 16 58.23 48 left  SW1 1.54
    }
    set s1_fingers {}
    set far_ends {}
    set end_top {}
    foreach {name nx length first s1_side net drop} $legs {
        set last [expr {$first + $nx - 1}]
        set top [expr {$ytop - $drop}]
        set xc [expr {[finger $first] + (($nx - 1) * $pitch + 0.35) / 2.0}]
        set yc [expr {$top - $length / 2.0}]
        device sky130_fd_pr__res_high_po_0p35 $name $xc $yc v \
            l $length nx $nx snake 1 guard 0
        if {$s1_side eq "left"} {
            lappend s1_fingers $first
            lappend far_ends $last $net
        } else {
            lappend s1_fingers $last
            lappend far_ends $first $net
        }
        dict set end_top $first $top
        dict set end_top $last $top
    }

    # End contacts
    dict for {k top} $end_top {
        set xl [finger $k]
        rect mcon [expr {$xl + 0.08}] [expr {$top - 2.075}] \
            [expr {$xl + 0.27}] [expr {$top - 0.09}]
        rect metal1 [expr {$xl + 0.05}] [expr {$top - 2.135}] \
            [expr {$xl + 0.30}] [expr {$top - 0.03}]
    }

    # S1 bus
    foreach k $s1_fingers {
        set xl [finger $k]
        rect metal1 [expr {$xl + 0.05}] [expr {[dict get $end_top $k] - 1.0}] \
            [expr {$xl + 0.30}] [expr {$ytop + 0.5}]
    }
    set s1_left [finger [tcl::mathfunc::min {*}$s1_fingers]]
    set s1_right [finger [tcl::mathfunc::max {*}$s1_fingers]]
    rect metal1 [expr {$s1_left + 0.05}] [expr {$ytop + 0.2}] \
        [expr {$s1_right + 0.30}] [expr {$ytop + 0.5}]

    # GUARD RING
    # Sides carry contacts and corners are plain tap, as in the kit's rings.
    set ring_bottom [expr {$ytop + 0.48}]
    set ring_top [expr {$ring_bottom + 0.17}]
    set ring_right [expr {$width - 0.17}]
    foreach {x0 y0 x1 y1} [list \
            0 0 $width 0.17 \
            0 $ring_bottom $width $ring_top \
            0 0 0.17 $ring_top \
            $ring_right 0 $width $ring_top] {
        rect psd $x0 $y0 $x1 $y1
        rect locali $x0 $y0 $x1 $y1
    }
    set inner_right [expr {$width - 0.48}]
    set inner_top [expr {$ring_top - 0.48}]
    rect psc 0.48 0 $inner_right 0.17
    rect psc 0.48 $ring_bottom $inner_right $ring_top
    rect psc 0 0.48 0.17 $inner_top
    rect psc $ring_right 0.48 $width $inner_top

    # SWITCHES
    # name, type, fingers, centre x, leg
    set switches {
        n0 n  1 10.0   0
        p0 p  2 11.7   0
        n4 n  8 15.105 4
        p4 p 16 23.035 4
        p2 p  4 30.325 2
        n2 n  2 32.975 2
        n3 n  4 37.105 3
        p3 p  8 41.515 3
        p1 p  2 45.405 1
        n1 n  1 47.1   1
    }
    set strap_s2 [list [expr {$yrow - 0.38}] [expr {$yrow - 0.06}]]
    set strap_sw [list [expr {$yrow - 0.84}] [expr {$yrow - 0.52}]]
    set gate_stubs {}
    set s2_stripes {}
    set sw_stripes {}
    foreach {name type nf xc leg} $switches {
        if {$type eq "n"} {
            device sky130_fd_pr__nfet_01v8_lvt $name $xc $yrow 0 \
                w 1.68 l 0.15 nf $nf guard 0
            set finger_pitch 0.48
        } else {
            device sky130_fd_pr__pfet_01v8_lvt $name $xc $yrow 0 \
                w 2 l 0.35 nf $nf guard 0 botc 0
            set finger_pitch 0.64
        }
        if {$nf == 1 && $type eq "n"} {
            set stripes [list [expr {$xc - 0.22}] [expr {$xc + 0.22}]]
        } else {
            set stripes {}
            for {set s 0} {$s <= $nf} {incr s} {
                lappend stripes [expr {$xc + ($s - $nf / 2.0) * $finger_pitch}]
            }
        }

        # S2 on odd stripes, SW on even stripes
        set index 0
        foreach xs $stripes {
            if {$index % 2 == 1} {
                via1 $xs {*}$strap_s2
                lappend s2_stripes $xs
            } else {
                via1 $xs {*}$strap_sw
                dict lappend sw_stripes $leg $xs
            }
            incr index
        }

        # Gate bar
        set first [expr {$xc - ($nf - 1) / 2.0 * $finger_pitch}]
        set last [expr {$xc + ($nf - 1) / 2.0 * $finger_pitch}]
        if {$type eq "p"} {
            rect metal1 [expr {$first - 0.155}] [expr {$yrow + 1.025}] \
                [expr {$last + 0.155}] [expr {$yrow + 1.255}]
            set stub_x $xc
            set via_bottom [expr {$yrow + 1.025}]
            set pin TB$leg
        } else {
            # The generator contacts these short fingers on alternate sides,
            # so a poly bar joins them all on top.
            if {$nf > 1} {
                rect poly [expr {$first - 0.075}] [expr {$yrow + 0.95}] \
                    [expr {$last + 0.165}] [expr {$yrow + 1.28}]
                rect metal1 [expr {$first + $finger_pitch - 0.145}] [expr {$yrow + 1.0}] \
                    [expr {$last + 0.145}] [expr {$yrow + 1.23}]
            }
            # Bottom pads joined to pass the met1 minimum area
            set pad_first [expr {$nf == 1 ? $xc : $first}]
            set pad_last [expr {$nf == 1 ? $xc : $last - ($nf % 2 == 0 ? $finger_pitch : 0)}]
            rect metal1 [expr {$pad_first - 0.2}] [expr {$yrow - 1.23}] \
                [expr {$pad_last + 0.2}] [expr {$yrow - 1.0}]
            set stub_x [expr {$nf == 2 ? $last : $xc}]
            set via_bottom [expr {$yrow + 1.0}]
            set pin T$leg
        }
        via1 $stub_x $via_bottom [expr {$via_bottom + 0.26}] 0.32
        lappend gate_stubs $pin $stub_x
    }

    # S2 strap
    set s2_left [expr {[tcl::mathfunc::min {*}$s2_stripes] - 0.13}]
    set s2_right [expr {[tcl::mathfunc::max {*}$s2_stripes] + 0.13}]
    rect metal2 $s2_left [lindex $strap_s2 0] $s2_right [lindex $strap_s2 1]

    # SW straps and drops to the legs
    foreach {k net} $far_ends {
        set xc [expr {[finger $k] + 0.175}]
        set top [dict get $end_top $k]
        via1 $xc [expr {$top - 0.37}] [expr {$top - 0.05}]
        if {$net eq "S2"} {
            set s2_x $xc
            rect metal2 [expr {$xc - 0.13}] [expr {$top - 0.37}] \
                [expr {$xc + 0.13}] [lindex $strap_s2 1]
            continue
        }
        set xs [concat [dict get $sw_stripes [string range $net 2 end]] $xc]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [lindex $strap_sw 0] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [lindex $strap_sw 1]
        rect metal2 [expr {$xc - 0.13}] [expr {$top - 0.37}] \
            [expr {$xc + 0.13}] [lindex $strap_sw 1]
    }

    # N-WELL AND SUPPLY TIES
    # Wells of neighbouring pfets closer than the well spacing are merged
    set previous {}
    set well_edges {}
    foreach {name type nf xc leg} $switches {
        set half [expr {$nf * 0.32 + 0.325}]
        if {$type eq "p" && $previous ne "" && $xc - $half - $previous < 1.27} {
            rect nwell $previous [expr {$yrow - 1.49}] [expr {$xc - $half}] [expr {$yrow + 1.32}]
        }
        set previous [expr {$type eq "p" ? $xc + $half : ""}]
        if {$type eq "p"} {
            lappend well_edges [expr {$xc - $half}] [expr {$xc + $half}]
        }
    }
    set well_left [tcl::mathfunc::min {*}$well_edges]
    set well_right [tcl::mathfunc::max {*}$well_edges]
    rect nwell $well_left [expr {$yrow + 1.18}] $well_right [expr {$yrow + 2.02}]
    foreach {layer inset} {nsd 0.215 locali 0.215 nsc 0.365} {
        rect $layer [expr {$well_left + $inset}] [expr {$yrow + 1.46}] \
            [expr {$well_right - $inset}] [expr {$yrow + 1.63}]
    }

    set stub_bottom [expr {[lindex $strap_s2 1] + 0.14}]
    set supply_stubs {VSS 8.0 VDD 18.5 VDD 43.5 VSS 49.0}
    foreach {net x} $supply_stubs {
        if {$net eq "VDD"} {
            rect mcon [expr {$x - 0.085}] [expr {$yrow + 1.46}] \
                [expr {$x + 0.085}] [expr {$yrow + 1.63}]
            rect metal1 [expr {$x - 0.2}] [expr {$yrow + 1.43}] \
                [expr {$x + 0.2}] [expr {$yrow + 1.66}]
            via1 $x [expr {$yrow + 1.43}] [expr {$yrow + 1.69}] 0.32
        } else {
            rect mcon [expr {$x - 0.085}] $ring_bottom [expr {$x + 0.085}] $ring_top
            rect metal1 [expr {$x - 0.13}] [expr {$ring_bottom - 0.06}] \
                [expr {$x + 0.13}] [expr {$stub_bottom + 0.36}]
            via1 $x [expr {$stub_bottom + 0.04}] [expr {$stub_bottom + 0.36}]
        }
    }

    # S1 riser between pairs 4 and 2
    set s1_x 28.6
    rect metal1 [expr {$s1_x - 0.13}] [expr {$ytop + 0.2}] \
        [expr {$s1_x + 0.13}] [expr {$stub_bottom + 0.36}]
    via1 $s1_x [expr {$stub_bottom + 0.04}] [expr {$stub_bottom + 0.36}]

    # PINS
    set stubs [concat $supply_stubs [list S1 $s1_x S2 $s2_x] $gate_stubs]
    set ports {VDD VSS S1 S2 T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4}
    set pins {}
    set index 0
    foreach port $ports {
        incr index
        foreach {net x} $stubs {
            if {$net ne $port} continue
            set bottom [expr {$net eq "S2" ? [lindex $strap_s2 0] : $stub_bottom}]
            rect metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $height
            label $net FreeSans 0.2 0 0 0 c met2
            port make $index
            lappend pins [list $net [expr {round($x * 1000) / 1000.0}] 0.4]
        }
    }
    select clear
    return [lsort -real -index 1 $pins]
}

set degen1::saved_units [units]
set degen1::saved_snap [snap]
units internal
snap internal
set degen1_pins [degen1::draw]
set degen1_size [list $degen1::width $degen1::height]
units $degen1::saved_units
snap $degen1::saved_snap
