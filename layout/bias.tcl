namespace eval bias {
    variable width 58.2
    variable height 40.0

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
        set sink [expr {$x + 49.2}]          ;# PBIAS_SINK
        set vss [expr {$x + 50.4}]
        set ibias [expr {$x + 51.6}]
        set nbias [expr {$x + 52.8}]
        set ipr [expr {$x + 54.0}]
        set ipr_sink [expr {$x + 55.2}]
        set pd_n [expr {$x + 56.4}]
        set left [expr {$x + 2.5}]
        set ties [list [expr {$left - 0.6}] [expr {$vss + 0.3}]]

        # PD inverter and the PBIAS and IPR series switches
        # The inverter's VSS rail lies on the lower tie of the switch row.
        set sy [expr {$y + 4.5}]
        set invx [expr {$x + 34.0}]
        set invy [expr {$sy - 1.4}]
        box values [core::snap $invx] [core::snap $invy] [core::snap $invx] [core::snap $invy]
        getcell sg13g2_inv_1
        identify b_XPDINV
        set start [expr {$invx + 2.5}]
        set rows [core::row sg13_lv_nmos 1.0 0.5 {{b_MSP 4 PD_N PBIAS PBIAS_SINK} {b_MSI 1 PD_N IPR IPR_SINK}} \
            $start $sy {PD_N} {PBIAS PBIAS_SINK IPR IPR_SINK} [dict create gates [list [expr {$invx + 0.82}] [expr {$pd_n + 0.3}]] \
            straps [list $start [expr {$ipr_sink + 0.3}]] ties [list [expr {$start - 0.2}] [expr {$vss + 0.3}]]]]
        core::rect m1 [expr {$invx + 1.4}] [expr {$invy - 0.22}] $start [expr {$invy + 0.22}]
        core::rect m1 [expr {$invx + 1.4}] [expr {$invy + 3.56}] [expr {$vdd + 0.3}] [expr {$invy + 4.0}]
        core::via 1 [expr {$vdd - 0.25}] [expr {$invy + 3.68}] [expr {$vdd + 0.25}] [expr {$invy + 3.88}]
        set gy [expr {$sy + 0.72}]
        core::stack 1 3 [expr {$invx + 0.87}] [expr {$gy - 0.1}] [expr {$invx + 1.07}] [expr {$gy + 0.1}]
        core::rect m2 [expr {$invx + 0.83}] [expr {$gy - 0.26}] [expr {$invx + 1.11}] [expr {$gy + 0.26}]
        set ax [expr {$invx + 0.4675}]
        set ay [expr {$invy + 1.685}]
        core::via 1 [expr {$ax - 0.1}] [expr {$ay - 0.1}] [expr {$ax + 0.1}] [expr {$ay + 0.1}]
        core::rect m2 [expr {$ax - 0.1}] $y [expr {$ax + 0.1}] [expr {$ay + 0.145}]

        # NBIAS filter resistor, opened in power-down
        set ry [expr {$y + 10.5}]
        set rowr [core::row sg13_lv_nmos 0.5 20 {{b_MNR 1 PD_N IBIAS NBIAS}} $left $ry \
            {PD_N} {IBIAS NBIAS} [dict create gates [list $left [expr {$pd_n + 0.3}]] \
            straps [list $left [expr {$nbias + 0.3}]] ties $ties]]

        # mirror units, the IBIAS diode (A) interdigitated with the PBIAS and IPR sinks
        set low {{b_DUM1 1} {b_MN2A 1 NBIAS PBIAS_SINK VSS} {b_MN1A 1 IBIAS IBIAS VSS} {b_MN2B 1 NBIAS PBIAS_SINK VSS}
                 {b_MN2C 1 NBIAS PBIAS_SINK VSS} {b_MN1B 1 IBIAS IBIAS VSS} {b_MN2D 1 NBIAS PBIAS_SINK VSS} {b_DUM2 1}}
        set high {{b_DUM3 1} {b_MN1C 1 IBIAS IBIAS VSS} {b_MN2E 1 NBIAS PBIAS_SINK VSS} {b_MNI 1 NBIAS IPR_SINK VSS}
                  {b_DUM4 1} {b_MN2F 1 NBIAS PBIAS_SINK VSS} {b_MN1D 1 IBIAS IBIAS VSS} {b_DUM5 1}}
        set rowl [core::row sg13_lv_nmos 2.0 4.0 $low $left [expr {$ry + 5.5}] {IBIAS NBIAS} {IBIAS PBIAS_SINK VSS} \
            [dict create gates [list $left [expr {$nbias + 0.3}]] straps [list $left [expr {$ibias + 0.3}]] ties $ties]]
        set rowh [core::row sg13_lv_nmos 2.0 4.0 $high $left [expr {$ry + 13.0}] {IBIAS NBIAS} {IBIAS PBIAS_SINK IPR_SINK VSS} \
            [dict create gates [list $left [expr {$nbias + 0.3}]] straps [list $left [expr {$ipr_sink + 0.3}]] ties $ties]]

        # NBIAS filter capacitor
        set cy [expr {$ry + 21.8}]
        set rowc [core::row sg13_lv_nmos 10.0 10.0 {{b_MNC 1 NBIAS VSS VSS}} $left $cy \
            {NBIAS} {VSS} [dict create gates [list $left [expr {$nbias + 0.3}]] \
            straps [list $left [expr {$vss + 0.3}]] ties $ties]]

        # PBIAS diode and the PBIAS and IPR pull-ups in one VDD well
        set start [expr {$x + 16.0}]
        set wellties [list [expr {$start - 0.6}] [expr {$vdd + 0.3}]]
        set rowp [core::row sg13_lv_pmos 5.0 0.5 {{b_DUM6 2} {b_MPB 2 PBIAS PBIAS VDD} {b_DUM7 2}} $start $cy \
            {PBIAS} {PBIAS VDD} [dict create gates [list $start [expr {$pbias + 0.3}]] \
            straps [list $start [expr {$pbias + 0.3}]] ties $wellties]]
        set start [expr {[dict get $rowp end] + 2.2}]
        set rowu [core::row sg13_lv_pmos 0.5 0.5 {{b_MPP 1 PD_N PBIAS VDD} {b_MPI 1 PD_N IPR VDD}} $start [expr {$cy + 0.6}] \
            {PD_N} {PBIAS IPR VDD} [dict create gates [list $start [expr {$pd_n + 0.3}]] \
            straps [list $start [expr {$ipr + 0.3}]] ties [list [expr {$start - 0.6}] [expr {$vdd + 0.3}]]]]
        core::rect nwell [expr {$x + 14.9}] [expr {$cy - 3.9}] [expr {$vdd + 0.8}] [expr {$cy + 3.9}]

        # TRUNKS
        set top [expr {$y + $height}]
        set all [list $rows $rowr $rowl $rowh $rowc]
        core::trunk VDD $vdd [expr {$invy + 3.6}] $top [list $rowp $rowu] 1
        core::trunk PBIAS $pbias [lindex [dict get $rows spans PBIAS] 0 0] $top [list $rows $rowp $rowu]
        core::trunk PBIAS_SINK $sink [lindex [dict get $rows spans PBIAS_SINK] 0 0] \
            [lindex [dict get $rowh spans PBIAS_SINK] 0 1] [list $rows $rowl $rowh]
        core::trunk VSS $vss $y [expr {[lindex [dict get $rowc ties] 1] + 0.3}] $all 1
        core::trunk IBIAS $ibias [lindex [dict get $rowr spans IBIAS] 0 0] $top $all
        core::trunk NBIAS $nbias [lindex [dict get $rowr spans NBIAS] 0 0] $top $all
        core::trunk IPR $ipr [lindex [dict get $rows spans IPR] 0 0] $top [list $rows $rowu]
        core::trunk IPR_SINK $ipr_sink [lindex [dict get $rows spans IPR_SINK] 0 0] \
            [lindex [dict get $rowh spans IPR_SINK] 0 1] [list $rows $rowh]
        core::trunk PD_N $pd_n [lindex [dict get $rows spans PD_N] 0 0] \
            [lindex [dict get $rowu spans PD_N] 0 1] [list $rows $rowr $rowu]

        # CONNECTIONS
        set pins {}
        foreach net {VDD PBIAS IBIAS NBIAS IPR} column [list $vdd $pbias $ibias $nbias $ipr] {
            dict set pins $net [list [list m2 [expr {$column - 0.3}] [expr {$top - 1.5}] [expr {$column + 0.3}] $top]]
        }
        dict set pins VSS [list [list m2 [expr {$vss - 0.3}] $y [expr {$vss + 0.3}] [expr {$y + 1.5}]]]
        dict set pins PD [list [list m2 [expr {$ax - 0.1}] $y [expr {$ax + 0.1}] [expr {$y + 1.5}]]]
        return $pins
    }
}
