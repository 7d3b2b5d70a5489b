namespace eval comp {
    variable width 42.2
    variable height 30.2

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
        set vdd [expr {$x + 3.3}]
        set vss [expr {$x + 9.0}]
        set left [expr {$x + 4.6}]
        set island [expr {$x + 10.5}]
        set cap [expr {$x + 16.0}]

        # MZ, gate at VDD
        set rowz [core::row sg13_lv_nmos 6.0 1.0 {{c_MZ 2 VDD OUT1 MID}} $left [expr {$y + 16.0}] {VDD} {OUT1 MID} \
            [dict create gates [list [expr {$vdd - 0.3}] [expr {$left + 3.06}]] \
            straps [list [expr {$out1 - 0.3}] [expr {$island + 3.0}]] ties [list [expr {$left - 0.6}] [expr {$vss + 0.3}]]]]

        # Cc, bottom plate (Metal5) on OUT
        box values [core::snap $cap] [core::snap [expr {$y + 4.0}]] [core::snap $cap] [core::snap [expr {$y + 4.0}]]
        magic::gencell sg13g2::cap_cmim c_CC w 23.5 l 23.5
        select clear

        # MID from the MZ source strap up to the top plate
        lassign [lindex [dict get $rowz spans MID] 0] m0 m1
        core::via 3 [expr {$island + 0.5}] [expr {$m0 + 0.1}] [expr {$island + 2.5}] [expr {$m1 - 0.1}]
        core::rect m4 [expr {$island + 0.3}] [expr {$m0 - 0.2}] [expr {$island + 2.7}] [expr {$m0 + 3.4}]
        core::via 4 [expr {$island + 0.5}] [expr {$m0 + 2.2}] [expr {$island + 2.5}] [expr {$m0 + 3.0}]
        core::rect m5 $island [expr {$m0 - 0.2}] [expr {$island + 3.0}] [expr {$m0 + 5.6}]
        core::rect via5 [expr {$island + 0.9}] [expr {$m0 + 4.0}] [expr {$island + 2.1}] [expr {$m0 + 5.2}]
        core::rect m6 $island [expr {$m0 + 3.3}] [expr {$cap + 4.0}] [expr {$m0 + 5.9}]

        # OUT under the bottom plate
        set plate0 [expr {$cap + 1.0}]
        set plate1 [expr {$cap + 23.7}]
        core::rect m5 $plate0 [expr {$y + 1.6}] $plate1 [expr {$y + 4.5}]
        core::via 4 [expr {$plate0 + 0.3}] [expr {$y + 1.9}] [expr {$plate1 - 0.3}] [expr {$y + 3.4}]
        core::via 3 [expr {$plate0 + 0.3}] [expr {$y + 1.9}] [expr {$plate1 - 0.3}] [expr {$y + 3.4}]
        core::rect m3 [expr {$plate0 + 0.25}] $y [expr {$plate1 - 0.25}] [expr {$y + 3.4}]

        # TRUNKS
        set top [expr {$y + $height}]
        core::trunk OUT1 $out1 [expr {$y + 3.0}] [lindex [dict get $rowz spans OUT1] 0 1] [list $rowz]
        core::trunk VDD $vdd [lindex [dict get $rowz spans VDD] 0 0] $top [list $rowz]
        core::trunk VSS $vss $y [expr {[lindex [dict get $rowz ties] 1] + 0.3}] [list $rowz] 1

        # CONNECTIONS
        core::rect m2 $x [expr {$y + 3.0}] $out1 [expr {$y + 3.6}]
        return [dict create \
            OUT1 [list [list m2 $x [expr {$y + 3.0}] [expr {$x + 1.5}] [expr {$y + 3.6}]]] \
            OUT [list [list m3 [expr {$plate0 + 0.25}] $y [expr {$plate1 - 0.25}] [expr {$y + 1.5}]]] \
            VSS [list [list m2 [expr {$vss - 0.3}] $y [expr {$vss + 0.3}] [expr {$y + 1.5}]]] \
            VDD [list [list m2 [expr {$vdd - 0.3}] [expr {$top - 1.5}] [expr {$vdd + 0.3}] $top]]]
    }
}
