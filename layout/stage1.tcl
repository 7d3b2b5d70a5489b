namespace eval stage1 {
    variable width 35.0
    variable height 40.5

    proc size {} {
        variable width
        variable height
        return [list $width $height]
    }

    proc draw {x y} {
        variable width
        variable height

        # TRUNK COLUMNS
        set inn [expr {$x + 2.1}]
        set inp [expr {$x + 3.3}]
        set pbias $inn
        set tail [expr {$x + 29.4}]
        set lega [expr {$x + 30.6}]
        set vss [expr {$x + 31.8}]       ;# VSS below, VDD above
        set vdd $vss
        set out1 [expr {$x + 33.0}]
        set left [expr {$x + 4.6}]

        # ROWS
        set pair_a {{s1_DUM1 2} {s1_M1A 4 INN LEGA TAIL} {s1_M2A 4 INP OUT1 TAIL}
                    {s1_M2B 4 INP OUT1 TAIL} {s1_M1B 4 INN LEGA TAIL} {s1_DUM2 2}}
        set pair_b {{s1_DUM3 2} {s1_M2C 4 INP OUT1 TAIL} {s1_M1C 4 INN LEGA TAIL}
                    {s1_M1D 4 INN LEGA TAIL} {s1_M2D 4 INP OUT1 TAIL} {s1_DUM4 2}}
        set mirror {{s1_DUM5 1} {s1_M3A 1 LEGA LEGA VSS} {s1_M4A 1 LEGA OUT1 VSS}
                    {s1_M4B 1 LEGA OUT1 VSS} {s1_M3B 1 LEGA LEGA VSS} {s1_DUM6 1}}
        set tailrow {{s1_DUM7 2} {s1_M5A 2 PBIAS TAIL VDD} {s1_M5B 2 PBIAS TAIL VDD}
                     {s1_M5C 2 PBIAS TAIL VDD} {s1_M5D 2 PBIAS TAIL VDD} {s1_DUM8 2}}
        set pairwidth [core::span 0.5 $pair_a]
        set right [expr {$left + $pairwidth}]

        # NMOS mirror, M3 and M4 interdigitated
        set start [expr {$left + ($pairwidth - [core::span 0.5 $mirror]) / 2.0}]
        set rowm [core::row sg13_lv_nmos 3.2 0.5 $mirror $start [expr {$y + 6.5}] \
            {LEGA} {LEGA VSS OUT1} [dict create gates [list $start [expr {$lega + 0.3}]] \
            straps [list $start [expr {$out1 + 0.3}]] ties [list [expr {$start - 0.6}] [expr {$out1 + 0.3}]]]]

        # input pair, ABBA crossed over two rows in the TAIL well
        set reach [dict create gates [list [expr {$inn - 0.3}] $right] \
            straps [list $left [expr {$out1 + 0.3}]] ties [list [expr {$left - 0.6}] [expr {$tail + 0.3}]]]
        set rowa [core::row sg13_lv_pmos 5.625 0.5 $pair_a $left [expr {$y + 15.0}] \
            {INN INP} {LEGA TAIL OUT1} $reach]
        set rowb [core::row sg13_lv_pmos 5.625 0.5 $pair_b $left [expr {$y + 25.3}] \
            {INN INP} {LEGA TAIL OUT1} $reach]
        core::rect nwell [expr {$left - 1.1}] [expr {$y + 15.0 - 4.3}] [expr {$tail + 0.8}] [expr {$y + 25.3 + 4.3}]

        # tail M5 in its own VDD well
        set start [expr {$left + ($pairwidth - [core::span 0.5 $tailrow]) / 2.0}]
        set rowt [core::row sg13_lv_pmos 5.0 0.5 $tailrow $start [expr {$y + 34.8}] \
            {PBIAS} {TAIL VDD} [dict create gates [list [expr {$pbias - 0.3}] $right] \
            straps [list $start [expr {$vdd + 0.3}]] ties [list [expr {$start - 0.6}] [expr {$vdd + 0.3}]]]]
        core::rect nwell [expr {$start - 1.1}] [expr {$y + 34.8 - 4.0}] [expr {$vdd + 0.8}] [expr {$y + 34.8 + 4.0}]

        # TRUNKS
        set top [expr {$y + $height}]
        core::trunk INN $inn [lindex [dict get $rowa spans INN] 0 0] \
            [lindex [dict get $rowb spans INN] 0 1] [list $rowa $rowb]
        core::trunk INP $inp $y [lindex [dict get $rowb spans INP] 0 1] [list $rowa $rowb]
        core::trunk PBIAS $pbias [lindex [dict get $rowt spans PBIAS] 0 0] $top [list $rowt]
        set low [lindex [dict get $rowa spans OUT1] 0 0]
        set high [lindex [dict get $rowt spans TAIL] 0 1]
        core::trunk TAIL $tail $low $high [list $rowa $rowb] 1
        core::trunk TAIL $tail $low $high [list $rowt]
        core::trunk LEGA $lega $y [lindex [dict get $rowb spans LEGA] 0 1] [list $rowm $rowa $rowb]
        core::trunk OUT1 $out1 $y [lindex [dict get $rowb spans OUT1] 0 1] [list $rowm $rowa $rowb]
        core::trunk VSS $vss $y [expr {[lindex [dict get $rowm ties] 1] + 0.3}] [list $rowm] 1
        core::trunk VDD $vdd [lindex [dict get $rowt spans VDD] 0 0] $top [list $rowt] 1

        # CONNECTIONS
        set right [expr {$x + $width}]
        core::rect m2 $x [expr {$y + 19.9}] $inn [expr {$y + 20.5}]
        core::rect m2 $out1 [expr {$y + 3.0}] $right [expr {$y + 3.6}]
        set bottom [expr {$y + 1.5}]
        return [dict create \
            INN [list [list m2 $x [expr {$y + 19.9}] [expr {$x + 1.5}] [expr {$y + 20.5}]]] \
            INP [list [list m2 [expr {$inp - 0.3}] $y [expr {$inp + 0.3}] $bottom]] \
            LEGA [list [list m2 [expr {$lega - 0.3}] $y [expr {$lega + 0.3}] $bottom]] \
            OUT1 [list [list m2 [expr {$out1 - 0.3}] $y [expr {$out1 + 0.3}] $bottom] \
                       [list m2 [expr {$right - 1.5}] [expr {$y + 3.0}] $right [expr {$y + 3.6}]]] \
            VSS [list [list m2 [expr {$vss - 0.3}] $y [expr {$vss + 0.3}] $bottom]] \
            PBIAS [list [list m2 [expr {$pbias - 0.3}] [expr {$top - 1.5}] [expr {$pbias + 0.3}] $top]] \
            VDD [list [list m2 [expr {$vdd - 0.3}] [expr {$top - 1.5}] [expr {$vdd + 0.3}] $top]]]
    }
}
