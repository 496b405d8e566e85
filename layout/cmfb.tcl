namespace eval cmfb {

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    # met1 tracks and met2 risers, 0.3 wide
    proc track {y x1 x2} {
        rect m1 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
    }

    proc riser {x y1 y2} {
        rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
        via1 $x $y1
        via1 $x $y2
    }

    # Place a kit PCell with the lower-left corner of its Magic bounding box at (x, y).
    proc device {name type x y args} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
        select cell $name
        move to [um $x] [um $y]
        select clear
    }

    proc mirror {x} {
        variable width
        return [expr {$width - $x}]
    }

    proc stub {name x top {width 0.4}} {
        upvar pins pins
        set half [expr {$width / 2.0}]
        rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $top
        box values [um [expr {$x - $half}]] 0um [um [expr {$x + $half}]] 2um
        label $name FreeSans 0.2 0 0 0 c met2
        port make
        lappend pins [list $name [format %.3f $x] $width]
    }

    proc build {} {
        variable width

        # START FROM AN EMPTY CELL
        # load reads a cmfb.mag left in the folder by an earlier run, so its
        # contents are deleted before drawing.
        load cmfb
        box values -100000 -100000 100000 100000
        select area
        delete
        select clear

        # DEVICE SIZES
        # Magic bounding boxes of the PCells as drawn below, and the offsets of their
        # contact columns and gate pads from the lower-left corner.
        set mc_w 2.96;  set mc_h 6.84
        set mt_w 5.96;  set mt_h 3.84
        set muc_w 3.96; set muc_h 3.84
        set mln_w 3.96; set mln_h 7.79
        set mlp_w 3.96; set mlp_h 5.79
        set mdc_w 6.25; set mdc_h 6.04
        set column 0.835       ;# source/drain contact column centre from the edge
        set ring_strip 0.265   ;# guard ring met1 strip centre from the edge
        set pgate_y 0.78       ;# pfet gate pad centre
        set ngate_via_y 0.74   ;# nfet gate pad via, kept clear of the drain columns
        set pdiff_y 1.1
        set ndiff_y 1.05

        set well_gap 1.3       ;# n-wells of different nets
        set vdd_gap 0.3        ;# n-wells of the VDD group, filled with n-well
        set tap_gap 0.3        ;# p-tap rings, so that psdm keeps its spacing

        # TRACKS
        set y_vbg 2.45
        set y_vcm 3.0
        set y_vtail 3.6
        set y_s 10.6
        set y_y2 11.2
        set y_y1 11.8
        set y_vcmc 12.4

        # ROW POSITIONS
        set prow_y 3.3
        set nrow_top 19.95
        set x_mc1 1.6
        set x_mc2 [expr {$x_mc1 + $mc_w + $well_gap}]
        set x_mt1 [expr {$x_mc2 + $mc_w + $well_gap}]
        set x_muc [expr {$x_mt1 + $mt_w + $vdd_gap}]
        set x_mt2 [expr {$x_muc + $muc_w + $vdd_gap}]
        set x_mc4 [expr {$x_mt2 + $mt_w + $well_gap}]
        set x_mc3 [expr {$x_mc4 + $mc_w + $well_gap}]
        set width [expr {$x_mc3 + $mc_w + $x_mc1}]
        set height [expr {$nrow_top + 0.05}]
        set centre [expr {$width / 2.0}]

        set x_mlp1 [expr {$centre - $tap_gap / 2.0 - $mlp_w}]
        set x_mln1 [expr {$x_mlp1 - $tap_gap - $mln_w}]
        set x_mdca [expr {$x_mln1 - $tap_gap - $mdc_w}]
        set x_mlp2 [mirror [expr {$x_mlp1 + $mlp_w}]]
        set x_mln2 [mirror [expr {$x_mln1 + $mln_w}]]
        set x_mdcb [mirror [expr {$x_mdca + $mdc_w}]]
        set y_mln [expr {$nrow_top - $mln_h}]
        set y_mlp [expr {$nrow_top - $mlp_h}]
        set y_mdc [expr {$nrow_top - $mdc_h}]

        # DETECTOR AND TAIL ROW
        # Each detector pfet keeps its own n-well and n-tap ring, which is its bulk.
        set mc_args {w 5 l 1 nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100}
        device MC1 pfet_01v8_lvt $x_mc1 $prow_y {*}$mc_args
        device MC2 pfet_01v8_lvt $x_mc2 $prow_y {*}$mc_args
        device MC4 pfet_01v8_lvt $x_mc4 $prow_y {*}$mc_args
        device MC3 pfet_01v8_lvt $x_mc3 $prow_y {*}$mc_args
        device MT1 pfet_01v8 $x_mt1 $prow_y w 2 l 4 nf 1 guard 1 topc 0 botc 1 viagt 100
        device MUC pfet_01v8_lvt $x_muc $prow_y w 2 l 2 nf 1 guard 1 topc 0 botc 1 viagt 100
        device MT2 pfet_01v8 $x_mt2 $prow_y w 2 l 4 nf 1 guard 1 topc 0 botc 1 viagt 100
        rect nwell [expr {$x_mt1 + $mt_w}] $prow_y $x_muc [expr {$prow_y + $mt_h}]
        rect nwell [expr {$x_muc + $muc_w}] $prow_y $x_mt2 [expr {$prow_y + $mt_h}]

        # LOAD ROW
        device MDCA nfet_01v8_lvt $x_mdca $y_mdc w 4.25 l 2 nf 2 guard 1 topc 0 botc 1 viagt 100
        device MLN1 nfet_01v8_lvt $x_mln1 $y_mln w 6 l 2 nf 1 guard 1 topc 0 botc 1 viagt 100
        device MLP1 nfet_01v8_lvt $x_mlp1 $y_mlp w 4 l 2 nf 1 guard 1 topc 0 botc 1 viagt 100
        device MLP2 nfet_01v8_lvt $x_mlp2 $y_mlp w 4 l 2 nf 1 guard 1 topc 0 botc 1 viagt 100
        device MLN2 nfet_01v8_lvt $x_mln2 $y_mln w 6 l 2 nf 1 guard 1 topc 0 botc 1 viagt 100
        device MDCB nfet_01v8_lvt $x_mdcb $y_mdc w 4.25 l 2 nf 2 guard 1 topc 0 botc 1 viagt 100

        # CONTACT COLUMNS AND GATES
        set mc1_s [expr {$x_mc1 + $column}]
        set mc1_d [expr {$x_mc1 + $mc_w - $column}]
        set mc2_s [expr {$x_mc2 + $column}]
        set mc2_d [expr {$x_mc2 + $mc_w - $column}]
        set mc4_d [mirror $mc2_d]
        set mc4_s [mirror $mc2_s]
        set mc3_d [mirror $mc1_d]
        set mc3_s [mirror $mc1_s]
        set mt1_d [expr {$x_mt1 + $column}]
        set mt1_s [expr {$x_mt1 + $mt_w - $column}]
        set mt2_s [mirror $mt1_s]
        set mt2_d [mirror $mt1_d]
        set muc_d [expr {$x_muc + $column}]
        set muc_s [expr {$x_muc + $muc_w - $column}]
        set mc_top [expr {$prow_y + $pdiff_y + 5}]
        set mt_top [expr {$prow_y + $pdiff_y + 2}]
        set pgate [expr {$prow_y + $pgate_y}]

        set mdca_d1 [expr {$x_mdca + $column}]
        set mdca_s [expr {$x_mdca + $mdc_w / 2.0}]
        set mdca_d2 [expr {$x_mdca + $mdc_w - $column}]
        set mdca_g1 [expr {$x_mdca + 1.98}]
        set mdca_g2 [expr {$x_mdca + $mdc_w - 1.98}]
        set mln1_s [expr {$x_mln1 + $column}]
        set mln1_d [expr {$x_mln1 + $mln_w - $column}]
        set mlp1_d [expr {$x_mlp1 + $column}]
        set mlp1_s [expr {$x_mlp1 + $mlp_w - $column}]
        set nf1_gate [expr {$mln_w / 2.0}]

        # DETECTOR GATES ON VBG
        foreach gate [list [expr {$x_mc1 + $mc_w / 2.0}] [expr {$x_mc2 + $mc_w / 2.0}]] {
            rect m1 [expr {$gate - 0.15}] [expr {$y_vbg - 0.15}] [expr {$gate + 0.15}] [expr {$pgate + 0.1}]
            rect m1 [expr {[mirror $gate] - 0.15}] [expr {$y_vbg - 0.15}] [expr {[mirror $gate] + 0.15}] [expr {$pgate + 0.1}]
        }
        track $y_vbg [expr {$x_mc1 + $mc_w / 2.0}] [mirror [expr {$x_mc1 + $mc_w / 2.0}]]

        # DETECTOR WELLS
        set mc2_ring [expr {$x_mc2 + $mc_w - $ring_strip}]
        foreach strip [list $mc2_ring [mirror $mc2_ring]] {
            rect m1 [expr {$strip - 0.115}] [expr {$y_vcm - 0.15}] [expr {$strip + 0.115}] [expr {$prow_y + 0.5}]
        }
        track $y_vcm $mc2_ring [mirror $mc2_ring]
        set outp_x [expr {$x_mc1 + $ring_strip}]
        set outn_x [mirror $outp_x]

        # TAIL GATES ON VTAIL
        set mt1_g [expr {$x_mt1 + $mt_w / 2.0}]
        foreach gate [list $mt1_g [mirror $mt1_g]] {
            rect m1 [expr {$gate - 0.15}] [expr {$y_vtail - 0.15}] [expr {$gate + 0.15}] [expr {$pgate + 0.1}]
        }
        track $y_vtail $mt1_g [mirror $mt1_g]

        # VDD GROUP
        # The ring top strips of MT1, MUC and MT2 form one VDD bus with the sources.
        set vdd_bus [expr {$prow_y + $mt_h - 0.265}]
        rect m1 [expr {$x_mt1 + 0.29}] [expr {$vdd_bus - 0.115}] [expr {$x_mt2 + $mt_w - 0.29}] [expr {$vdd_bus + 0.115}]
        foreach column_x [list $mt1_s $muc_s $mt2_s] {
            rect m1 [expr {$column_x - 0.115}] [expr {$mt_top - 0.1}] [expr {$column_x + 0.115}] $vdd_bus
        }

        # MUC DIODE
        set muc_g [expr {$x_muc + $muc_w / 2.0}]
        rect m1 [expr {$muc_d - 0.115}] [expr {$pgate - 0.115}] [expr {$muc_d + 0.35}] [expr {$prow_y + $pdiff_y + 0.4}]

        # SOURCE NODES S1 AND S2
        foreach column_x [list $mc1_s $mc2_s $mc4_s $mc3_s] {
            rect m1 [expr {$column_x - 0.115}] [expr {$mc_top - 0.1}] [expr {$column_x + 0.115}] [expr {$y_s + 0.15}]
        }
        track $y_s $mc1_s $mt1_d
        track $y_s $mt2_d $mc3_s
        set column_via [expr {$mt_top - 0.16}]
        riser $mt1_d $column_via $y_s
        riser $mt2_d $column_via $y_s

        # DETECTOR OUTPUTS Y1 AND Y2
        set column_via [expr {$mc_top - 0.16}]
        riser $mc1_d $column_via $y_y1
        riser $mc3_d $column_via $y_y1
        riser $mc2_d $column_via $y_y2
        riser $mc4_d $column_via $y_y2
        track $y_y1 $mc1_d $mc3_d
        track $y_y2 $mc2_d $mc4_d

        # LOAD CONNECTIONS
        # Every load terminal drops on met2 to its track, the sources rise to the VSS bus.
        set mdc_gate [expr {$y_mdc + $ngate_via_y}]
        set mdc_drain [expr {$y_mdc + $ndiff_y + 0.16}]
        set mln_gate [expr {$y_mln + $ngate_via_y}]
        set mln_drain [expr {$y_mln + $ndiff_y + 0.16}]
        set mlp_gate [expr {$y_mlp + $ngate_via_y}]
        set mlp_drain [expr {$y_mlp + $ndiff_y + 0.16}]
        set mln1_g [expr {$x_mln1 + $nf1_gate}]
        set mlp1_g [expr {$x_mlp1 + $nf1_gate}]
        foreach x [list $mdca_d1 $mdca_d2] {
            riser $x $mdc_drain $y_vcmc
            riser [mirror $x] $mdc_drain $y_vcmc
        }
        foreach x [list $mdca_g1 $mdca_g2] {
            riser $x $mdc_gate $y_y1
            riser [mirror $x] $mdc_gate $y_y1
        }
        riser $mln1_d $mln_drain $y_y1
        riser $mln1_g $mln_gate $y_y1
        riser $mlp1_d $mlp_drain $y_y1
        riser $mlp1_g $mlp_gate $y_y2
        riser [mirror $mln1_d] $mln_drain $y_y2
        riser [mirror $mln1_g] $mln_gate $y_y2
        riser [mirror $mlp1_d] $mlp_drain $y_y2
        riser [mirror $mlp1_g] $mlp_gate $y_y1
        set vss_bus_low [expr {$nrow_top - 0.41}]
        foreach column_x [list $mdca_s $mln1_s $mlp1_s] {
            foreach x [list $column_x [mirror $column_x]] {
                rect m1 [expr {$x - 0.115}] [expr {$vss_bus_low - 0.4}] [expr {$x + 0.115}] $vss_bus_low
            }
        }
        rect m1 0 $vss_bus_low $width $height

        # VCMC
        riser $muc_d [expr {$mt_top - 0.16}] $y_vcmc
        track $y_vcmc $mdca_d1 [mirror $mdca_d1]

        # PINS
        set pins {}
        set vdd_x [expr {($x_mt1 + $mt_w + $x_muc) / 2.0}]
        set vss_top [expr {$height - 0.2}]
        stub VDD $vdd_x [expr {$vdd_bus + 0.3}] 1.0
        stub VSS 0.5 $height 1.0
        stub VSS [mirror 0.5] $height 1.0
        stub OUTP $outp_x [expr {$prow_y + 0.9}]
        stub OUTN $outn_x [expr {$prow_y + 0.9}]
        stub VCM 12.0 [expr {$y_vcm + 0.16}]
        stub VBG 20.6 [expr {$y_vbg + 0.16}]
        stub VTAIL 14.0 [expr {$y_vtail + 0.16}]
        stub VCMC $muc_g [expr {$pgate + 0.16}]

        via1 [expr {$vdd_x - 0.25}] $vdd_bus
        via1 [expr {$vdd_x + 0.25}] $vdd_bus
        via1 0.5 $vss_top
        via1 [mirror 0.5] $vss_top
        via1 $outp_x [expr {$prow_y + 0.6}]
        via1 $outn_x [expr {$prow_y + 0.6}]
        via1 12.0 $y_vcm
        via1 20.6 $y_vbg
        via1 14.0 $y_vtail
        via1 $muc_g $pgate

        set ::cmfb_pins $pins
        set ::cmfb_size [list [format %.3f $width] [format %.3f $height]]
        select clear
    }
}

cmfb::build
