# First integrator with its common-mode loop open between VCMCO and VCMCI. Run by
# make in build/layout; it writes int1_open.gds and the .mag views there.
set here [file dirname [file normalize [info script]]]
foreach block {fdda degen1 cmfb c1} {
    source [file join $here $block.tcl]
}

# GEOMETRY
# Units in um. The upper row (fdda units, cmfb) has its pins on its bottom edge, the
# lower row (networks, capacitors) on its top edge, and the channel between them
# holds one met3 track a net.
set gap 3.0
set pitch 1.0
set track_width 0.4
set rail_width 1.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# TRACKS
# Bottom to top: nets of the lower row only, nets of both rows, nets of the upper row
# only, so that a stub from one row rarely has to pass a track of the other.
set tracks {
    TB4 TB3 TB2 TB1 TB0 T3 T2 T1 T0
    T4 VSS SB2 SB1 SA2 SA1 OUTN OUTP VDD
    VCM VCMCO VCMCI VCP VCN VTAIL VBG FBN FBP INN INP
}
set y 1.0
foreach net $tracks {
    set width [expr {$net in {VDD VSS} ? $rail_width : $track_width}]
    set track_y($net) [expr {$y + $width / 2.0}]
    set track_w($net) $width
    set y [expr {$y + $width + $pitch - $track_width}]
}
set channel [expr {$y + 1.0}]

# PLACEMENT
# Units 2 and 3 are mirrored, so every device of the four units has its twin's
# centroid at the array's centre (ABBA along x).
set upper {
    {xunit1 fdda 0} {xunit2 fdda 1} {xunit3 fdda 1} {xunit4 fdda 0} {xcm cmfb 0}
}
set lower {
    {xdega degen1 0} {xc1 c1 0} {xdegb degen1 1}
}
set nets(xunit1) {VDD VDD VSS VSS INAP INP INAN INN INBP FBP INBN FBN OUTP OUTP OUTN OUTN
    VBG VBG VTAIL VTAIL VCN VCN VCP VCP VCMC VCMCI T4 T4 SA1 SA1 SA2 SA2 SB1 SB1 SB2 SB2}
foreach unit {xunit2 xunit3 xunit4} { set nets($unit) $nets(xunit1) }
set nets(xcm) {VDD VDD VSS VSS OUTP OUTP OUTN OUTN VCM VCM VBG VBG VTAIL VTAIL VCMC VCMCO}
set nets(xdega) {VDD VDD VSS VSS S1 SA1 S2 SA2 T0 T0 T1 T1 T2 T2 T3 T3 T4 T4
    TB0 TB0 TB1 TB1 TB2 TB2 TB3 TB3 TB4 TB4}
set nets(xdegb) {VDD VDD VSS VSS S1 SB1 S2 SB2 T0 T0 T1 T1 T2 T2 T3 T3 T4 T4
    TB0 TB0 TB1 TB1 TB2 TB2 TB3 TB3 TB4 TB4}
set nets(xc1) {OUTP OUTP OUTN OUTN VSS VSS}

load int1_open
set stubs {}

proc place_row {row y_edge side x} {
    global gap stubs nets
    foreach entry $row {
        lassign $entry inst cell mirrored
        upvar #0 ${cell}_size size ${cell}_pins pins
        lassign $size width height
        set y0 [expr {$side eq "above" ? $y_edge : $y_edge - $height}]
        box ${x}um ${y0}um ${x}um ${y0}um
        set placed [getcell $cell]
        select cell $placed
        if {$mirrored} { sideways }
        identify $inst
        select clear
        array set map $nets($inst)
        foreach pin $pins {
            lassign $pin name pin_x pin_w
            set px [expr {$mirrored ? $x + $width - $pin_x : $x + $pin_x}]
            lappend stubs [list $map($name) $px $pin_w $side $inst]
        }
        array unset map
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

# The two rows are about equally wide. The upper one starts 0.9 um to the right, where
# no stub of one row meets a stub of the other at a track between their ends.
set upper_x 0.9
place_row $upper $channel above $upper_x
place_row $lower 0.0 below 0.0

# STUBS AND VIAS
# A stub from the upper row runs down to its track, one from the lower row up to it.
# Two stubs at one x must not overlap in y.
set spans {}
foreach stub $stubs {
    lassign $stub net px pin_w side inst
    set ty $track_y($net)
    set half [expr {$pin_w / 2.0}]
    if {$side eq "above"} {
        set y1 [expr {$ty - $track_w($net) / 2.0}]
        set y2 $channel
    } else {
        set y1 0.0
        set y2 [expr {$ty + $track_w($net) / 2.0}]
    }
    foreach other $spans {
        lassign $other ox ohalf oy1 oy2 oname
        if {abs($ox - $px) < $half + $ohalf + 0.3 && $y1 < $oy2 && $oy1 < $y2} {
            error "stub $inst/$net at x=$px crosses $oname"
        }
    }
    lappend spans [list $px $half $y1 $y2 "$inst/$net"]
    rect metal2 [expr {$px - $half}] $y1 [expr {$px + $half}] $y2
    set vy1 [expr {$ty - $track_w($net) / 2.0}]
    set vy2 [expr {$ty + $track_w($net) / 2.0}]
    rect via2 [expr {$px - $half}] $vy1 [expr {$px + $half}] $vy2
}

# TRACKS AND PORTS
# A port's track runs from the left edge, where it carries its label, to its last
# stub; an inner net's track spans its stubs only. The two common-mode nets are ports so that the level above can break
# the loop for its phase margin.
set ports {VDD VSS INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP
    T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VCMCI VCMCO}
foreach net $tracks {
    set xs {}
    foreach stub $stubs {
        if {[lindex $stub 0] eq $net} { lappend xs [lindex $stub 1] }
    }
    set left [expr {$net in $ports ? 0.0 : [tcl::mathfunc::min {*}$xs] - 0.5}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    set half [expr {$track_w($net) / 2.0}]
    rect metal3 $left [expr {$track_y($net) - $half}] $right [expr {$track_y($net) + $half}]
    if {$net in $ports} {
        box 0um [expr {$track_y($net) - $half}]um 1um [expr {$track_y($net) + $half}]um
        label $net FreeSans 0.2 0 0 0 c metal3
    }
}

# PROBES
# Unit 1's load nodes carry labels in this cell, on a patch over the unit's own strap,
# so that the extracted netlist keeps their schematic names for the benches' probes.
foreach probe $fdda_probes {
    lassign $probe net local_x y1 y2
    set x [expr {$upper_x + $local_x}]
    rect metal1 [expr {$x - 0.15}] [expr {$channel + $y1}] [expr {$x + 0.15}] [expr {$channel + $y2}]
    label xunit1_$net FreeSans 0.1 0 0 0 c metal1
}

set index 1
foreach net $ports {
    findlabel $net
    port make $index
    incr index
}

select top cell
puts "int1_open: [box size]"
writeall force
gds write int1_open.gds
quit -noprompt
