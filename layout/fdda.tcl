namespace eval fdda_layout {
    # Every x below is measured from the unit's vertical centre line, and
    # the side-1 half at negative x is mirrored onto positive x.
    variable centre 20.79

    # Magic's bounding box. The implants that the resistors' generator adds in
    # GDS reach 0.46 um past it on the left and right and 0.1 um past its top,
    # so units must not abut.
    variable size {41.58 24.3}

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

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc mcon {x y} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # Vertical met2 from one via1 to another
    proc drop {x y1 y2} {
        via1 $x $y1
        via1 $x $y2
        rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y2 + 0.16}]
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

    proc stub {name x width top} {
        variable centre
        variable pins
        set half [expr {$width / 2.0}]
        rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $top
        lappend pins [list $name [format %.3f [expr {$centre + $x}]] $width]
    }

    proc draw {} {
        variable pins {}

        # Start from an empty cell, so that an fdda.mag left in the folder is
        # never read in.
        if {[cellname list exists fdda] == 0} {
            cellname create fdda
        }
        load fdda
        box values -1000um -1000um 1000um 1000um
        select area
        delete
        erase *
        erase labels

        set tail {w 2 l 4 nf 1 guard 0 topc 1 botc 0}
        set bleed {w 8 l 4 nf 1 guard 0 topc 0 botc 1}
        set upper {w 2 l 2 nf 1 guard 0 topc 0 botc 1}
        set cascode {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
        set input {w 5 l 1 nf 2 guard 1 topc 0 botc 1}
        set load {w 6 l 2 nf 2 guard 0 topc 0 botc 1}
        set cross {w 4.15 l 2 nf 4 guard 0 topc 0 botc 1}
        set lower {w 2 l 0.5 nf 1 guard 0 topc 0 botc 1}
        set degeneration {l 17.435 nx 2 guard 0}

        # DEVICES
        device MTA1 pfet_01v8 $tail -4.995 4.08
        device MTA2 pfet_01v8 $tail 4.995 4.08
        device MTB2 pfet_01v8 $tail -10.645 4.08
        device MTB1 pfet_01v8 $tail 10.645 4.08
        device MU1 pfet_01v8_lvt $upper -14.6 3.72
        device MU2 pfet_01v8_lvt $upper 14.6 3.72
        device MCP1 pfet_01v8_lvt $cascode -17.8 4.08
        device MCP2 pfet_01v8_lvt $cascode 17.8 4.08
        device MBM1 pfet_01v8 $bleed -14.415 9.95
        device MBM2 pfet_01v8 $bleed 14.415 9.95
        device MIA1 pfet_01v8_lvt $input -2.85 10.15
        device MIA2 pfet_01v8_lvt $input 2.85 10.15
        device MIB2 pfet_01v8_lvt $input -8.5 10.15
        device MIB1 pfet_01v8_lvt $input 8.5 10.15
        # MLP1 MLP2 MLP2 MLP1, one finger each
        device MLP nfet_01v8_lvt $cross 0 20.525
        device MLN1 nfet_01v8_lvt $load -7.96 20.45
        device MLN2 nfet_01v8_lvt $load 7.96 20.45
        device MD1 nfet_01v8_lvt $load -13.63 20.45
        device MD2 nfet_01v8_lvt $load 13.63 20.45
        device MCN1 nfet_01v8_lvt $lower -17.405 20.45
        device MCN2 nfet_01v8_lvt $lower 17.405 20.45
        # Two segments in series, joined at the top
        device RBM1 res_high_po_0p35 $degeneration -20.2 13.4
        device RBM2 res_high_po_0p35 $degeneration 20.2 13.4

        # WELLS AND TAPS
        rect nwell -18.77 1.59 18.77 5.4
        mirrored nwell -18.77 1.59 -11.945 14.44
        rect nsubdiff -13.0 2.2 13.0 2.6
        rect nsubdiffcont -12.9 2.315 12.9 2.485
        rect locali -12.98 2.315 12.98 2.485
        rect mcon -12.8 2.315 12.8 2.485

        # Load ring, tied to VSS along its top
        rect psubdiff -18.535 16.705 18.535 16.995
        rect psubdiff -18.535 23.905 18.535 24.195
        mirrored psubdiff -18.535 16.705 -18.245 24.195
        rect psubdiffcont -18.3 16.765 18.3 16.935
        rect psubdiffcont -18.3 23.965 18.3 24.135
        mirrored psubdiffcont -18.475 17.15 -18.305 23.75
        rect locali -18.475 16.765 18.475 16.935
        rect locali -18.475 23.965 18.475 24.135
        mirrored locali -18.475 16.765 -18.305 24.135
        rect mcon -18.2 23.965 18.2 24.135
        rect metal1 -18.535 23.9 18.535 24.3

        # VDD
        rect metal1 -19.945 0.3 19.945 0.7
        rect metal1 -13.15 2.2 13.15 2.6
        mirrored metal1 -13.15 0.5 -12.85 2.3
        mirrored metal1 -7.255 2.5 -7.025 3.0
        mirrored metal1 -12.905 2.5 -12.675 3.0
        mirrored metal1 -13.57 3.7 -12.675 4.1
        foreach x {-19.785 19.785} {
            via1 $x 0.5
            via1 $x 2.95
        }

        # VTAIL
        rect metal1 -13.2 5.105 13.2 5.335
        mirrored metal1 -13.2 5.2 -12.8 5.85

        # VSS
        foreach x {-15.92 -11.34 -10.25 -5.67 5.67 10.25 11.34 15.92} {
            rect metal1 [expr {$x - 0.115}] 23.5 [expr {$x + 0.115}] 23.95
        }
        mirrored metal1 -2.405 22.5 -2.175 23.95
        foreach x {-1.5 1.5} {
            via1 $x 24.1
        }

        # INPUT PAIRS
        rect metal1 -9.625 7.395 9.625 7.625
        foreach x {-8.5 -2.85 2.85 8.5} {
            via1 $x 3.9
            via1 $x 10.33
            foreach drain {-1.29 1.29} {
                set strip [expr {$x + $drain}]
                rect metal1 [expr {$strip - 0.115}] 12.7 [expr {$strip + 0.115}] 14.05
            }
        }
        foreach x {-9.7 -4.05 4.05 9.7} {
            mcon $x 6.995
            via1 $x 6.995
        }
        via1 0 7.51

        # NODES X1 AND X2
        mirrored metal1 -12.385 13.75 -1.445 14.05
        rect metal1 -4.74 14.35 4.74 14.65
        rect metal1 -4.74 14.95 4.74 15.25
        drop -2.3 13.9 14.5
        drop 2.3 13.9 15.1
        drop -4.58 14.5 20.605
        drop 4.58 14.5 20.605
        drop 0 15.1 20.605
        drop -3.435 15.1 18.33
        drop 3.435 15.1 18.33
        rect metal1 -2.125 18.215 2.125 18.445
        drop -0.6 14.5 18.33
        drop 0.6 14.5 18.33
        mirrored metal1 -15.755 17.215 -5.835 17.445
        mirrored metal1 -8.075 17.4 -7.845 17.7
        drop -9.105 13.9 17.39
        drop 9.105 13.9 17.39

        # BIAS LINES
        rect metal1 -17.565 15.55 17.565 15.85
        rect metal1 -18.065 16.15 18.065 16.45
        rect metal1 -14.76 16.75 14.76 17.05
        drop -17.405 15.7 19.33
        drop 17.405 15.7 19.33
        drop -17.905 6.22 16.3
        drop 17.905 6.22 16.3
        drop -14.6 2.58 16.9
        drop 14.6 2.58 16.9
        via1 -11.5 16.3
        via1 5.65 15.7
        via1 -5.65 5.22

        # OUTPUT BRANCHES
        mirrored metal1 -17.27 3.7 -15.63 4.1
        foreach x {-18.445 18.445} {
            via1 $x 3.9
            via1 $x 20.605
        }
        mirrored metal1 -18.605 20.445 -17.685 20.765
        foreach {source drain} {-17.01 -13.63 17.01 13.63} {
            via1 $source 20.605
            via1 $drain 20.605
        }
        mirrored metal2 -17.17 20.445 -13.47 20.765

        # DEGENERATION RESISTORS
        mirrored metal1 -20.74 8.85 -16.445 9.15
        mirrored metal1 -20.74 4.6 -20.49 9.15
        mirrored metal1 -20.74 23.7 -19.66 24.0

        # PINS
        stub VDD -19.785 1.0 3.11
        stub OUTP -18.445 0.4 20.765
        stub VCMC -14.6 0.4 2.74
        stub VCP -11.5 0.4 16.46
        stub INBN -9.7 0.4 7.155
        stub SB2 -8.5 0.4 10.49
        stub VTAIL -5.65 0.4 5.38
        stub INAP -4.05 0.4 7.155
        stub SA1 -2.85 0.4 10.49
        stub VSS -1.5 0.4 24.26
        stub VBG 0 0.4 7.67
        stub VSS 1.5 0.4 24.26
        stub SA2 2.85 0.4 10.49
        stub INAN 4.05 0.4 7.155
        stub VCN 5.65 0.4 15.86
        stub SB1 8.5 0.4 10.49
        stub INBP 9.7 0.4 7.155
        stub OUTN 18.445 0.4 20.765
        stub VDD 19.785 1.0 3.11

        # Labels follow the schematic's port order
        foreach name {VDD VSS INAP INAN INBP INBN OUTP OUTN VBG VTAIL VCN VCP VCMC SA1 SA2 SB1 SB2} {
            foreach pin $pins {
                lassign $pin pin_name x width
                if {$pin_name ne $name} continue
                set half [expr {$width / 2.0}]
                box values [um [expr {$x - $half}]] 0um [um [expr {$x + $half}]] 2um
                label $name FreeSans 0.2 0 0 0 c met2
                port make
            }
        }
        select clear
        return $pins
    }
}

set fdda_pins [fdda_layout::draw]
set fdda_size $fdda_layout::size
# Points on the X1 and X2 straps (x, strap bottom, strap top) for the top cell's labels
set fdda_probes [list [list X1 [expr {$fdda_layout::centre - 6.9}] 13.75 14.05] \
    [list X2 [expr {$fdda_layout::centre + 6.9}] 13.75 14.05]]
