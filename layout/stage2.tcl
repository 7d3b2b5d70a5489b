namespace eval stage2 {
    variable width 35.2
    variable height 27.2

    proc size {} {
        variable width
        variable height
        return [list $width $height]
    }

    proc draw {x y} {
        variable width
        variable height

        # TRUNK COLUMNS
        set out1 [expr {$x + 2.1}]
        set pbias [expr {$x + 3.3}]
        set vss [expr {$x + 30.6}]       ;# VSS below, VDD above
        set vdd $vss
        set out [expr {$x + 32.7}]
        set left [expr {$x + 4.6}]

        # ROWS
        set sink {{s2_DUM1 2}}
        foreach unit {A B C D E F G} {
            lappend sink [list s2_M6$unit 2 OUT1 OUT VSS]
        }
        lappend sink {s2_DUM2 2}
        set source_low {{s2_DUM3 2}}
        set source_high {{s2_DUM5 2}}
        foreach unit {A B C D E F G} {
            lappend source_low [list s2_M7$unit 2 PBIAS OUT VDD]
        }
        foreach unit {H I J K L M N} {
            lappend source_high [list s2_M7$unit 2 PBIAS OUT VDD]
        }
        lappend source_low {s2_DUM4 2}
        lappend source_high {s2_DUM6 2}
        set right [expr {$left + [core::span 0.5 $sink]}]

        # M6 at the current density of M3 and M4
        set rows [core::row sg13_lv_nmos 3.0 0.5 $sink $left [expr {$y + 5.3}] {OUT1} {OUT VSS} \
            [dict create gates [list [expr {$out1 - 0.3}] $right] straps [list $left [expr {$out + 1.0}]] \
            ties [list [expr {$left - 0.6}] [expr {$vss + 0.3}]]]]

        # M7 in two rows in the VDD well
        set reach [dict create gates [list [expr {$pbias - 0.3}] $right] straps [list $left [expr {$out + 1.0}]] \
            ties [list [expr {$left - 0.6}] [expr {$vdd + 0.3}]]]
        set rowl [core::row sg13_lv_pmos 5.0 0.5 $source_low $left [expr {$y + 13.4}] {PBIAS} {OUT VDD} $reach]
        set rowh [core::row sg13_lv_pmos 5.0 0.5 $source_high $left [expr {$y + 21.8}] {PBIAS} {OUT VDD} $reach]
        core::rect nwell [expr {$left - 1.1}] [expr {$y + 13.4 - 3.9}] [expr {$vdd + 0.8}] [expr {$y + 21.8 + 3.9}]

        # TRUNKS
        set top [expr {$y + $height}]
        core::trunk OUT1 $out1 [expr {$y + 3.0}] [lindex [dict get $rows spans OUT1] 0 1] [list $rows]
        core::trunk PBIAS $pbias [lindex [dict get $rowl spans PBIAS] 0 0] \
            [lindex [dict get $rowh spans PBIAS] 0 1] [list $rowl $rowh]
        core::trunk VSS $vss $y [expr {[lindex [dict get $rows ties] 1] + 0.3}] [list $rows] 1
        core::trunk VDD $vdd [lindex [dict get $rowl spans VDD] 0 0] $top [list $rowl $rowh] 1
        core::trunk OUT $out [lindex [dict get $rows spans OUT] 0 0] $top [list $rows $rowl $rowh] 0 2.0

        # CONNECTIONS
        set right [expr {$x + $width}]
        core::rect m2 $x [expr {$y + 3.0}] $out1 [expr {$y + 3.6}]
        core::rect m2 $x [expr {$y + 20.0}] $pbias [expr {$y + 20.6}]
        core::rect m2 $out [expr {$y + 12.0}] $right [expr {$y + 14.0}]
        return [dict create \
            OUT1 [list [list m2 $x [expr {$y + 3.0}] [expr {$x + 1.5}] [expr {$y + 3.6}]]] \
            PBIAS [list [list m2 $x [expr {$y + 20.0}] [expr {$x + 1.5}] [expr {$y + 20.6}]]] \
            OUT [list [list m2 [expr {$right - 1.5}] [expr {$y + 12.0}] $right [expr {$y + 14.0}]] \
                      [list m2 [expr {$out - 1.0}] [expr {$top - 1.5}] [expr {$out + 1.0}] $top]] \
            VSS [list [list m2 [expr {$vss - 0.3}] $y [expr {$vss + 0.3}] [expr {$y + 1.5}]]] \
            VDD [list [list m2 [expr {$vdd - 0.3}] [expr {$top - 1.5}] [expr {$vdd + 0.3}] $top]]]
    }
}
