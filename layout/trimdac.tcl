namespace eval trimdac {
    # SIZES FROM THE SCHEMATIC (w is the total width, ng its fingers)
    variable unit_w 0.5
    variable unit_l 8
    variable group_size {1 2 4 8 16}
    variable reference_copies 16
    variable switch_w 0.5
    variable switch_l 0.5
    variable divider_units 36
    variable tap_units 2            ;# units between VREF and VTAP
    variable resistor_w 0.5
    variable resistor_l 48
    variable filter_w 0.15
    variable filter_l 30
    variable cap_side 57.7
    variable tail_w 10
    variable tail_l 0.5
    variable tail_ng 2
    variable replica_w 45
    variable replica_l 1
    variable replica_ng 8
    variable mirror_w 6             ;# MNA, MNB
    variable mirror_l 8
    variable difference_w 4.4       ;# MND, MNE
    variable difference_l 8
    variable casdiode_w 1.12
    variable casdiode_l 2
    variable casfoot_w 0.62
    variable casfoot_l 8
    variable cascode_w 8
    variable cascode_l 2
    variable casbias_w 0.5
    variable casbias_l 1
    variable pull_w 0.5             ;# MPDREF, MPDCASCODE, MPDREPLICAA, MPDREPLICAB, MWAKERESET
    variable pull_l 0.5
    variable charge_w 0.5           ;# MWAKECHARGE
    variable charge_l 1
    variable timer_w 8              ;# MWAKECAP
    variable timer_l 16
    variable refresh_w 4            ;# MREFRESH
    variable refresh_l 0.5

    # FLOORPLAN
    variable split 2                ;# pieces each mirror device is drawn in
    variable margin 1.5
    variable unit_pitch 1.5
    variable slice_pitch 3.84       ;# two NOR2 cells
    variable resistor_pitch 0.98    ;# the generator's own pitch for nx
    variable rail_y 3.0             ;# gate row VSS rail
    variable switch_y 8.6
    variable column_y 10.0          ;# first place of the unit array
    variable divider_x 3.5
    variable divider_y 4.5

    # set by plan
    variable plan {}
    variable ox 0
    variable oy 0
    variable ports {}
}

# DRAWING HELPERS
proc trimdac::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc trimdac::rect {layer x0 y0 x1 y1} {
    variable ox
    variable oy
    box values [snap [expr {$ox + $x0}]]um [snap [expr {$oy + $y0}]]um \
        [snap [expr {$ox + $x1}]]um [snap [expr {$oy + $y1}]]um
    paint $layer
}

# Cut box with metal 0.05 um past it along one axis.  Centre and half size
# are snapped apart, so that rounding never takes the room of a cut.
proc trimdac::via {level x0 y0 x1 y1 {horizontal 1}} {
    set cx [snap [expr {($x0 + $x1) / 2.0}]]
    set cy [snap [expr {($y0 + $y1) / 2.0}]]
    set hx [snap [expr {($x1 - $x0) / 2.0}]]
    set hy [snap [expr {($y1 - $y0) / 2.0}]]
    set x0 [expr {$cx - $hx}]
    set x1 [expr {$cx + $hx}]
    set y0 [expr {$cy - $hy}]
    set y1 [expr {$cy + $hy}]
    set below [expr {$level == 1 ? "m1" : "m$level"}]
    set above m[expr {$level + 1}]
    if {$horizontal} {
        rect $below [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
        rect $above [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    } else {
        rect $below $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
        rect $above $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    }
    if {$level == 1} {
        rect m1 [expr {$x0 - 0.01}] [expr {$y0 - 0.01}] [expr {$x1 + 0.01}] [expr {$y1 + 0.01}]
    }
    rect via$level $x0 $y0 $x1 $y1
}

# one cut centred on (x, y)
proc trimdac::cut {level x y {horizontal 1}} {
    via $level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $horizontal
}

proc trimdac::stack {bottom top x0 y0 x1 y1} {
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x0 $y0 $x1 $y1
    }
}

# A wire that runs to the top or bottom edge; its piece in the margin is
# the connection rectangle.
proc trimdac::port {net layer x0 y0 x1 y1} {
    variable ox
    variable oy
    variable ports
    variable margin
    rect $layer $x0 $y0 $x1 $y1
    if {$y0 == 0} {
        set y1 $margin
    } else {
        set y0 [expr {$y1 - $margin}]
    }
    dict lappend ports $net [list $layer [snap [expr {$ox + $x0}]] [snap [expr {$oy + $y0}]] \
        [snap [expr {$ox + $x1}]] [snap [expr {$oy + $y1}]]]
}

# generated device centred on (x, y), instance d_NAME
proc trimdac::device {type name x y args} {
    variable ox
    variable oy
    box values 0 0 0 0
    magic::gencell sg13g2::$type d_$name {*}$args
    select cell d_$name
    lassign [box values] x0 y0 x1 y1
    set dx [snap [expr {$ox + $x - ($x0 + $x1) / 2.0}]]
    set dy [snap [expr {$oy + $y - ($y0 + $y1) / 2.0}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# one finger; drain on the left unless flipped
proc trimdac::mos {type name x y w l {flip 0} args} {
    device $type $name $x $y w $w l $l nf 1 guard 0 doports 0 {*}$args
    if {$flip} {
        select cell d_$name
        sideways
        select clear
    }
}

proc trimdac::tie {kind x0 y0 x1 y1} {
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] \
        [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
}

# metal1 over a finger's gate contacts and one end, tying the gate to it
proc trimdac::tie_gate {x y w l side} {
    set x0 [expr {$x + $side * ($l / 2.0 - 0.2)}]
    set x1 [expr {$x + $side * ($l / 2.0 + 0.34)}]
    set h [expr {$w / 2.0 + 0.325}]
    rect m1 [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
}

proc trimdac::extent {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc trimdac::get {key} {
    variable plan
    return [dict get $plan $key]
}

# UNIT ARRAY ORDER
# Unit place p (1 to 31) goes to the group of its lowest set bit, so group 4
# takes every other place, group 3 every fourth and so on, and every group
# has its centroid in the middle.  The reference copies are spread evenly
# between them.  One entry a place, bottom to top: dummy, ref or the group.
proc trimdac::unit_order {} {
    variable group_size
    variable reference_copies
    set bits [llength $group_size]
    set units [expr {(1 << $bits) - 1}]
    set total [expr {$units + $reference_copies}]
    set refs {}
    for {set i 0} {$i < $reference_copies} {incr i} {
        lappend refs [expr {int(($i + 0.5) * $total / $reference_copies)}]
    }
    set order dummy
    set p 1
    for {set place 0} {$place < $total} {incr place} {
        if {$place in $refs} {
            lappend order ref
            continue
        }
        set group [expr {$bits - 1}]
        for {set q $p} {!($q & 1)} {set q [expr {$q >> 1}]} {
            incr group -1
        }
        lappend order $group
        incr p
    }
    lappend order dummy
    return $order
}

# MIRROR COLUMN ORDER
# {name w l role track gate y} bottom to top.  MNA/MNB and MND/MNE are each
# split in pieces run ABBA between dummies.  The PD pulls of the cascode gate
# and the replica drains sit on top.
proc trimdac::mirror_order {y} {
    variable mirror_w
    variable mirror_l
    variable difference_w
    variable difference_l
    variable split
    variable casdiode_w
    variable casdiode_l
    variable casfoot_w
    variable casfoot_l
    variable cascode_w
    variable cascode_l
    variable pull_w
    variable pull_l

    set pattern {}
    for {set i 0} {$i < 2 * $split} {incr i} {
        lappend pattern [expr {$i % 4 == 0 || $i % 4 == 3 ? 0 : 1}]
    }
    set entries {}
    foreach {names w l tracks gate dummy} [list \
            {MNA MNB} [expr {$mirror_w / double($split)}] $mirror_l {a b} a 0 \
            {MND MNE} [expr {$difference_w / double($split)}] $difference_l {b m} b 2] {
        lappend entries [list MNDUMMY$dummy $w $l dummy]
        set count {0 0}
        foreach p $pattern {
            lappend entries [list [lindex $names $p]_[lindex $count $p] $w $l unit [lindex $tracks $p] $gate]
            lset count $p [expr {[lindex $count $p] + 1}]
        }
        lappend entries [list MNDUMMY[expr {$dummy + 1}] $w $l dummy] gap
    }
    lappend entries [list MCASFOOT $casfoot_w $casfoot_l foot]
    lappend entries [list MCASDIODE $casdiode_w $casdiode_l diode c]
    lappend entries [list MCASCODE $cascode_w $cascode_l cascode m] gap
    foreach name {MPDCASCODE MPDREPLICAB MPDREPLICAA} net {c b a} {
        lappend entries [list $name $pull_w $pull_l pull $net]
    }

    set placed {}
    set previous 0
    foreach entry $entries {
        if {$entry eq "gap"} {
            set y [expr {$y + 1.0}]
            continue
        }
        lassign $entry name w l role track gate
        set y [expr {$y + $previous / 2.0 + $w / 2.0 + ($previous > 0 ? 1.0 : 0.37)}]
        set previous $w
        lappend placed [list $name $w $l $role $track $gate $y]
    }
    return [list $placed [expr {$y + $previous / 2.0 + 0.37}]]
}

# FLOORPLAN
# Left to right: divider with the replica row above it, VSS and the LEGA
# and OUT1 pair, the mirror column over the switches, the unit array, the
# filter.  Every position follows from the sizes above.
proc trimdac::plan {} {
    variable plan
    variable group_size
    variable reference_copies
    variable divider_x
    variable divider_y
    variable divider_units
    variable tap_units
    variable resistor_l
    variable resistor_pitch
    variable replica_w
    variable replica_l
    variable replica_ng
    variable tail_w
    variable tail_l
    variable tail_ng
    variable casbias_w
    variable mirror_l
    variable difference_l
    variable casfoot_l
    variable unit_l
    variable unit_pitch
    variable column_y
    variable slice_pitch
    variable switch_y
    variable rail_y
    variable cap_side
    variable margin

    set bits [llength $group_size]
    set divider_right [expr {$divider_x + ($divider_units + 1) * $resistor_pitch + 0.9}]
    set divider_top [expr {$divider_y + $resistor_l + 1.25}]

    set vtap_x [expr {$divider_x + 0.45 + ($tap_units + 1) * $resistor_pitch}]
    set replica_x [expr {max(10.0, $vtap_x + 2.2)}]
    set finger [expr {$replica_w / double($replica_ng)}]
    set row_end [expr {$replica_x + 0.31 + 2 * ($replica_ng + 2) * ($replica_l + 0.38)}]
    set tail_pitch [expr {$tail_l + 0.38}]
    set tail_vdd [expr {$row_end + 3.24 + $tail_ng * $tail_pitch + 0.9}]
    set replica_y [expr {$divider_top + $finger / 2.0 + 2.8}]
    set tail_gate [expr {$replica_y + $tail_w / $tail_ng / 2.0 + 0.2225}]
    set replica_top [expr {max($replica_y + $finger / 2.0 + 1.2, $tail_gate + 2.0 + $casbias_w / 2.0 + 0.9)}]

    set vss_x [expr {max($divider_right, $tail_vdd + 0.6) + 2.0}]
    set pair_x [expr {$vss_x + 2.0}]
    set slice_x [expr {$pair_x + 4.6}]
    set long [expr {max($mirror_l, $difference_l, $casfoot_l)}]
    set mirror_x [expr {$pair_x + 6.4 + $long / 2.0}]
    set mirror_y [expr {$switch_y + 5.0 + 0.8 * $bits}]
    lassign [mirror_order $mirror_y] mirrors mirror_top

    set slices_end [expr {$slice_x + ($bits - 1) * $slice_pitch + 4.0}]
    set pd_x [expr {max($slices_end, $mirror_x + $long / 2.0 + 1.6) + 0.6}]
    set first_track [expr {$pd_x + 1.0}]
    set unit_x [expr {$first_track + 0.8 * ($bits - 1) + 1.0 + $unit_l / 2.0}]
    set cap_x [expr {$unit_x + $unit_l / 2.0 + 4.5}]
    set width [expr {$cap_x + $cap_side + 1.2 + $margin}]

    set places [expr {(1 << $bits) + 1 + $reference_copies}]
    set unit_top [expr {$column_y + ($places - 1) * $unit_pitch}]
    set filter_top [expr {$rail_y + $cap_side + 1.2 + 7.0}]
    set top [expr {max($unit_top, $mirror_top, $replica_top, $filter_top)}]
    set plan [dict create bits $bits mirror_y $mirror_y long $long mirrors $mirrors top $top]
    foreach key {replica_x replica_y vss_x pair_x slice_x mirror_x pd_x unit_x cap_x width} {
        dict set plan $key [snap [set $key]]
    }
    dict set plan height [snap [expr {$top + 7.5}]]
}

# group tracks and their jog levels
proc trimdac::track_x {bit} {
    variable unit_l
    return [expr {[get unit_x] - $unit_l / 2.0 - 1.0 - 0.8 * ([get bits] - 1 - $bit)}]
}

proc trimdac::jog_y {bit} {
    variable switch_y
    return [expr {$switch_y + 4.0 + 0.8 * $bit}]
}

# UNIT ARRAY
# Drains go left on metal2 to the group tracks, sources right on metal1 to
# the VDD rail over the well tie; gates meet the PLINE or PREF strap.
proc trimdac::draw_units {} {
    variable unit_w
    variable unit_l
    variable unit_pitch
    variable column_y
    variable rail_y

    set x [get unit_x]
    set order [unit_order]
    set hl [expr {$unit_l / 2.0}]
    set gy [expr {$unit_w / 2.0 + 0.22}]
    set pline_x [expr {$x + 1.5}]
    set pref_x [expr {$x - 2.5}]
    set rail_x0 [expr {$x + $hl + 0.8}]
    set rail_x1 [expr {$rail_x0 + 0.8}]
    set drain [expr {$x - $hl - 0.19}]
    set top [expr {$column_y + ([llength $order] - 1) * $unit_pitch}]
    set index 0
    set places {}
    foreach role $order {
        set y [expr {$column_y + $index * $unit_pitch}]
        rect m1 [expr {$x + $hl + 0.04}] [expr {$y - 0.18}] $rail_x0 [expr {$y + 0.18}]
        switch $role {
            dummy {
                mos sg13_lv_pmos MUNITDUMMY$index $x $y $unit_w $unit_l 0 viasrc 0 viadrn 0
                tie_gate $x $y $unit_w $unit_l -1
                tie_gate $x $y $unit_w $unit_l 1
            }
            ref {
                mos sg13_lv_pmos MREF$index $x $y $unit_w $unit_l 0 viasrc 0
                cut 2 $pref_x [expr {$y - $gy}]
                cut 2 $pref_x [expr {$y + $gy}]
                rect m2 [expr {$drain - 0.5}] [expr {$y - 0.22}] $drain [expr {$y + 0.22}]
                cut 2 $drain $y 0
                rect m3 [expr {$drain - 0.1}] [expr {$y - 0.15}] $pref_x [expr {$y + 0.15}]
            }
            default {
                mos sg13_lv_pmos MUNIT${role}_$index $x $y $unit_w $unit_l 0 viasrc 0
                cut 2 $pline_x [expr {$y - $gy}]
                cut 2 $pline_x [expr {$y + $gy}]
                set track [track_x $role]
                rect m2 [expr {$track - 0.15}] [expr {$y - 0.15}] $drain [expr {$y + 0.15}]
                cut 2 $track $y
                dict lappend places $role $y
            }
        }
        incr index
    }

    # VDD rail over the well tie, down to the inverter rail
    rect m1 $rail_x0 [expr {$rail_y + 3.56}] $rail_x1 [expr {$top + 0.8}]
    tie n [expr {$rail_x0 + 0.25}] $column_y [expr {$rail_x1 - 0.25}] $top
    rect nwell [expr {$x - $hl - 0.65}] [expr {$column_y - 0.8}] [expr {$rail_x1 + 0.4}] [expr {$top + 0.8}]

    # gate straps
    foreach strap [list $pline_x $pref_x] {
        rect m3 [expr {$strap - 0.2}] [expr {$column_y - 0.5}] [expr {$strap + 0.2}] [expr {[get top] + 2.0}]
    }
    return [dict create top $top places $places pline_x $pline_x pref_x $pref_x \
        rail_x0 $rail_x0 rail_x1 $rail_x1]
}

# SWITCHES AND GATES
# One slice a bit: NOR(T, PD) drives MOUT and NOR(STEER_OUT, PD) drives
# MLEGA, both on the row's rails, with MOUT and MLEGA above them and their
# sources joined.  Drains rise to the OUT1 and LEGA buses, the source line
# to its level, where it jogs over to the group track.  PD runs along the
# row on metal4 over the B inputs.
proc trimdac::draw_switches {units} {
    variable switch_w
    variable switch_l
    variable switch_y
    variable slice_pitch
    variable rail_y

    set bits [get bits]
    set slice_x [get slice_x]
    set lega_y [expr {$switch_y + 2.8}]
    set out_y [expr {$switch_y + 1.6}]
    set hl [expr {$switch_l / 2.0}]
    set hw [expr {$switch_w / 2.0}]
    set gate [expr {$switch_y - $hw - 0.22}]
    set pin_y [expr {$rail_y + 1.685}]
    set y_pin [expr {$rail_y + 2.9}]
    set places [dict get $units places]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set xs [expr {$slice_x + ($bits - 1 - $bit) * $slice_pitch}]
        foreach name [list XNOROUT$bit XNORLEGA$bit] x [list $xs [expr {$xs + 1.92}]] {
            cell_at sg13g2_nor2_1 $name $x $rail_y

            # B input to the PD line
            stack 1 4 [expr {$x + 1.31}] [expr {$pin_y - 0.1}] [expr {$x + 1.51}] [expr {$pin_y + 0.1}]
            foreach layer {m2 m3} {
                rect $layer [expr {$x + 1.27}] [expr {$pin_y - 0.26}] [expr {$x + 1.55}] [expr {$pin_y + 0.26}]
            }
        }

        set out_x [expr {$xs + 1.41}]
        set lega_x [expr {$out_x + 1.92}]
        mos sg13_lv_nmos MOUT$bit $out_x $switch_y $switch_w $switch_l
        mos sg13_lv_nmos MLEGA$bit $lega_x $switch_y $switch_w $switch_l 1

        # unused upper gate pads and the drain pads grow to the metal2 minimum area
        foreach x [list $out_x $lega_x] {
            rect m2 [expr {$x - 0.14}] [expr {$switch_y + $hw + 0.075}] [expr {$x + 0.14}] [expr {$switch_y + $hw + 0.6}]
        }
        rect m2 [expr {$out_x - $hl - 0.49}] [expr {$switch_y - 0.22}] [expr {$out_x - $hl - 0.09}] [expr {$switch_y + 0.22}]
        rect m2 [expr {$lega_x + $hl + 0.09}] [expr {$switch_y - 0.22}] [expr {$lega_x + $hl + 0.49}] [expr {$switch_y + 0.22}]

        # sources to the group track
        rect m2 [expr {$out_x + $hl + 0.09}] [expr {$switch_y - 0.15}] \
            [expr {$lega_x - $hl - 0.09}] [expr {$switch_y + 0.15}]
        set line [expr {($out_x + $lega_x) / 2.0}]
        set jog [jog_y $bit]
        set track [track_x $bit]
        cut 2 $line $switch_y 0
        rect m3 [expr {$line - 0.15}] [expr {$switch_y - 0.15}] [expr {$line + 0.15}] [expr {$jog + 0.2}]
        cut 3 $line $jog 0
        rect m4 [expr {$line - 0.15}] [expr {$jog - 0.2}] [expr {$track + 0.15}] [expr {$jog + 0.2}]
        cut 3 $track $jog 0
        lassign [extent [concat [dict get $places $bit] $jog]] y0 y1
        rect m3 [expr {$track - 0.15}] [expr {$y0 - 0.2}] [expr {$track + 0.15}] [expr {$y1 + 0.2}]

        # drains up to the buses
        foreach x [list [expr {$out_x - $hl - 0.19}] [expr {$lega_x + $hl + 0.19}]] y [list $out_y $lega_y] {
            cut 2 $x $switch_y 0
            rect m3 [expr {$x - 0.15}] [expr {$switch_y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.3}]
            cut 3 $x $y
        }

        # gate outputs to the MOUT and MLEGA gates, STEER_OUT also to the second gate's A
        foreach x [list $out_x $lega_x] {
            cut 1 $x $y_pin 0
            rect m2 [expr {$x - 0.14}] [expr {$y_pin - 0.15}] [expr {$x + 0.14}] [expr {$gate + 0.145}]
        }
        set steer_x [expr {$xs + 2.435}]
        rect m2 $out_x [expr {$y_pin - 0.14}] [expr {$steer_x + 0.1}] [expr {$y_pin + 0.14}]
        cut 1 $steer_x $pin_y 0
        rect m2 [expr {$steer_x - 0.1}] [expr {$pin_y - 0.15}] [expr {$steer_x + 0.1}] $y_pin

        # code bit from the bottom edge to the first gate's A
        set a_x [expr {$xs + 0.515}]
        cut 1 $a_x $pin_y 0
        cut 2 $a_x $pin_y 0
        rect m2 [expr {$a_x - 0.2}] [expr {$pin_y - 0.2}] [expr {$a_x + 0.2}] [expr {$pin_y + 0.2}]
        port T$bit m3 [expr {$a_x - 0.3}] 0 [expr {$a_x + 0.3}] [expr {$pin_y + 0.15}]
    }

    # rails and wells joined along the row
    set row_x1 [expr {$slice_x + $bits * $slice_pitch}]
    rect m1 [expr {[get vss_x] - 0.4}] [expr {$rail_y - 0.22}] $row_x1 [expr {$rail_y + 0.22}]
    rect m1 $slice_x [expr {$rail_y + 3.56}] [dict get $units rail_x1] [expr {$rail_y + 4.0}]
    rect nwell [expr {$slice_x - 0.24}] [expr {$rail_y + 1.75}] [expr {$row_x1 + 0.24}] [expr {$rail_y + 4.17}]

    # PD line over the row to the PD column
    set pd_x [get pd_x]
    rect m4 [expr {$slice_x + 1.2}] [expr {$pin_y - 0.2}] [expr {$pd_x + 0.2}] [expr {$pin_y + 0.2}]
    cut 3 $pd_x $pin_y 0

    # LEGA and OUT1 buses, the same length, to the pair
    set pair_x [get pair_x]
    set end [expr {$slice_x + ($bits - 1) * $slice_pitch + 3.96}]
    rect m4 [expr {$pair_x + 1.4}] [expr {$out_y - 0.3}] $end [expr {$out_y + 0.3}]
    rect m4 $pair_x [expr {$lega_y - 0.3}] $end [expr {$lega_y + 0.3}]
    via 3 [expr {$pair_x + 1.6}] [expr {$out_y - 0.2}] [expr {$pair_x + 1.8}] [expr {$out_y + 0.2}]
    via 3 [expr {$pair_x + 0.2}] [expr {$lega_y - 0.2}] [expr {$pair_x + 0.4}] [expr {$lega_y + 0.2}]
    return [dict create lega_y $lega_y out_y $out_y pd_y $pin_y]
}

# REPLICA PAIR
# One multi-finger device: even strips are REPLICA_TAIL, each odd strip is
# the drain of a unit of two fingers.  Units run ABBA ABBA with a dummy unit
# at each end.  MRTAIL and MCASBIAS share a VDD well to the right.
proc trimdac::draw_replica {divider} {
    variable replica_w
    variable replica_l
    variable replica_ng
    variable tail_w
    variable tail_l
    variable tail_ng
    variable casbias_w
    variable casbias_l

    if {$replica_ng % 2} {
        error "the replica row is drawn in units of two fingers, so replica_ng must be even"
    }
    set units [expr {$replica_ng + 2}]
    set nf [expr {2 * $units}]
    set w [expr {$replica_w / double($replica_ng)}]
    set pitch [expr {$replica_l + 0.38}]
    set y0 [get replica_y]
    set replica_x [get replica_x]
    set cx [expr {$replica_x + 0.31 + $nf * $pitch / 2.0}]
    device sg13_lv_pmos MREPLICA $cx $y0 w $w l $replica_l nf $nf guard 0 doports 0 conn_gates 0
    set strip {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strip [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gate_dy [expr {$w / 2.0 + 0.2225}]
    set a_y [expr {$y0 + 1.6}]
    set b_y [expr {$y0 - 1.6}]
    set top_gate [expr {$y0 + $gate_dy}]
    set bottom_gate [expr {$y0 - $gate_dy}]

    for {set u 0} {$u < $units} {incr u} {
        set x [lindex $strip [expr {2 * $u + 1}]]
        set g0 [expr {$x - $pitch / 2.0}]
        set g1 [expr {$x + $pitch / 2.0}]
        if {$u == 0 || $u == $units - 1} {
            # dummy unit: both gates bridged to its drain strip on metal1
            foreach side {-1 1} {
                set y1 [expr {$y0 + $side * ($w / 2.0 - 0.2)}]
                set y2 [expr {$y0 + $side * ($gate_dy + 0.105)}]
                rect m1 $g0 [expr {min($y1, $y2)}] $g1 [expr {max($y1, $y2)}]
            }
            cut 2 $x $y0 0
        } elseif {($u - 1) % 4 == 0 || ($u - 1) % 4 == 3} {
            cut 2 $x $a_y 0
            cut 2 $g0 $top_gate
            cut 2 $g1 $top_gate
            set last_a $g1
        } else {
            cut 2 $x $b_y 0
            cut 2 $g0 $bottom_gate
            cut 2 $g1 $bottom_gate
            set last_b $g1
        }
    }
    for {set k 0} {$k <= $nf} {incr k 2} {
        cut 2 [lindex $strip $k] $y0 0
    }

    # short gates: every pad grows outward to the metal2 minimum area
    set pad [expr {$replica_l / 2.0 - 0.11}]
    if {2 * $pad * 0.29 < 0.144} {
        for {set f 0} {$f < $nf} {incr f} {
            set g [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]
            rect m2 [expr {$g - $pad}] [expr {$top_gate - 0.145}] [expr {$g + $pad}] [expr {$top_gate + 0.4}]
            rect m2 [expr {$g - $pad}] [expr {$bottom_gate - 0.4}] [expr {$g + $pad}] [expr {$bottom_gate + 0.145}]
        }
    }

    # gate lines to the divider
    set vref_x [dict get $divider vref_x]
    set vtap_x [dict get $divider vtap_x]
    set tap_y [dict get $divider top_y]
    rect m3 [expr {$vref_x - 0.3}] [expr {$top_gate - 0.2}] [expr {$last_a + 0.15}] [expr {$top_gate + 0.2}]
    rect m3 [expr {$vtap_x - 0.15}] [expr {$bottom_gate - 0.2}] [expr {$last_b + 0.15}] [expr {$bottom_gate + 0.2}]
    rect m3 [expr {$vtap_x - 0.15}] $tap_y [expr {$vtap_x + 0.15}] [expr {$bottom_gate + 0.2}]
    cut 2 $vtap_x $tap_y 0

    # drain lines, leaving on metal4 past the right end
    set a_exit [expr {[lindex $strip end] + 0.6}]
    set b_exit [expr {$a_exit + 0.8}]
    rect m3 [lindex $strip 3] [expr {$a_y - 0.2}] [expr {$a_exit + 0.2}] [expr {$a_y + 0.2}]
    rect m3 [lindex $strip 3] [expr {$b_y - 0.2}] [expr {$b_exit + 0.2}] [expr {$b_y + 0.2}]
    cut 3 $a_exit $a_y 0
    cut 3 $b_exit $b_y 0

    # well tie under the row, joined to the tail line at the left end
    set tie_y [expr {$y0 - $w / 2.0 - 1.2}]
    set tail_x [expr {$replica_x - 1.2}]
    tie n $tail_x [expr {$tie_y - 0.15}] [lindex $strip end] [expr {$tie_y + 0.15}]
    rect m1 [expr {$tail_x - 0.15}] $tie_y [expr {$tail_x + 0.15}] $y0
    stack 1 3 [expr {$tail_x - 0.2}] [expr {$y0 - 0.2}] [expr {$tail_x + 0.2}] [expr {$y0 + 0.2}]
    rect nwell [expr {$tail_x - 0.6}] [expr {$tie_y - 0.6}] [expr {[lindex $strip end] + 0.62}] \
        [expr {$top_gate + 0.6}]

    # MRTAIL: odd strips REPLICA_TAIL, even strips VDD
    set wt [expr {$tail_w / double($tail_ng)}]
    set pt [expr {$tail_l + 0.38}]
    set well_x0 [expr {[lindex $strip end] + 2.62}]
    set tx [expr {$well_x0 + 0.62 + $tail_ng * $pt / 2.0}]
    device sg13_lv_pmos MRTAIL $tx $y0 w $wt l $tail_l nf $tail_ng guard 0 doports 0 conn_gates 0
    set tstrip {}
    for {set k 0} {$k <= $tail_ng} {incr k} {
        lappend tstrip [expr {$tx + ($k - $tail_ng / 2.0) * $pt}]
    }
    set vdd_x [expr {[lindex $tstrip end] + 0.9}]
    set vdd_y [expr {$y0 - 1.6}]
    set k 0
    foreach x $tstrip {
        cut 2 $x [expr {$k % 2 ? $y0 : $vdd_y}] 0
        incr k
    }
    rect m3 $tail_x [expr {$y0 - 0.2}] [expr {[lindex $tstrip end-1] + 0.15}] [expr {$y0 + 0.2}]
    rect m3 [expr {[lindex $tstrip 0] - 0.15}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.2}]
    set tgate [expr {$y0 + $wt / 2.0 + 0.2225}]
    set pad [expr {$tail_l / 2.0 - 0.11}]
    for {set f 0} {$f < $tail_ng} {incr f} {
        set g [expr {$tx + ($f + 0.5 - $tail_ng / 2.0) * $pt}]
        cut 2 $g $tgate
        # short gates: the pads grow to the metal2 minimum area
        rect m2 [expr {$g - $pad}] [expr {$tgate - 0.145}] [expr {$g + $pad}] [expr {$tgate + 0.4}]
        set low [expr {2 * $y0 - $tgate}]
        rect m2 [expr {$g - $pad}] [expr {$low - 0.4}] [expr {$g + $pad}] [expr {$low + 0.145}]
    }
    rect m3 [expr {$tx - ($tail_ng - 1) * $pt / 2.0 - 0.15}] [expr {$tgate - 0.2}] \
        [expr {$tx + ($tail_ng - 1) * $pt / 2.0 + 0.15}] [expr {$tgate + 0.2}]

    # MCASBIAS above MRTAIL, on the PBIAS line that comes down to MRTAIL
    set by [expr {$tgate + 2.0}]
    mos sg13_lv_pmos MCASBIAS $tx $by $casbias_w $casbias_l
    set bgate [expr {$casbias_w / 2.0 + 0.2225}]
    cut 2 $tx [expr {$by - $bgate}]
    cut 2 $tx [expr {$by + $bgate}]
    rect m3 [expr {$tx - 0.2}] [expr {$tgate - 0.2}] [expr {$tx + 0.2}] [expr {$by - $bgate + 0.15}]
    set bd [expr {$casbias_l / 2.0 + 0.19}]
    foreach side {-1 1} {
        set x0 [expr {$tx + $side * ($bd - 0.1)}]
        set x1 [expr {$tx + $side * ($bd + 0.3)}]
        rect m2 [expr {min($x0, $x1)}] [expr {$by - 0.22}] [expr {max($x0, $x1)}] [expr {$by + 0.22}]
    }
    cut 2 [expr {$tx + $bd}] $by 0
    rect m3 [expr {$tx + $bd - 0.1}] [expr {$by - 0.15}] [expr {$vdd_x + 0.2}] [expr {$by + 0.15}]
    cut 2 [expr {$tx - $bd}] $by 0
    cut 3 [expr {$tx - $bd}] $by 0
    rect m3 [expr {$tx - $bd - 0.2}] [expr {$by - 0.2}] [expr {$tx - $bd + 0.2}] [expr {$by + 0.2}]

    # VDD line over the well tie
    tie n [expr {$vdd_x - 0.15}] [expr {$vdd_y - 1.0}] [expr {$vdd_x + 0.15}] [expr {$by - 0.5}]
    stack 1 3 [expr {$vdd_x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.2}]
    rect nwell $well_x0 [expr {$y0 - $wt / 2.0 - 0.8}] [expr {$vdd_x + 0.6}] [expr {$by + $casbias_w / 2.0 + 0.9}]

    return [dict create a_exit $a_exit a_y $a_y b_exit $b_exit b_y $b_y \
        a_top [expr {$top_gate + 0.8}] b_bottom [expr {$tie_y - 1.2}] \
        cg_x [expr {$tx - $bd}] cg_y $by pbias_x $tx pbias_y [expr {$by + $bgate}] \
        vdd_x $vdd_x vdd_y $vdd_y]
}

# MIRRORS
# Stacked like the unit array: drains left to the tracks, sources right to
# the VSS rail over the substrate tie, gates to a strap per pair.  MCASFOOT
# and MCASDIODE are diodes through metal1, MCASCODE is flipped so that its
# source meets the MIRROR_OUT track.
proc trimdac::draw_mirrors {} {
    set x [get mirror_x]
    set long [get long]
    set strap [expr {$x + 1.5}]
    set tracks {}
    foreach net {a b m c} offset {1.0 1.8 2.6 3.4} {
        dict set tracks $net [expr {$x - $long / 2.0 - $offset}]
    }
    set rail_x0 [expr {$x + $long / 2.0 + 0.8}]
    set rail_x1 [expr {$rail_x0 + 0.8}]
    set spans {}
    foreach entry [get mirrors] {
        lassign $entry name w l role net gate y
        set hl [expr {$l / 2.0}]
        set gy [expr {$w / 2.0 + 0.22}]
        set pad [expr {$x - $hl - 0.19}]
        switch $role {
            dummy - unit {mos sg13_lv_nmos $name $x $y $w $l 0 viasrc 0}
            foot {mos sg13_lv_nmos $name $x $y $w $l 0 viasrc 0 viadrn 0}
            diode {mos sg13_lv_nmos $name $x $y $w $l}
            cascode {mos sg13_lv_nmos $name $x $y $w $l 1}
            pull {mos sg13_lv_nmos $name $x $y $w $l 0 viasrc 0}
        }
        if {$role in {dummy unit foot pull}} {
            rect m1 [expr {$x + $hl + 0.04}] [expr {$y - 0.18}] $rail_x0 [expr {$y + 0.18}]
        }
        if {$role in {dummy foot diode}} {
            tie_gate $x $y $w $l -1
        }
        if {$role in {unit diode cascode pull}} {
            set track [dict get $tracks $net]
            rect m2 [expr {$track - 0.15}] [expr {$y - 0.15}] $pad [expr {$y + 0.15}]
            cut 2 $track $y
            dict lappend spans $net $y
        }
        switch $role {
            dummy {
                tie_gate $x $y $w $l 1
            }
            unit {
                cut 2 $strap [expr {$y - $gy}]
                cut 2 $strap [expr {$y + $gy}]
                dict lappend spans strap_$gate $y
            }
            foot {
                set foot_gate [expr {$y + $gy}]
            }
            diode {
                # source to the MCASFOOT gate
                set source [expr {$x + $hl + 0.19}]
                cut 2 $source $y 0
                rect m3 [expr {$source - 0.15}] [expr {$foot_gate - 0.15}] [expr {$source + 0.15}] [expr {$y + 0.15}]
                cut 2 $source $foot_gate
                set diode_gate [expr {$y + $gy}]
            }
            cascode {
                rect m2 [expr {$x - 0.14}] [expr {$diode_gate - 0.145}] [expr {$x + 0.14}] [expr {$y - $gy + 0.145}]
                set pref_x [expr {$x + $hl + 0.19}]
                set pref_y $y
                cut 2 $pref_x $pref_y 0
            }
            pull {
                # both gate pads grow to the metal2 area rule, and the upper one
                # takes the PD line
                rect m2 [expr {$x - 0.14}] [expr {$y - $gy - 0.515}] [expr {$x + 0.14}] [expr {$y - $gy + 0.075}]
                rect m2 [expr {$x - 0.14}] [expr {$y + $gy - 0.075}] [expr {$x + 0.14}] [expr {$y + $gy + 0.515}]
                cut 2 $x [expr {$y + $gy + 0.2}] 0
                dict lappend spans pd [expr {$y + $gy + 0.2}]
            }
        }
        set top [expr {$y + $w / 2.0 + 0.37}]
    }

    # VSS rail over the substrate tie
    set bottom [get mirror_y]
    rect m1 $rail_x0 $bottom $rail_x1 $top
    tie p [expr {$rail_x0 + 0.25}] [expr {$bottom + 0.5}] [expr {$rail_x1 - 0.25}] [expr {$top - 0.5}]

    # straps, each joined to its drain track on metal4 above its group
    foreach net {a b} {
        lassign [extent [dict get $spans strap_$net]] y0 y1
        set join [expr {$y1 + 2.3}]
        set track [dict get $tracks $net]
        rect m3 [expr {$strap - 0.2}] [expr {$y0 - 2.0}] [expr {$strap + 0.2}] [expr {$join + 0.2}]
        cut 3 $strap $join 0
        cut 3 $track $join 0
        rect m4 [expr {$track - 0.15}] [expr {$join - 0.2}] [expr {$strap + 0.15}] [expr {$join + 0.2}]
        dict lappend spans $net $join
    }
    return [dict create spans $spans tracks $tracks pref_x $pref_x pref_y $pref_y \
        rail_x0 $rail_x0 rail_x1 $rail_x1 top $top x $x]
}

# FILTER
# MFILTER lies above CFILTER.  The top plate leaves the cap as a TopMetal1
# tab at the upper left corner, over a Metal5 island clear of the bottom
# plate, and joins PLINE on metal4.
proc trimdac::draw_filter {units} {
    variable cap_side
    variable filter_w
    variable filter_l
    variable rail_y

    set cap_x [get cap_x]
    set plate [expr {$cap_side + 1.2}]
    set cap_y [expr {$rail_y - 0.5}]
    device cap_cmim CFILTER [expr {$cap_x + $plate / 2.0}] [expr {$cap_y + $plate / 2.0}] \
        w $cap_side l $cap_side wmax 60 lmax 60 doports 0
    set plate_top [expr {$cap_y + $plate}]

    set tab_x0 [expr {$cap_x + 1.0}]
    set tab_x1 [expr {$tab_x0 + 2.0}]
    set island_y0 [expr {$plate_top + 1.5}]
    set island_y1 [expr {$island_y0 + 2.2}]
    rect m6 $tab_x0 [expr {$plate_top - 1.5}] $tab_x1 $island_y1
    rect m5 $tab_x0 $island_y0 $tab_x1 $island_y1
    set cut_y [expr {$island_y0 + 0.7}]
    rect via5 [expr {$tab_x0 + 0.69}] [expr {$cut_y - 0.31}] [expr {$tab_x1 - 0.69}] [expr {$cut_y + 0.31}]
    set pline_y [expr {$island_y1 - 0.5}]
    set strap [dict get $units pline_x]
    rect m4 $strap [expr {$pline_y - 0.3}] $tab_x1 [expr {$pline_y + 0.3}]
    via 4 [expr {$tab_x0 + 0.5}] [expr {$pline_y - 0.1}] [expr {$tab_x1 - 0.5}] [expr {$pline_y + 0.1}]
    via 3 [expr {$strap - 0.1}] [expr {$pline_y - 0.2}] [expr {$strap + 0.1}] [expr {$pline_y + 0.2}] 0

    # The generator's gate contacts and vias crowd the dogbone contacts of a
    # 0.15 um device (M1.b, M2.b), so the gate is contacted once in the
    # middle and the source and drain metal is drawn outward here.
    set fy [expr {$island_y1 + 2.5}]
    set fx [expr {$cap_x + 2.0 + $filter_l / 2.0}]
    mos sg13_lv_nmos MFILTER $fx $fy $filter_w $filter_l 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    set end [expr {$filter_l / 2.0 + 0.19}]
    set source [expr {$fx - $end - 0.45}]
    set drain [expr {$fx + $end + 0.45}]
    rect m1 [expr {$source - 0.2}] [expr {$fy - 0.15}] [expr {$fx - $end + 0.16}] [expr {$fy + 0.15}]
    rect m1 [expr {$fx + $end - 0.16}] [expr {$fy - 0.15}] [expr {$drain + 0.2}] [expr {$fy + 0.15}]
    foreach x [list $source $drain] {
        cut 1 $x $fy
        rect m2 [expr {$x - 0.2}] [expr {$fy - 0.2}] [expr {$x + 0.2}] [expr {$fy + 0.2}]
    }
    set gate_y [expr {$fy + 0.6}]
    rect poly [expr {$fx - 0.25}] [expr {$fy + 0.1}] [expr {$fx + 0.25}] [expr {$gate_y + 0.3}]
    rect pc [expr {$fx - 0.08}] [expr {$gate_y - 0.08}] [expr {$fx + 0.08}] [expr {$gate_y + 0.08}]
    rect m1 [expr {$fx - 0.2}] [expr {$gate_y - 0.15}] [expr {$fx + 0.2}] [expr {$gate_y + 0.15}]

    # source to PLINE
    cut 2 $source $fy 0
    rect m3 [expr {$source - 0.15}] [expr {$pline_y - 0.15}] [expr {$source + 0.15}] [expr {$fy + 0.15}]
    via 3 [expr {$source - 0.1}] [expr {$pline_y - 0.2}] [expr {$source + 0.1}] [expr {$pline_y + 0.2}] 0
    cut 2 $drain $fy 0

    # substrate tie under MFILTER
    set tie_y [expr {$fy - 1.6}]
    tie p [expr {$source + 1.0}] [expr {$tie_y - 0.15}] [expr {$drain - 1.0}] [expr {$tie_y + 0.15}]

    return [dict create fx $fx fy $fy source $source drain $drain tie_y $tie_y gate_y $gate_y \
        plate_top $plate_top cap_right [expr {$cap_x + $plate}]]
}

# DIVIDER
# The chain zigzags through the array: neighbours join at alternate ends,
# and the chain starts at whichever end puts VTAP at the top.  The outer
# two resistors are dummies with both ends on VSS.
proc trimdac::draw_divider {} {
    variable divider_units
    variable tap_units
    variable resistor_w
    variable resistor_l
    variable resistor_pitch
    variable divider_x
    variable divider_y

    set count [expr {$divider_units + 2}]
    set span [expr {($count - 1) * $resistor_pitch + 0.9}]
    set cx [expr {$divider_x + $span / 2.0}]
    set cy [expr {$divider_y + $resistor_l / 2.0 + 0.61}]
    device rppd RDIVIDER $cx $cy w $resistor_w l $resistor_l nx $count bar 0 guard 0 doports 0
    set pad [expr {$resistor_l / 2.0 + 0.24}]
    set top_y [expr {$cy + $pad}]
    set bottom_y [expr {$cy - $pad}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$cx + ($i - ($count - 1) / 2.0) * $resistor_pitch}]
    }

    # chain
    set start [expr {$tap_units % 2 ? "bottom" : "top"}]
    set other [expr {$start eq "top" ? "bottom" : "top"}]
    for {set i 1} {$i < $divider_units} {incr i} {
        set y [expr {($i % 2 ? $other : $start) eq "top" ? $top_y : $bottom_y}]
        rect m2 [expr {[lindex $xs $i] - 0.18}] [expr {$y - 0.185}] \
            [expr {[lindex $xs [expr {$i + 1}]] + 0.18}] [expr {$y + 0.185}]
    }
    set vref_y [expr {$start eq "top" ? $top_y : $bottom_y}]
    set x [lindex $xs 1]
    rect m2 [expr {$x - 0.18}] [expr {$vref_y - 0.4}] [expr {$x + 0.18}] [expr {$vref_y + 0.4}]
    cut 2 $x $vref_y 0
    # VTAP rises from the far end of its jumper, clear of VREF over resistor 1
    set vtap_x [lindex $xs [expr {$tap_units + 1}]]

    # dummies and the VSS line below the array
    set vss_y [expr {$bottom_y - 1.0}]
    foreach i [list 0 [expr {$count - 1}]] {
        set x [lindex $xs $i]
        rect m1 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] $top_y
        rect m2 [expr {$x - 0.18}] [expr {$top_y - 0.185}] [expr {$x + 0.18}] [expr {$top_y + 0.4}]
        rect m2 [expr {$x - 0.18}] [expr {$vss_y - 0.15}] [expr {$x + 0.18}] $bottom_y
    }
    set last [lindex $xs $divider_units]
    if {($divider_units % 2 ? $other : $start) eq "top"} {
        rect m2 [expr {$last - 0.18}] [expr {$top_y - 0.185}] [expr {[lindex $xs end] + 0.18}] [expr {$top_y + 0.185}]
    } else {
        rect m2 [expr {$last - 0.18}] [expr {$vss_y - 0.15}] [expr {$last + 0.18}] $bottom_y
    }
    rect m2 [lindex $xs 0] [expr {$vss_y - 0.15}] [get vss_x] [expr {$vss_y + 0.15}]
    via 2 [expr {[get vss_x] - 0.3}] [expr {$vss_y - 0.1}] [expr {[get vss_x] + 0.3}] [expr {$vss_y + 0.1}]
    return [dict create top_y $top_y vref_x [lindex $xs 1] vref_y $vref_y vtap_x $vtap_x]
}

# BLOCK
proc trimdac::size {} {
    plan
    return [list [get width] [get height]]
}

proc trimdac::draw {x y} {
    variable ox
    variable oy
    variable ports
    variable rail_y
    set ox $x
    set oy $y
    set ports {}
    plan
    set width [get width]
    set height [get height]
    set top [get top]
    set vss_x [get vss_x]
    set pair_x [get pair_x]

    set units [draw_units]
    set switches [draw_switches $units]
    set filter [draw_filter $units]
    set divider [draw_divider]
    set replica [draw_replica $divider]
    set mirrors [draw_mirrors]

    # SUPPLY BUSES
    set pref_y [expr {$top + 1.5}]
    set vss_y [expr {$top + 3.5}]
    set vdd_y [expr {$top + 5.3}]
    rect m4 1.5 [expr {$vss_y - 0.5}] [expr {$width - 1.5}] [expr {$vss_y + 0.5}]
    rect m4 1.5 [expr {$vdd_y - 0.5}] [expr {$width - 1.5}] [expr {$vdd_y + 0.5}]
    port VDD m3 [expr {$width - 8.0}] [expr {$vdd_y - 0.5}] [expr {$width - 7.0}] $height
    via 3 [expr {$width - 7.9}] [expr {$vdd_y - 0.4}] [expr {$width - 7.1}] [expr {$vdd_y + 0.4}]
    port VSS m3 [expr {$vss_x - 0.4}] $rail_y [expr {$vss_x + 0.4}] $height
    stack 1 3 [expr {$vss_x - 0.3}] [expr {$rail_y - 0.1}] [expr {$vss_x + 0.3}] [expr {$rail_y + 0.1}]
    rect m2 [expr {$vss_x - 0.35}] [expr {$rail_y - 0.2}] [expr {$vss_x + 0.35}] [expr {$rail_y + 0.2}]
    via 3 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.4}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.4}]

    # unit array rail up to VDD
    set r0 [dict get $units rail_x0]
    set r1 [dict get $units rail_x1]
    rect m1 $r0 [dict get $units top] $r1 [expr {$vdd_y + 0.5}]
    stack 1 4 [expr {$r0 + 0.1}] [expr {$vdd_y - 0.4}] [expr {$r1 - 0.1}] [expr {$vdd_y + 0.4}]

    # cap bottom plate up to VDD
    set plate_right [dict get $filter cap_right]
    set m5_x0 [expr {$plate_right - 12.0}]
    set m5_x1 [expr {$plate_right - 2.0}]
    rect m5 $m5_x0 [expr {[dict get $filter plate_top] - 1.0}] $m5_x1 [expr {$vdd_y + 0.5}]
    via 4 [expr {$m5_x0 + 0.5}] [expr {$vdd_y - 0.4}] [expr {$m5_x1 - 0.5}] [expr {$vdd_y + 0.4}]

    # MFILTER gate to PD_N, its tie to VSS
    set gx [dict get $filter fx]
    set gy [dict get $filter gate_y]
    set pd_n_y [expr {[dict get $filter fy] + 9.3}]
    cut 1 $gx $gy
    cut 2 $gx $gy 0
    rect m2 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    rect m3 [expr {$gx - 0.2}] [expr {$gy - 0.15}] [expr {$gx + 0.2}] [expr {$pd_n_y + 0.15}]
    cut 2 $gx $pd_n_y
    set tx [expr {[dict get $filter fx] - 4.0}]
    set ty [dict get $filter tie_y]
    stack 1 3 [expr {$tx - 0.3}] [expr {$ty - 0.1}] [expr {$tx + 0.3}] [expr {$ty + 0.1}]
    rect m2 [expr {$tx - 0.35}] [expr {$ty - 0.2}] [expr {$tx + 0.35}] [expr {$ty + 0.2}]
    rect m3 [expr {$tx - 0.2}] [expr {$ty - 0.15}] [expr {$tx + 0.2}] [expr {$vss_y + 0.2}]
    via 3 [expr {$tx - 0.1}] [expr {$vss_y - 0.3}] [expr {$tx + 0.1}] [expr {$vss_y + 0.3}] 0

    # PREF from MCASCODE to the MREF strap and the MFILTER drain
    set pref_x [dict get $units pref_x]
    set drain [dict get $filter drain]
    set x [dict get $mirrors pref_x]
    rect m3 [expr {$x - 0.15}] [dict get $mirrors pref_y] [expr {$x + 0.15}] [expr {$pref_y + 0.3}]
    via 3 [expr {$x - 0.1}] [expr {$pref_y - 0.2}] [expr {$x + 0.1}] [expr {$pref_y + 0.2}] 0
    rect m4 [expr {$x - 0.3}] [expr {$pref_y - 0.3}] [expr {$drain + 0.3}] [expr {$pref_y + 0.3}]
    via 3 [expr {$pref_x - 0.1}] [expr {$pref_y - 0.2}] [expr {$pref_x + 0.1}] [expr {$pref_y + 0.2}] 0
    rect m3 [expr {$drain - 0.15}] [dict get $filter fy] [expr {$drain + 0.15}] [expr {$pref_y + 0.3}]
    via 3 [expr {$drain - 0.1}] [expr {$pref_y - 0.2}] [expr {$drain + 0.1}] [expr {$pref_y + 0.2}] 0

    # mirror VSS rail up to the bus
    set r0 [dict get $mirrors rail_x0]
    set r1 [dict get $mirrors rail_x1]
    rect m1 $r0 [dict get $mirrors top] $r1 [expr {$vss_y + 0.5}]
    stack 1 4 [expr {$r0 + 0.1}] [expr {$vss_y - 0.4}] [expr {$r1 - 0.1}] [expr {$vss_y + 0.4}]

    # replica drains and the cascode gate to the mirror tracks on metal4
    set spans [dict get $mirrors spans]
    set tracks [dict get $mirrors tracks]
    foreach net {a b} {
        set exit [dict get $replica ${net}_exit]
        set from [dict get $replica ${net}_y]
        set to [dict get $replica [expr {$net eq "a" ? "a_top" : "b_bottom"}]]
        set track [dict get $tracks $net]
        rect m4 [expr {$exit - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$exit + 0.2}] [expr {max($from, $to) + 0.2}]
        rect m4 [expr {$exit - 0.2}] [expr {$to - 0.2}] [expr {$track + 0.15}] [expr {$to + 0.2}]
        cut 3 $track $to 0
        dict lappend spans $net $to
    }
    set track [dict get $tracks c]
    set cy [dict get $replica cg_y]
    rect m4 [expr {[dict get $replica cg_x] - 0.15}] [expr {$cy - 0.2}] [expr {$track + 0.15}] [expr {$cy + 0.2}]
    cut 3 $track $cy 0
    dict lappend spans c $cy
    dict for {net track} $tracks {
        lassign [extent [dict get $spans $net]] y0 y1
        rect m3 [expr {$track - 0.15}] [expr {$y0 - 0.2}] [expr {$track + 0.15}] [expr {$y1 + 0.2}]
    }

    # MRTAIL and MCASBIAS to VDD
    set x [dict get $replica vdd_x]
    rect m3 [expr {$x - 0.2}] [dict get $replica vdd_y] [expr {$x + 0.2}] [expr {$vdd_y + 0.5}]
    via 3 [expr {$x - 0.1}] [expr {$vdd_y - 0.3}] [expr {$x + 0.1}] [expr {$vdd_y + 0.3}] 0

    # PD AND REFRESH LINES
    set pd_y [expr {$top - 1.0}]
    set refresh_y [expr {$top - 2.0}]
    set pd_x [get pd_x]
    set row_y [dict get $switches pd_y]
    port PD m3 [expr {$pd_x - 0.3}] 0 [expr {$pd_x + 0.3}] [expr {$row_y + 0.2}]
    rect m3 [expr {$pd_x - 0.15}] $row_y [expr {$pd_x + 0.15}] [expr {$pd_y + 0.2}]
    set x [dict get $mirrors x]
    lassign [extent [dict get $mirrors spans pd]] y0 y1
    rect m3 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$pd_y + 0.2}]
    set timer [draw_timer $replica $pd_y $refresh_y $vss_y $vdd_y]
    set refresh [draw_refresh $filter $pd_y $refresh_y $pref_y $vss_y $vdd_y]
    set top_x [expr {[get cap_x] + 37.0}]
    port PD m3 [expr {$top_x - 0.3}] [expr {$pd_y - 0.2}] [expr {$top_x + 0.3}] $height
    set risers [list [dict get $timer pd_x] $x $pd_x [dict get $refresh pd_x] $top_x]
    lassign [extent $risers] x0 x1
    rect m4 [expr {$x0 - 0.2}] [expr {$pd_y - 0.2}] [expr {$x1 + 0.2}] [expr {$pd_y + 0.2}]
    foreach x $risers {
        cut 3 $x $pd_y 0
    }
    set x0 [dict get $timer refresh_x]
    set x1 [dict get $refresh refresh_x]
    rect m4 [expr {$x0 - 0.2}] [expr {$refresh_y - 0.2}] [expr {$x1 + 0.2}] [expr {$refresh_y + 0.2}]
    cut 3 $x0 $refresh_y 0
    cut 3 $x1 $refresh_y 0

    # PORTS ON THE TOP EDGE
    set x [dict get $replica pbias_x]
    port PBIAS m3 [expr {$x - 0.3}] [expr {[dict get $replica pbias_y] - 0.15}] [expr {$x + 0.3}] $height
    set x [dict get $divider vref_x]
    port VREF m3 [expr {$x - 0.3}] [expr {[dict get $divider vref_y] - 0.15}] [expr {$x + 0.3}] $height
    port LEGA m3 $pair_x [dict get $switches lega_y] [expr {$pair_x + 0.6}] $height
    port OUT1 m3 [expr {$pair_x + 1.4}] [dict get $switches out_y] [expr {$pair_x + 2.0}] $height
    return $ports
}

# WAKE TIMER
# MWAKECHARGE sits above MCASBIAS on the PBIAS line and in its well.  The
# timer capacitor lies to the left in a U of substrate ties, with MWAKERESET
# and the refresh NOR2 between them, all joined by a WAKE_TIMER track on
# metal3.
proc trimdac::draw_timer {replica pd_y refresh_y vss_y vdd_y} {
    variable pull_w
    variable pull_l
    variable charge_w
    variable charge_l
    variable timer_w
    variable timer_l

    set tx [dict get $replica pbias_x]
    set by [dict get $replica cg_y]
    set vdd_x [dict get $replica vdd_x]
    set track [expr {$tx - 9.03}]

    # MWAKECHARGE, gate on the PBIAS riser, source to the well tie
    set cy [expr {$by + 2.0}]
    set cd [expr {$charge_l / 2.0 + 0.19}]
    mos sg13_lv_pmos MWAKECHARGE $tx $cy $charge_w $charge_l 0 viasrc 0
    cut 2 $tx [expr {$cy - $charge_w / 2.0 - 0.22}]
    rect m1 [expr {$tx + $cd}] [expr {$cy - 0.15}] [expr {$vdd_x + 0.15}] [expr {$cy + 0.15}]
    tie n [expr {$vdd_x - 0.15}] [expr {$cy - 0.6}] [expr {$vdd_x + 0.15}] [expr {$cy + 0.6}]
    stack 1 3 [expr {$vdd_x - 0.15}] [expr {$cy - 0.25}] [expr {$vdd_x + 0.15}] [expr {$cy + 0.25}]
    rect nwell [expr {$tx - 1.5}] [expr {$by + 0.5}] [expr {$vdd_x + 0.6}] [expr {$cy + $charge_w / 2.0 + 0.9}]
    rect m2 [expr {$track - 0.1}] [expr {$cy - 0.15}] [expr {$tx - $cd + 0.1}] [expr {$cy + 0.15}]
    cut 2 $track $cy 0

    # MWAKERESET, drain to the track, source to a tie that rises to the NOR2 rail
    set ry [expr {$cy + 2.9}]
    set rx [expr {$track + 0.94}]
    set rd [expr {$pull_l / 2.0 + 0.19}]
    set gy [expr {$pull_w / 2.0 + 0.22}]
    mos sg13_lv_nmos MWAKERESET $rx $ry $pull_w $pull_l 0 viasrc 0
    rect m2 [expr {$track - 0.1}] [expr {$ry - 0.15}] [expr {$rx - $rd + 0.1}] [expr {$ry + 0.15}]
    cut 2 $track $ry 0
    rect m2 [expr {$rx - 0.14}] [expr {$ry - $gy - 0.515}] [expr {$rx + 0.14}] [expr {$ry - $gy + 0.075}]
    rect m2 [expr {$rx - 0.14}] [expr {$ry + $gy - 0.075}] [expr {$rx + 0.14}] [expr {$ry + $gy + 0.515}]
    set tie_x [expr {$rx + 1.41}]
    tie p [expr {$tie_x - 0.15}] [expr {$ry - 0.4}] [expr {$tie_x + 0.15}] [expr {$ry + 0.4}]
    rect m1 [expr {$rx + $rd}] [expr {$ry - 0.15}] $tie_x [expr {$ry + 0.15}]

    # MWAKECAP, source and drain to the tie U
    set hx [expr {$timer_l / 2.0 + 0.34}]
    set hy [expr {$timer_w / 2.0 + 0.37}]
    set right [expr {$track - 0.81}]
    set kx [expr {$right - 0.85 - $hx}]
    set ky [expr {$ry + 2.5}]
    mos sg13_lv_nmos MWAKECAP $kx $ky $timer_w $timer_l
    set left [expr {$kx - $hx - 0.85}]
    set low [expr {$ky - $hy - 0.85}]
    tie p [expr {$left - 0.15}] $low [expr {$left + 0.15}] [expr {$ky + $hy}]
    tie p [expr {$right - 0.15}] $low [expr {$right + 0.15}] [expr {$ky + $hy}]
    tie p [expr {$left - 0.15}] [expr {$low - 0.15}] [expr {$right + 0.15}] [expr {$low + 0.15}]
    foreach side {-1 1} {
        set x0 [expr {$kx + $side * ($hx - 0.15)}]
        set x1 [expr {$kx + $side * ($hx + 0.85)}]
        rect m1 [expr {min($x0, $x1)}] [expr {$ky - 0.3}] [expr {max($x0, $x1)}] [expr {$ky + 0.3}]
    }

    # gate bar over to the track
    set gate_y [expr {$ky + $hy - 0.15}]
    cut 2 [expr {$kx + $hx - 1.0}] $gate_y
    rect m3 [expr {$kx + $hx - 1.1}] [expr {$gate_y - 0.15}] [expr {$track + 0.15}] [expr {$gate_y + 0.15}]
    rect m3 [expr {$track - 0.15}] [expr {$cy - 0.15}] [expr {$track + 0.15}] [expr {$gate_y + 0.15}]

    # refresh NOR2, VSS rail joined to the tie U and the MWAKERESET tie, A from the track
    set nx [expr {$track + 1.0}]
    set ny [expr {$ky + 0.5}]
    cell_at sg13g2_nor2_1 XNORREFRESH $nx $ny
    rect m1 [expr {$right - 0.15}] [expr {$ny - 0.22}] $nx [expr {$ny + 0.22}]
    rect m1 [expr {$tie_x - 0.15}] $ry [expr {$tie_x + 0.15}] $ny
    set pin_y [expr {$ny + 1.685}]
    cut 1 [expr {$nx + 0.515}] $pin_y 0
    rect m2 [expr {$track - 0.1}] [expr {$pin_y - 0.14}] [expr {$nx + 0.615}] [expr {$pin_y + 0.14}]
    cut 2 $track $pin_y 0

    # PD to the NOR2 and the MWAKERESET gate
    set pd_x [expr {$nx + 2.4}]
    cut 1 [expr {$nx + 1.41}] $pin_y 0
    rect m2 [expr {$nx + 1.31}] [expr {$pin_y - 0.14}] [expr {$pd_x + 0.1}] [expr {$pin_y + 0.14}]
    cut 2 $pd_x $pin_y 0
    set reset_gate [expr {$ry + $gy + 0.2}]
    cut 2 $rx $reset_gate 0
    rect m3 [expr {$rx - 0.15}] [expr {$reset_gate - 0.15}] [expr {$pd_x + 0.15}] [expr {$reset_gate + 0.15}]
    rect m3 [expr {$pd_x - 0.15}] [expr {$reset_gate - 0.15}] [expr {$pd_x + 0.15}] [expr {$pd_y + 0.2}]

    # REFRESH up to its line
    set refresh_x [expr {$nx + 1.41}]
    set out_y [expr {$ny + 2.9}]
    cut 1 $refresh_x $out_y 0
    cut 2 $refresh_x $out_y 0
    rect m2 [expr {$refresh_x - 0.14}] [expr {$out_y - 0.26}] [expr {$refresh_x + 0.14}] [expr {$out_y + 0.26}]
    rect m3 [expr {$refresh_x - 0.15}] [expr {$out_y - 0.15}] [expr {$refresh_x + 0.15}] [expr {$refresh_y + 0.2}]

    # supplies up to the buses
    vdd_riser [expr {$nx + 0.3}] $ny $vdd_y
    cut 1 $right [expr {$ky + $hy - 0.5}] 0
    rect m2 [expr {$right - 0.15}] [expr {$ky + $hy - 0.7}] [expr {$right + 0.15}] [expr {$vss_y + 0.3}]
    stack 2 4 [expr {$right - 0.1}] [expr {$vss_y - 0.3}] [expr {$right + 0.1}] [expr {$vss_y + 0.3}]
    return [dict create pd_x $pd_x refresh_x $refresh_x]
}

# VDD rail of a kit cell at y up to the VDD bus, at x
proc trimdac::vdd_riser {x y vdd_y} {
    cut 1 $x [expr {$y + 3.78}] 0
    rect m2 [expr {$x - 0.15}] [expr {$y + 3.6}] [expr {$x + 0.15}] [expr {$vdd_y + 0.3}]
    stack 2 4 [expr {$x - 0.1}] [expr {$vdd_y - 0.3}] [expr {$x + 0.1}] [expr {$vdd_y + 0.3}]
}

# PD INVERTER AND REFRESH SWITCH
# Beside MFILTER: MREFRESH across PREF and PLINE at the MFILTER source, the
# PD inverter on the VSS riser of the MFILTER tie, and MPDREF in its own
# well, all under the PREF bus.
proc trimdac::draw_refresh {filter pd_y refresh_y pref_y vss_y vdd_y} {
    variable pull_w
    variable pull_l
    variable refresh_w
    variable refresh_l

    set fx [dict get $filter fx]
    set fy [dict get $filter fy]
    set source [dict get $filter source]
    set pd_n_y [expr {$fy + 9.3}]

    # MREFRESH, PLINE on the left to the MFILTER source riser
    set rx [expr {$source + 3.4}]
    set ry [expr {$fy + 4.4}]
    set d [expr {$refresh_l / 2.0 + 0.19}]
    set gy [expr {$refresh_w / 2.0 + 0.22}]
    mos sg13_lv_nmos MREFRESH $rx $ry $refresh_w $refresh_l 1
    rect m2 [expr {$source - 0.1}] [expr {$ry - 0.15}] [expr {$rx - $d}] [expr {$ry + 0.15}]
    cut 2 $source $ry 0
    rect m3 [expr {$source - 0.15}] $fy [expr {$source + 0.15}] [expr {$ry + 0.15}]
    set x [expr {$rx + $d + 0.76}]
    rect m2 [expr {$rx + $d}] [expr {$ry - 0.15}] [expr {$x + 0.1}] [expr {$ry + 0.15}]
    cut 2 $x $ry 0
    rect m3 [expr {$x - 0.15}] [expr {$ry - 0.15}] [expr {$x + 0.15}] [expr {$pref_y + 0.3}]
    cut 3 $x $pref_y 0
    rect m2 [expr {$rx - 0.14}] [expr {$ry - $gy - 0.515}] [expr {$rx + 0.14}] [expr {$ry - $gy + 0.075}]
    rect m2 [expr {$rx - 0.14}] [expr {$ry + $gy - 0.075}] [expr {$rx + 0.14}] [expr {$ry + $gy + 0.515}]
    cut 2 $rx [expr {$ry + $gy + 0.2}] 0
    rect m3 [expr {$rx - 0.15}] [expr {$ry + $gy + 0.05}] [expr {$rx + 0.15}] [expr {$refresh_y + 0.2}]

    # PD inverter, VSS rail on the tie riser
    set ix [expr {$fx - 5.21}]
    set iy [expr {$fy + 6.4}]
    cell_at sg13g2_inv_1 XPDINV $ix $iy
    stack 1 3 [expr {$fx - 4.15}] [expr {$iy - 0.25}] [expr {$fx - 3.85}] [expr {$iy + 0.25}]
    vdd_riser [expr {$ix + 0.46}] $iy $vdd_y
    set pd_x [expr {$ix + 0.4675}]
    set a_y [expr {$iy + 1.685}]
    cut 1 $pd_x $a_y 0
    cut 2 $pd_x $a_y 0
    rect m2 [expr {$pd_x - 0.2}] [expr {$a_y - 0.2}] [expr {$pd_x + 0.2}] [expr {$a_y + 0.2}]
    rect m3 [expr {$pd_x - 0.15}] [expr {$a_y - 0.15}] [expr {$pd_x + 0.15}] [expr {$pd_y + 0.2}]

    # MPDREF, PREF and VDD up to their buses, gate on the PD_N line
    set mx [expr {$fx + 2.5}]
    set my [expr {$fy + 8.4}]
    set d [expr {$pull_l / 2.0 + 0.19}]
    set gy [expr {$pull_w / 2.0 + 0.22}]
    mos sg13_lv_pmos MPDREF $mx $my $pull_w $pull_l
    foreach x [list [expr {$mx - $d}] [expr {$mx + $d}]] y [list $pref_y $vdd_y] side {-1 1} {
        set x1 [expr {$x + $side * 0.3}]
        rect m2 [expr {min($x - $side * 0.1, $x1)}] [expr {$my - 0.22}] [expr {max($x - $side * 0.1, $x1)}] [expr {$my + 0.22}]
        cut 2 $x $my 0
        rect m3 [expr {$x - 0.15}] [expr {$my - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        cut 3 $x $y 0
    }
    rect m2 [expr {$mx - 0.14}] [expr {$my - $gy - 0.515}] [expr {$mx + 0.14}] [expr {$my - $gy + 0.075}]
    rect m2 [expr {$mx - 0.14}] [expr {$my + $gy - 0.075}] [expr {$mx + 0.14}] [expr {$pd_n_y + 0.14}]
    tie n [expr {$mx + 1.05}] [expr {$my - 0.4}] [expr {$mx + 1.35}] [expr {$my + 0.4}]
    rect m1 [expr {$mx + $d}] [expr {$my - 0.15}] [expr {$mx + 1.3}] [expr {$my + 0.15}]
    rect nwell [expr {$mx - 0.95}] [expr {$my - 0.95}] [expr {$mx + 1.8}] [expr {$my + 1.1}]

    # PD_N from the inverter to MPDREF and the MFILTER gate riser
    cut 1 [expr {$ix + 0.97}] $pd_n_y 0
    rect m2 [expr {$ix + 0.87}] [expr {$pd_n_y - 0.14}] [expr {$mx + 0.14}] [expr {$pd_n_y + 0.14}]
    return [dict create pd_x $pd_x refresh_x $rx]
}

# kit cell with its origin at (x, y), instance d_NAME
proc trimdac::cell_at {cell name x y} {
    variable ox
    variable oy
    box values [snap [expr {$ox + $x}]]um [snap [expr {$oy + $y}]]um \
        [snap [expr {$ox + $x}]]um [snap [expr {$oy + $y}]]um
    getcell $cell
    identify d_$name
}

# Magic writes rppd without EXTBlock (111/0), which the kit's rules need
# over the resistor, so the written GDS gets it over the pSD of every rppd.
proc trimdac::extblock {gds} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(block).insert(db.Region(cell.shapes(psd)).merged())
        count += 1
if count == 0:
    sys.exit("no rppd cell in " + sys.argv[1])
layout.write(sys.argv[1])
}
    exec $::env(PYTHON_EXE) -c $script $gds
}
