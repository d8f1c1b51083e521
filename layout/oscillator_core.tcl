random seed 1
units microns
drc off

proc draw_ring_stage {} {
    set old_units [units]
    units microns

    # paint a box on the left half and its mirror image about x = 22
    set pair {{layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
        box [expr {44 - $x2}] $y1 [expr {44 - $x1}] $y2
        paint $layer
    }}
    set full {{layer y1 y2} {
        box 0 $y1 44 $y2
        paint $layer
    }}

    # input pair, gates at the bottom, outputs on the inner strips
    foreach x {3.83 25.83} name {mn2 mn1} {
        box $x 6.625 $x 6.625
        magic::gencell sg13g2::sg13_lv_nmos $name w 2 l 0.4 nf 18 topc 0 botc 1 guard 0 \
            viasrc 20 viadrn 0 viagate 0 conn_gates 1 doports 0
    }

    # tail, two rows of 18 fingers sharing one row of gate contacts
    box 9.43 9.82 9.43 9.82
    magic::gencell sg13g2::sg13_lv_nmos mt_lower w 2 l 1 nf 18 topc 1 botc 0 guard 0 \
        viasrc 0 viadrn 100 viagate 0 conn_gates 1 doports 0
    box 9.43 12.07 9.43 12.07
    magic::gencell sg13g2::sg13_lv_nmos mt_upper w 2 l 1 nf 18 topc 0 botc 1 guard 0 \
        viasrc 0 viadrn 100 viagate 0 conn_gates 1 doports 0

    # loads: coupling, diode and cross-coupled pmos, cross pair nearest the axis
    foreach {name x w} {mc2 7.88 2.12 mc1 36.12 2.12 md2 11 2.83 md1 33 2.83 \
                        mx2 19.6 2.83 mx1 24.4 2.83} {
        box [expr {$x - 1.21}] 2.09 [expr {$x - 1.21}] 2.09
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.37 nf 2 topc 1 botc 0 guard 0 \
            viasrc 20 viadrn 0 viagate 0 conn_gates 1 doports 0
    }

    # wells and taps
    box 1 1 43 5.9
    paint nwell
    box 1.3 1.3 42.7 1.9
    paint nsd
    box 1.37 1.37 42.63 1.83
    paint nsc
    box 1.3 15.8 42.7 16.4
    paint psd
    box 1.37 15.87 42.63 16.33
    paint psc

    # vdd: metal1 strap over the ntap, metal3 rail, pads between the pin stubs
    apply $full m1 1.3 1.9
    apply $full m3 0.4 2.0
    foreach {x1 x2} {1.4 3.4 6.4 10.0 12.0 21.6} {
        apply $pair m2 $x1 1.3 $x2 1.9
        apply $pair via1 [expr {$x1 + 0.05}] 1.4 [expr {$x2 - 0.05}] 1.8
        apply $pair via2 [expr {$x1 + 0.05}] 1.4 [expr {$x2 - 0.05}] 1.8
    }
    foreach x {7.88 11 19.6} {
        apply $pair m1 [expr {$x - 0.88}] 1.85 [expr {$x - 0.62}] 2.5
        apply $pair m1 [expr {$x + 0.62}] 1.85 [expr {$x + 0.88}] 2.5
    }

    # vss: metal1 strap over the ptap, metal2 plate, metal3 rail
    apply $full m1 15.7 16.5
    box 1.4 15.7 42.6 16.5
    paint m2
    box 1.5 15.8 42.5 16.4
    paint via1
    paint via2
    apply $full m3 15.6 17.2

    # tail source straps, one over each vss strip of both rows
    for {set k 0} {$k <= 18} {incr k 2} {
        set x [expr {9.58 + 1.38 * $k}]
        box [expr {$x - 0.15}] 10.1 [expr {$x + 0.15}] 16.5
        paint m2
    }

    # tail node: bar under the tail, bar over it, joined at both ends
    box 3.85 9.2 40.15 9.8
    paint m1
    box 8.1 14.65 35.9 15.25
    paint m1
    for {set k 0} {$k <= 18} {incr k 2} {
        apply $pair m1 [expr {3.83 + 0.02 + 0.78 * $k}] 8.9 [expr {3.83 + 0.28 + 0.78 * $k}] 9.3
    }
    for {set k 1} {$k <= 18} {incr k 2} {
        set x [expr {9.58 + 1.38 * $k}]
        box [expr {$x - 0.13}] 9.7 [expr {$x + 0.13}] 10.1
        paint m1
        box [expr {$x - 0.13}] 14.3 [expr {$x + 0.13}] 14.7
        paint m1
    }
    apply $pair m2 8.1 9.2 9.0 15.25
    apply $pair via1 8.2 9.3 8.9 9.7
    apply $pair via1 8.2 14.75 8.9 15.15

    # vbn: shared gate bar up to the metal3 rail, two taps either side of the axis
    apply $full m3 11.92 12.52
    apply $pair m1 21.11 12.02 21.51 12.42
    apply $pair via1 21.21 12.12 21.41 12.32
    apply $pair m2 21.11 12.02 21.51 12.42
    apply $pair via2 21.21 12.12 21.41 12.32

    # output node: drain verticals, bar over the input pair, diode strap
    apply $pair m2 4.61 7.85 19.75 8.15
    apply $pair m2 7.73 3.2 8.03 8.15
    apply $pair m2 19.45 3.5 19.75 8.15
    apply $pair m2 10.75 0 11.25 8.15
    apply $pair m1 10.87 5.1 11.13 5.46

    # cross pair gates; the two wires cross the axis at different heights,
    # so the gate risers differ by 0.41 um of metal1
    box 18.85 5.37 19.15 5.96
    paint m1
    box 18.85 5.75 24.55 5.96
    paint m1
    box 24.3 5.755 24.5 5.955
    paint via1
    box 24.85 5.37 25.15 6.37
    paint m1
    box 19.45 6.16 25.15 6.37
    paint m1
    box 19.5 6.165 19.7 6.365
    paint via1

    # stack from the output bar up to the topmetal1 column
    apply $pair m2 10.69 7.69 11.31 8.31
    foreach cut {via2 via3 via4} metal {m3 m4 m5} {
        apply $pair $metal 10.69 7.69 11.31 8.31
        apply $pair $cut 10.74 7.74 11.26 8.26
    }
    apply $pair via5 10.69 7.69 11.31 8.31
    apply $pair m6 10 0 12 17.6

    # pin stubs and gate taps: inn/inp on the input pair, pcn/pcp on the coupling pmos
    apply $pair m2 4.05 0 4.55 6.85
    apply $pair m1 4.1 6.45 4.5 6.855
    apply $pair via1 4.2 6.55 4.4 6.75
    apply $pair m2 5.35 0 5.85 4.95
    apply $pair m1 5.4 4.6 5.8 4.9
    apply $pair m1 5.4 4.66 7.2 4.82
    apply $pair via1 5.5 4.65 5.7 4.85

    units {*}$old_units
}

proc draw_varactor_pair {} {
    set width 44.0
    set height 20.0
    units microns

    # node a's half, mirrored about x = 22 for node b
    foreach side {a b} {
        set flip [expr {$side eq "b"}]
        set place [list {flip x center} {expr {$flip ? 44.0 - $x - 2 * $center : $x}}]
        set rect [list {flip layer x1 y1 x2 y2} {
            if {$flip} {lassign [list [expr {44.0 - $x2}] [expr {44.0 - $x1}]] x1 x2}
            box ${x1}um ${y1}um ${x2}um ${y2}um
            paint $layer
        }]
        set name [string toupper $side]

        # coupling caps, top plate on the node column
        box [apply $place $flip 2.4 8.6]um 0.4um [apply $place $flip 2.4 8.6]um 0.4um
        magic::gencell sg13g2::cap_cmim XC${name}L w 16 l 9.5
        box [apply $place $flip 2.4 8.6]um 11.9um [apply $place $flip 2.4 8.6]um 11.9um
        magic::gencell sg13g2::cap_cmim XC${name}H w 16 l 6.5

        # gate bias resistors, low one outside, high one inside
        foreach {suffix x} {L 1.6 H 15.3} {
            box [apply $place $flip $x 0.81]um 4.4um [apply $place $flip $x 0.81]um 4.4um
            magic::gencell sg13g2::rhigh XR${name}${suffix} w 0.5 l 5 bar 0
        }

        # varactors
        # the rf device is used because the plain one with top-only gate contacts breaks pSD.j.
        # its guard ring is left open on top so that the gate leaves on metal1.
        foreach {suffix x} {L 3.9 H 9.6} {
            box [apply $place $flip $x 2.53]um 7.4um [apply $place $flip $x 2.53]um 7.4um
            magic::gencell sg13g2::sg13_lv_rfnmos XMV${name}${suffix} \
                w [expr {$suffix eq "L" ? 0.875 : 0.625}] l 0.5 nf 4 viagate 0 gtc 0 full_metal 0
            # source and drain fingers tied on metal2, since the short high fingers alone miss M2 area
            apply $rect $flip m2 [expr {$x + 0.67}] 8.1 [expr {$x + 4.39}] 8.5
            foreach finger {0 1 2 3 4} {
                set x1 [expr {$x + 0.67 + 0.88 * $finger}]
                apply $rect $flip via2 $x1 8.1 [expr {$x1 + 0.2}] 8.5
            }
        }

        # gate_low: resistor top to varactor gate, up to the low cap's plate
        # the plate vias land in the bottom plate's margin, clear of the MIM.
        apply $rect $flip m1 4.18 9.01 4.48 10.81
        apply $rect $flip via1 4.13 10.41 4.53 10.81
        apply $rect $flip m2 2.23 10.45 4.53 10.81
        apply $rect $flip m2 4.13 10.41 4.53 11.05
        foreach via {via2 via3 via4} {apply $rect $flip $via 4.13 10.65 4.53 11.05}

        # gate_high: same, then up past the gap to the high cap's plate
        apply $rect $flip m1 14.08 8.76 14.38 10.81
        apply $rect $flip via1 14.03 10.41 14.43 10.81
        apply $rect $flip m2 14.03 10.45 16.29 10.81
        apply $rect $flip m2 14.03 10.41 14.43 12.4
        foreach via {via2 via3 via4} {apply $rect $flip $via 14.03 12.0 14.43 12.4}

        # bias feeds
        apply $rect $flip via2 2.23 4.95 2.59 5.35
        apply $rect $flip m2 15.93 3.1 16.29 5.335
        apply $rect $flip via2 15.93 3.3 16.29 3.7

        # guard rings strapped together and dropped to vss
        apply $rect $flip m1 3.14 7.9 3.98 8.4
        apply $rect $flip m1 8.88 7.9 9.68 8.4
        apply $rect $flip m1 14.58 7.9 15.38 8.4
        foreach x {1.7 15.25} {
            apply $rect $flip m1 $x 4.0 [expr {$x + 0.4}] 4.48
            apply $rect $flip via1 $x 4.0 [expr {$x + 0.4}] 4.4
            apply $rect $flip m2 $x 1.8 [expr {$x + 0.4}] 4.4
            apply $rect $flip via2 $x 1.8 [expr {$x + 0.4}] 2.2
        }
    }

    # rails
    foreach {y1 y2} {1.6 2.4  3.1 3.9  4.75 5.55  8.03 8.83} {
        box 0um ${y1}um ${width}um ${y2}um
        paint m3
    }

    # node columns
    foreach x {10.0 32.0} {
        box ${x}um 0um [expr {$x + 2.0}]um ${height}um
        paint m6
    }
}

proc draw_cap_bank {} {
    set width 44.0
    set height 35.85

    # node a on the left half, node b drawn as its mirror image about x = 22
    set paint2 {{layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
        box [expr {44.0 - $x2}]um ${y1}um [expr {44.0 - $x1}]um ${y2}um
        paint $layer
    }}

    # rails
    foreach {y1 y2} {0.4 1.2  1.5 1.9  2.2 2.6  2.9 3.3  3.6 4.0  4.3 4.7  5.0 5.4  5.7 6.5} {
        box 0um ${y1}um ${width}um ${y2}um
        paint m3
    }
    set rail_center {1.7 2.4 3.1 3.8 4.5 5.2}

    # node columns
    foreach x {10.0 32.0} {
        box ${x}um 0um [expr {$x + 2.0}]um ${height}um
        paint m6
    }

    # substrate tie under the vss rail, nwell tie above the pmos row
    box 1.05um 5.75um 42.95um 6.45um
    paint psd
    box 1.15um 5.85um 42.85um 6.35um
    paint psc
    box 1.05um 5.8um 42.95um 6.4um
    paint m1
    box 1.05um 8.95um 42.95um 11.45um
    paint nwell
    box 1.3um 10.55um 42.7um 11.2um
    paint nsd
    box 1.4um 10.65um 42.6um 11.1um
    paint nsc
    box 1.3um 10.6um 42.7um 11.15um
    paint m1
    box 21.9um 0.55um 22.1um 11.03um
    paint m2
    box 21.9um 10.78um 22.1um 10.98um
    paint via1
    box 21.9um 0.7um 22.1um 0.9um
    paint via2

    # per bit: fingers, finger width, gate track x, riser x, cap side, cap corner
    set bits {
        0 1 0.33  5.40  6.46  2.11  4.26 11.40
        1 1 0.66  3.85  4.135 3.08  3.29 15.31
        2 1 1.32  6.95  7.25  4.36  2.01 20.19
        3 2 1.32  1.80  1.90  6.16  0.40 26.35
        4 4 1.32 13.60 15.05  8.72  9.20 25.53
        5 8 1.32  8.50 12.24 12.33  8.17 11.40
    }
    set diff_bottom 7.3
    set pmos_y 9.6
    set join_y1 8.9
    set join_y2 9.2

    foreach {bit nf w gate_x riser_x side cap_x cap_y} $bits {
        foreach node {a b} {
            if {$node eq "a"} {
                lassign [list ma$bit mp$bit ca$bit] dev_n dev_p dev_c
            } else {
                lassign [list mb$bit mq$bit cb$bit] dev_n dev_p dev_c
            }

            # switch, gate contacts toward the rails only
            set col0 [expr {$gate_x + 0.5}]
            set span [expr {$nf * 0.51 + 0.3}]
            set left [expr {$col0 - 0.15}]
            if {$node eq "b"} {set left [expr {44.0 - $left - $span}]}
            box ${left}um [expr {$diff_bottom - 0.37}]um ${left}um [expr {$diff_bottom - 0.37}]um
            magic::gencell sg13g2::sg13_lv_nmos $dev_n w $w l 0.13 nf $nf \
                topc 0 botc 1 viagate 0

            # keeper, gate contact toward the switch
            set left [expr {$gate_x - 0.745}]
            if {$node eq "b"} {set left [expr {44.0 - $left - 1.49}]}
            box ${left}um [expr {$pmos_y - 0.52}]um ${left}um [expr {$pmos_y - 0.52}]um
            magic::gencell sg13g2::sg13_lv_pmos $dev_p w 0.15 l 0.13 nf 1 \
                topc 0 botc 1 viagate 0

            # cap, corner at its metal5 plate
            set left $cap_x
            if {$node eq "b"} {set left [expr {44.0 - $left - $side - 1.2}]}
            box ${left}um ${cap_y}um ${left}um ${cap_y}um
            magic::gencell sg13g2::cap_cmim $dev_c w $side l $side
        }

        # source and drain columns
        set last_drain 0
        set diff_mid [expr {$diff_bottom + $w / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$gate_x + 0.5 + 0.51 * $i}]
            if {$w < 1.0} {
                # the kit draws too little metal1 on a narrow finger
                apply $paint2 m1 [expr {$x - 0.1}] $diff_mid [expr {$x + 0.1}] 8.3
            }
            if {($nf == 1 && $i == 0) || ($nf > 1 && $i % 2 == 1)} {
                apply $paint2 m2 [expr {$x - 0.1}] $diff_mid [expr {$x + 0.1}] $join_y2
                apply $paint2 via2 [expr {$x - 0.1}] 8.95 [expr {$x + 0.1}] 9.15
                set last_drain $x
            } else {
                apply $paint2 m2 [expr {$x - 0.1}] 5.8 [expr {$x + 0.1}] $diff_mid
                apply $paint2 via1 [expr {$x - 0.1}] 5.85 [expr {$x + 0.1}] 6.05
                apply $paint2 via2 [expr {$x - 0.1}] 6.15 [expr {$x + 0.1}] 6.35
            }
        }

        # gates of switch and keeper down to the bit rail
        set last_gate [expr {$gate_x + 0.5 + 0.255 + 0.51 * ($nf - 1)}]
        apply $paint2 m1 [expr {$gate_x - 0.15}] 6.95 [expr {$last_gate + 0.215}] 7.16
        apply $paint2 via1 [expr {$gate_x - 0.1}] 6.955 [expr {$gate_x + 0.1}] 7.155
        set rail_y [lindex $rail_center $bit]
        apply $paint2 m2 [expr {$gate_x - 0.1}] [expr {$rail_y - 0.15}] [expr {$gate_x + 0.1}] 9.23
        apply $paint2 via2 [expr {$gate_x - 0.1}] [expr {$rail_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$rail_y + 0.1}]
        apply $paint2 m1 [expr {$gate_x - 0.15}] 8.93 [expr {$gate_x + 0.15}] 9.31
        apply $paint2 via1 [expr {$gate_x - 0.1}] 8.98 [expr {$gate_x + 0.1}] 9.18

        # keeper source up to the node bus, drain down to the switch-side join
        apply $paint2 m1 [expr {$gate_x - 0.385}] 9.5 [expr {$gate_x - 0.185}] 10.2
        apply $paint2 m1 [expr {$gate_x + 0.185}] 9.5 [expr {$gate_x + 0.385}] 10.2
        apply $paint2 m2 [expr {$gate_x - 0.405}] 9.45 [expr {$gate_x - 0.165}] 10.3
        apply $paint2 via2 [expr {$gate_x - 0.385}] 10.03 [expr {$gate_x - 0.185}] 10.23
        apply $paint2 m2 [expr {$gate_x + 0.165}] 9.45 [expr {$gate_x + 0.405}] 10.2
        apply $paint2 via2 [expr {$gate_x + 0.185}] 9.52 [expr {$gate_x + 0.385}] 9.72
        apply $paint2 m3 [expr {$gate_x + 0.185}] $join_y1 [expr {$gate_x + 0.385}] 9.77

        # switch-side join and riser to the bottom plate
        set x1 [expr {min($gate_x + 0.185, $riser_x - 0.15)}]
        set x2 [expr {max($last_drain + 0.15, $riser_x + 0.15)}]
        apply $paint2 m3 $x1 $join_y1 $x2 $join_y2
        apply $paint2 via3 [expr {$riser_x - 0.1}] 8.95 [expr {$riser_x + 0.1}] 9.15
        apply $paint2 m4 [expr {$riser_x - 0.1}] $join_y1 [expr {$riser_x + 0.1}] [expr {$cap_y + 0.35}]
        apply $paint2 via4 [expr {$riser_x - 0.1}] [expr {$cap_y + 0.1}] [expr {$riser_x + 0.1}] [expr {$cap_y + 0.3}]
    }

    # node bus over the keeper sources, dropped from the column
    apply $paint2 m3 1.365 10.0 13.465 10.3
    apply $paint2 m4 10.6 9.95 11.4 10.35
    apply $paint2 via3 10.7 10.05 10.9 10.25
    apply $paint2 via4 11.1 10.05 11.3 10.25
    apply $paint2 m5 10.4 9.95 11.6 11.15
    apply $paint2 via5 10.55 10.1 11.45 11.0

    # top plates that miss the column are joined to it on TopMetal1
    # each fill spans the whole plate height to avoid TM1 notches
    apply $paint2 m6 6.77 12.2 8.97 13.91
    apply $paint2 m6 6.77 16.11 8.97 18.79
    apply $paint2 m6 6.77 20.99 10.0 24.95
    apply $paint2 m6 6.96 27.15 10.0 32.91
}

proc draw_combiner {} {
    set rect {{layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}}
    # gencell puts the bounding box corner at the box, so callers subtract
    # each device's offset from its centre (1.99/1.275 for the 6-finger pmos)
    set place {{name device w nf x y args} {
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::$device $name w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$args
    }}

    set width 19.2
    set height 11.6
    set pitch 5.0
    set load_x 2.02
    set nmos_y 4.3
    set pmos_y 7.3

    # rails, metal1 under metal3
    foreach {net y1 y2} {vss 0 3.0 vdd 8.6 11.6} {
        apply $rect m1 0 $y1 $width $y2
        apply $rect m3 0 $y1 $width $y2
    }
    apply $rect psd 1.4 1.2 17.8 2.2
    apply $rect psc 1.55 1.35 17.65 2.05
    apply $rect nwell 1.05 6.085 17.99 10.55
    apply $rect nsd 1.4 9.25 17.6 10.25
    apply $rect nsc 1.55 9.4 17.45 10.1

    # rail stacks stay clear of the input and output stubs on metal2
    foreach {x1 x2} {0.5 2.7  4.4 7.7  9.4 12.7  14.4 18.7} {
        apply $rect m2 $x1 8.9 $x2 11.3
        apply $rect via1 [expr {$x1 + 0.1}] 9.0 [expr {$x2 - 0.1}] 11.2
        apply $rect via2 [expr {$x1 + 0.1}] 9.0 [expr {$x2 - 0.1}] 11.2
    }
    foreach {x1 x2} {0.5 10.2  11.8 18.7} {
        apply $rect m2 $x1 0.3 $x2 2.7
        apply $rect via1 [expr {$x1 + 0.1}] 0.4 [expr {$x2 - 0.1}] 2.6
        apply $rect via2 [expr {$x1 + 0.1}] 0.4 [expr {$x2 - 0.1}] 2.6
    }

    # input inverters a, b and c, identical copies one pitch apart
    foreach input {a b c} index {0 1 2} {
        set x [expr {6.0 + $index * $pitch}]
        set stub [expr {$x - 2.76}]
        apply $place mp$input sg13_lv_pmos 2 6 [expr {$x - 1.99}] [expr {$pmos_y - 1.275}] topc 0 botc 1
        apply $place mn$input sg13_lv_nmos 2 3 [expr {$x - 0.915}] [expr {$nmos_y - 1.275}] topc 1 botc 0

        foreach offset {-1.53 -0.51 0.51 1.53} {
            apply $rect m1 [expr {$x + $offset - 0.13}] 8.0 [expr {$x + $offset + 0.13}] 8.8
        }
        foreach offset {-0.765 0.255} {
            apply $rect m1 [expr {$x + $offset - 0.13}] 2.9 [expr {$x + $offset + 0.13}] 3.5
        }

        apply $rect m1 $stub 5.345 [expr {$x + 1.53}] 6.255
        apply $rect m2 $stub 5.345 [expr {$stub + 0.6}] $height
        apply $rect via1 [expr {$stub + 0.1}] 5.45 [expr {$stub + 0.5}] 6.15

        apply $rect m2 [expr {$x - 1.2}] 7.0 [expr {$x + 1.2}] 7.7
        foreach offset {-1.02 0 1.02} {
            apply $rect via1 [expr {$x + $offset - 0.1}] 7.1 [expr {$x + $offset + 0.1}] 7.6
        }
        apply $rect m2 [expr {$x - 0.2}] 4.2 [expr {$x + 0.2}] 7.7
        foreach offset {-0.255 0.765} {
            apply $rect via1 [expr {$x + $offset - 0.1}] 4.3 [expr {$x + $offset + 0.1}] 4.8
        }
    }

    # load inverter, its gate on y
    apply $place mpl sg13_lv_pmos 1.2 2 [expr {$load_x - 0.97}] [expr {$pmos_y - 0.4 - 0.875}] topc 0 botc 1
    apply $place mnl sg13_lv_nmos 1.2 1 [expr {$load_x - 0.405}] [expr {$nmos_y + 0.4 - 0.875}] topc 1 botc 0
    foreach offset {-0.51 0.51} {
        apply $rect m1 [expr {$load_x + $offset - 0.13}] 7.4 [expr {$load_x + $offset + 0.13}] 8.8
    }
    apply $rect m1 [expr {$load_x - 0.385}] 2.9 [expr {$load_x - 0.125}] 4.2
    apply $rect m1 [expr {$load_x - 0.51}] 5.345 [expr {$load_x + 0.51}] 6.255
    apply $rect m2 [expr {$load_x - 0.2}] 4.2 [expr {$load_x + 0.2}] 7.5
    apply $rect via1 [expr {$load_x - 0.1}] 6.6 [expr {$load_x + 0.1}] 7.4
    apply $rect via1 [expr {$load_x - 0.1}] 5.45 [expr {$load_x + 0.1}] 6.15
    apply $rect via1 [expr {$load_x + 0.155}] 4.3 [expr {$load_x + 0.355}] 4.8

    # output bus over the nmos row, stub down under inverter b
    apply $rect m2 [expr {$load_x - 0.4}] 4.2 17.0 4.9
    apply $rect m2 10.7 0 11.3 4.9
}

proc draw_guard {x1 y1 x2 y2} {
    set rect {{layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}}

    # four sides outside the box, 1.5 um wide, contacted under metal1
    set ring 1.5
    set sides [list \
        [expr {$x1 - $ring}] [expr {$y1 - $ring}] [expr {$x2 + $ring}] $y1 \
        [expr {$x1 - $ring}] $y2 [expr {$x2 + $ring}] [expr {$y2 + $ring}] \
        [expr {$x1 - $ring}] $y1 $x1 $y2 \
        $x2 $y1 [expr {$x2 + $ring}] $y2]
    foreach {left bottom right top} $sides {
        apply $rect psd $left $bottom $right $top
        apply $rect m1 $left $bottom $right $top
    }
    set inset 0.2
    foreach {left bottom right top} [list \
        [expr {$x1 - $ring + $inset}] [expr {$y1 - $ring + $inset}] [expr {$x2 + $ring - $inset}] [expr {$y1 - $inset}] \
        [expr {$x1 - $ring + $inset}] [expr {$y2 + $inset}] [expr {$x2 + $ring - $inset}] [expr {$y2 + $ring - $inset}] \
        [expr {$x1 - $ring + $inset}] [expr {$y1 - $inset}] [expr {$x1 - $inset}] [expr {$y2 + $inset}] \
        [expr {$x2 + $inset}] [expr {$y1 - $inset}] [expr {$x2 + $ring - $inset}] [expr {$y2 + $inset}]] {
        apply $rect psc $left $bottom $right $top
    }
}

# tile sizes, stage pins and shared rails as the procs above draw them
set stage_height 17.6
set varactor_height 20.0
set bank_height 35.85
set stage_pins {outp 10.75 11.25 outn 32.75 33.25 inp 39.45 39.95 inn 4.05 4.55 pcp 38.15 38.65 pcn 5.35 5.85}
set rails {
    ring_stage vdd m3 0.4 2.0  ring_stage vbn m3 11.92 12.52  ring_stage vss m3 15.6 17.2
    varactor_pair vss m3 1.60 2.40  varactor_pair vvar_high m3 3.10 3.90
    varactor_pair vvar_low m3 4.75 5.55  varactor_pair vctrl m3 8.03 8.83
    cap_bank vdd m3 0.40 1.20  cap_bank b0 m3 1.50 1.90  cap_bank b1 m3 2.20 2.60  cap_bank b2 m3 2.90 3.30
    cap_bank b3 m3 3.60 4.00  cap_bank b4 m3 4.30 4.70  cap_bank b5 m3 5.00 5.40  cap_bank vss m3 5.70 6.50
}

set rect {{layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}}
set slice 44.0

# tiles
foreach tile {ring_stage varactor_pair cap_bank combiner} {
    load core_$tile
    draw_$tile
}
load oscillator_core

# slices side by side; in this order each node of ring a spans as many slices as its
# counterpart in ring b (000 and 090, 060 and 150, 120 and 030), so both rings carry the same wiring
set order {a1 b1 a2 b3 a3 b2}
set stages {
    a1 {ring000 ring180 ring300 ring120 ring270 ring090}
    b1 {ring030 ring210 ring330 ring150 ring300 ring120}
    a2 {ring060 ring240 ring000 ring180 ring330 ring150}
    b2 {ring090 ring270 ring030 ring210 ring000 ring180}
    a3 {ring120 ring300 ring060 ring240 ring030 ring210}
    b3 {ring150 ring330 ring090 ring270 ring060 ring240}
}
foreach name $order {
    set x [expr {[lsearch $order $name] * $slice}]
    set y 0.0
    foreach {tile height} [list ring_stage $stage_height varactor_pair $varactor_height cap_bank $bank_height] {
        box ${x}um ${y}um ${x}um ${y}um
        getcell core_$tile
        set y [expr {$y + $height}]
    }
}
set top [expr {$stage_height + $varactor_height + $bank_height}]
set right [expr {[llength $order] * $slice}]

# ring-node bus under the stages: partners side by side between vss shields
# counterparts in the two rings on neighbouring tracks
set pairs {{ring000 ring180} {ring090 ring270} {ring060 ring240} {ring150 ring330} {ring120 ring300} {ring030 ring210}}
set pitch 2.2
set line 0.6
set y [expr {-1.5}]
set shields {}
set track [dict create]
foreach pair $pairs {
    lappend shields $y
    foreach node $pair {
        set y [expr {$y - $pitch}]
        dict set track $node $y
    }
    set y [expr {$y - $pitch}]
}
lappend shields $y
set bus_bottom [expr {$y - $line}]

# each pair's span: the slices that drive or take it
set span [dict create]
foreach name $order {
    set x [expr {[lsearch $order $name] * $slice}]
    foreach node [dict get $stages $name] {
        if {![dict exists $span $node]} {dict set span $node [list $x $x]}
        lassign [dict get $span $node] low high
        dict set span $node [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}
foreach node [dict keys $track] {
    set y [dict get $track $node]
    lassign [dict get $span $node] low high
    apply $rect m3 [expr {$low + 1.0}] [expr {$y - $line}] [expr {$high + $slice - 1.0}] $y
    box [expr {$low + 1.0}]um [expr {$y - $line}]um [expr {$low + 1.6}]um ${y}um
    label $node c m3
}
foreach y $shields {
    lappend rails bus vss m3 [expr {$y - $line}] $y
}

# stage pins down to their tracks
foreach name $order {
    set x [expr {[lsearch $order $name] * $slice}]
    foreach {pin x1 x2} $stage_pins node [dict get $stages $name] {
        set y [dict get $track $node]
        apply $rect m2 [expr {$x + $x1}] [expr {$y - $line}] [expr {$x + $x2}] 0
        apply $rect via2 [expr {$x + $x1 + 0.1}] [expr {$y - $line + 0.1}] [expr {$x + $x2 - 0.1}] [expr {$y - 0.1}]
    }
}

# combiners under the middle slices, risers on metal4 up to their tracks
set combiners {comb90 {ring030 ring150 ring270} comb0 {ring000 ring120 ring240}
               comb270 {ring090 ring210 ring330} comb180 {ring060 ring180 ring300}}
set comb_width 19.2
set comb_height 11.6
set comb_y [expr {$bus_bottom - 4.0 - $comb_height}]
set comb_x [expr {2 * $slice}]
set index 0
foreach {output inputs} $combiners {
    set x [expr {$comb_x + $index * 22.0}]
    box ${x}um ${comb_y}um ${x}um ${comb_y}um
    getcell core_combiner
    foreach stub {3.24 8.24 13.24} node $inputs {
        set x1 [expr {$x + $stub}]
        set x2 [expr {$x1 + 0.6}]
        set ceiling [expr {$comb_y + $comb_height}]
        set y [dict get $track $node]
        apply $rect m2 $x1 $ceiling $x2 [expr {$ceiling + 1.2}]
        apply $rect m3 [expr {$x1 - 0.1}] [expr {$ceiling + 0.4}] [expr {$x2 + 0.1}] [expr {$ceiling + 1.2}]
        apply $rect via2 [expr {$x1 + 0.1}] [expr {$ceiling + 0.5}] [expr {$x2 - 0.1}] [expr {$ceiling + 1.1}]
        apply $rect via3 [expr {$x1 + 0.1}] [expr {$ceiling + 0.5}] [expr {$x2 - 0.1}] [expr {$ceiling + 1.1}]
        apply $rect m4 $x1 [expr {$ceiling + 0.4}] $x2 $y
        apply $rect via3 [expr {$x1 + 0.1}] [expr {$y - $line + 0.1}] [expr {$x2 - 0.1}] [expr {$y - 0.1}]
    }
    apply $rect m2 [expr {$x + 10.7}] [expr {$comb_y - 2.0}] [expr {$x + 11.3}] $comb_y
    box [expr {$x + 10.7}]um [expr {$comb_y - 2.0}]um [expr {$x + 11.3}]um [expr {$comb_y - 1.4}]um
    label $output c m2
    incr index
}

# supply straps on metal4 at both ends; every supply rail runs out to them
set bottom [expr {$comb_y - 3.0}]
set straps {vss {-8.0 -4.0} vdd {-14.0 -10.0}}
dict set straps vss_right [list [expr {$right + 4.0}] [expr {$right + 8.0}]]
dict set straps vdd_right [list [expr {$right + 10.0}] [expr {$right + 14.0}]]
foreach {strap x} $straps {
    apply $rect m4 [lindex $x 0] $bottom [lindex $x 1] $top
}
lappend rails combiner vss m3 [expr {$comb_y}] [expr {$comb_y + 3.0}] combiner vdd m3 [expr {$comb_y + 8.6}] [expr {$comb_y + 11.6}]
set base [dict create ring_stage 0.0 varactor_pair $stage_height cap_bank [expr {$stage_height + $varactor_height}] combiner 0.0 bus 0.0]
foreach {tile net layer y1 y2} $rails {
    set y1 [expr {[dict get $base $tile] + $y1}]
    set y2 [expr {[dict get $base $tile] + $y2}]
    if {$net in {vdd vss}} {
        apply $rect m3 -14.0 $y1 [expr {$right + 14.0}] $y2
        foreach strap [list $net ${net}_right] {
            lassign [dict get $straps $strap] x1 x2
            apply $rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        }
    } else {
        apply $rect m3 -20.0 $y1 0.0 $y2
        box -20.0um ${y1}um -19.4um ${y2}um
        label $net c m3
    }
}
foreach net {vdd vss} {
    lassign [dict get $straps $net] x1 x2
    box ${x1}um ${bottom}um ${x2}um [expr {$bottom + 1.0}]um
    label $net c m4
}

# guard ring, tied to vss at the foot of the strap
draw_guard -22.0 [expr {$bottom - 1.0}] [expr {$right + 16.0}] [expr {$top + 1.0}]
lassign [dict get $straps vss] x1 x2
set y1 [expr {$bottom - 2.5}]
set y2 [expr {$bottom - 1.0}]
apply $rect m4 $x1 $y1 $x2 $bottom
foreach {layer via} {m2 via1 m3 via2} {
    apply $rect $layer $x1 $y1 $x2 $y2
    apply $rect $via [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
apply $rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]

gds write oscillator_core_magic.gds
puts "core drawn"
quit -noprompt
