namespace eval bias {
    variable width 54.6
    variable height 33.5

    proc size {} {
        variable width
        variable height
        return [list $width $height]
    }

    proc draw {x y} {
        variable width
        variable height

        # TRUNK COLUMNS
        set vdd [expr {$x + 46.8}]
        set pbias [expr {$x + 48.0}]
        set vss [expr {$x + 49.2}]
        set ibias [expr {$x + 50.4}]
        set nbias [expr {$x + 51.6}]
        set ipr [expr {$x + 52.8}]
        set left [expr {$x + 2.5}]
        set ties [list [expr {$left - 0.6}] [expr {$vss + 0.3}]]

        # NBIAS filter resistor
        set rowr [core::row sg13_lv_nmos 0.5 20 {{b_MNR 1 VDD IBIAS NBIAS}} $left [expr {$y + 4.0}] \
            {VDD} {IBIAS NBIAS} [dict create gates [list $left [expr {$vdd + 0.3}]] \
            straps [list $left [expr {$nbias + 0.3}]] ties $ties]]

        # mirror units, the IBIAS diode (A) interdigitated with the PBIAS and IPR sinks
        set low {{b_DUM1 1} {b_MN2A 1 NBIAS PBIAS VSS} {b_MN1A 1 IBIAS IBIAS VSS} {b_MN2B 1 NBIAS PBIAS VSS}
                 {b_MN2C 1 NBIAS PBIAS VSS} {b_MN1B 1 IBIAS IBIAS VSS} {b_MN2D 1 NBIAS PBIAS VSS} {b_DUM2 1}}
        set high {{b_DUM3 1} {b_MN1C 1 IBIAS IBIAS VSS} {b_MN2E 1 NBIAS PBIAS VSS} {b_MNI 1 NBIAS IPR VSS}
                  {b_DUM4 1} {b_MN2F 1 NBIAS PBIAS VSS} {b_MN1D 1 IBIAS IBIAS VSS} {b_DUM5 1}}
        set rowl [core::row sg13_lv_nmos 2.0 4.0 $low $left [expr {$y + 9.5}] {IBIAS NBIAS} {IBIAS PBIAS VSS} \
            [dict create gates [list $left [expr {$nbias + 0.3}]] straps [list $left [expr {$ibias + 0.3}]] ties $ties]]
        set rowh [core::row sg13_lv_nmos 2.0 4.0 $high $left [expr {$y + 17.0}] {IBIAS NBIAS} {IBIAS PBIAS IPR VSS} \
            [dict create gates [list $left [expr {$nbias + 0.3}]] straps [list $left [expr {$ipr + 0.3}]] ties $ties]]

        # NBIAS filter capacitor
        set rowc [core::row sg13_lv_nmos 10.0 10.0 {{b_MNC 1 NBIAS VSS VSS}} $left [expr {$y + 25.8}] \
            {NBIAS} {VSS} [dict create gates [list $left [expr {$nbias + 0.3}]] \
            straps [list $left [expr {$vss + 0.3}]] ties $ties]]

        # PBIAS diode in its VDD well
        set start [expr {$x + 16.0}]
        set rowp [core::row sg13_lv_pmos 5.0 0.5 {{b_DUM6 2} {b_MPB 2 PBIAS PBIAS VDD} {b_DUM7 2}} $start [expr {$y + 25.8}] \
            {PBIAS} {PBIAS VDD} [dict create gates [list $start [expr {$pbias + 0.3}]] \
            straps [list $start [expr {$pbias + 0.3}]] ties [list [expr {$start - 0.6}] [expr {$vdd + 0.3}]]]]
        core::rect nwell [expr {$start - 1.1}] [expr {$y + 25.8 - 3.9}] [expr {$vdd + 0.8}] [expr {$y + 25.8 + 3.9}]

        # TRUNKS
        set top [expr {$y + $height}]
        set all [list $rowr $rowl $rowh $rowc]
        core::trunk VDD $vdd [lindex [dict get $rowr spans VDD] 0 0] $top [list $rowr]
        core::trunk VDD $vdd [lindex [dict get $rowr spans VDD] 0 0] $top [list $rowp] 1
        core::trunk PBIAS $pbias [lindex [dict get $rowl spans PBIAS] 0 0] $top [list $rowl $rowh $rowp]
        core::trunk VSS $vss $y [expr {[lindex [dict get $rowc ties] 1] + 0.3}] $all 1
        core::trunk IBIAS $ibias [lindex [dict get $rowr spans IBIAS] 0 0] $top $all
        core::trunk NBIAS $nbias [lindex [dict get $rowr spans NBIAS] 0 0] $top $all
        core::trunk IPR $ipr [lindex [dict get $rowh spans IPR] 0 0] $top [list $rowh]

        # CONNECTIONS
        set pins {}
        foreach net {VDD PBIAS IBIAS NBIAS IPR} column [list $vdd $pbias $ibias $nbias $ipr] {
            dict set pins $net [list [list m2 [expr {$column - 0.3}] [expr {$top - 1.5}] [expr {$column + 0.3}] $top]]
        }
        dict set pins VSS [list [list m2 [expr {$vss - 0.3}] $y [expr {$vss + 0.3}] [expr {$y + 1.5}]]]
        return $pins
    }
}
