namespace eval comp {
    # SIZES FROM THE SCHEMATIC
    variable blank_cap_side 36.5     ;# CB
    variable mid_switch_w 4.0        ;# MBS, CBT to MID
    variable mid_switch_l 0.13
    variable out_switch_w 0.5        ;# MBO, CBT to OUT
    variable out_switch_l 0.13

    variable width 42.2
    variable height 30.2

    proc size {} {
        variable width
        variable height
        return [list $width $height]
    }

    proc blank_size {} {
        variable blank_cap_side
        set side [expr {$blank_cap_side + 1.2}]
        return [list $side [expr {$side + 3.3}]]
    }

    proc draw {x y} {
        variable width
        variable height
        variable mid_switch_w
        variable mid_switch_l
        variable out_switch_w
        variable out_switch_l

        # TRUNK COLUMNS
        set out1 [expr {$x + 2.1}]
        set vdd [expr {$x + 3.3}]
        set cbt [expr {$x + 8.0}]
        set vss [expr {$x + 9.0}]
        set left [expr {$x + 4.6}]
        set island [expr {$x + 10.5}]
        set cap [expr {$x + 16.0}]

        # ROWS
        # MBO at the bottom, MBS above it and MZ on top.  MZ sits 1 um higher
        # than the rules need, which keeps the coupling from the BLANK gate
        # line into MID near 0.5 fF.
        set hwo [expr {$out_switch_w / 2.0}]
        set hws [expr {$mid_switch_w / 2.0}]
        set yo [expr {$y + 2.25 + $hwo}]
        set ys [expr {$yo + $hwo + $hws + 3.1}]
        set yz [expr {max($y + 17.0, $ys + $hws + 7.1)}]

        # MZ, gate at VDD
        set rowz [core::row sg13_lv_nmos 6.0 1.0 {{c_MZ 2 VDD OUT1 MID}} $left $yz {VDD} {OUT1 MID} \
            [dict create gates [list [expr {$vdd - 0.3}] [expr {$left + 3.06}]] \
            straps [list [expr {$out1 - 0.3}] [expr {$island + 3.0}]] ties [list [expr {$left - 0.6}] [expr {$vss + 0.3}]]]]

        # BLANK inverter, rails to the VDD and VSS trunks
        set invx [expr {$x + 4.2}]
        set invy [expr {$y + 0.5}]
        box values [core::snap $invx] [core::snap $invy] [core::snap $invx] [core::snap $invy]
        getcell sg13g2_inv_1
        identify c_XINVB
        core::rect m1 [expr {$vdd - 0.3}] [expr {$invy + 3.56}] [expr {$invx + 1.44}] [expr {$invy + 4.0}]
        core::via 1 [expr {$vdd - 0.1}] [expr {$invy + 3.68}] [expr {$vdd + 0.1}] [expr {$invy + 3.88}]
        core::rect m2 [expr {$vdd - 0.3}] [expr {$invy + 3.5}] [expr {$vdd + 0.3}] [lindex [dict get $rowz spans VDD] 0 1]
        core::rect m1 $invx [expr {$invy - 0.22}] [expr {$vss + 0.3}] [expr {$invy + 0.22}]
        core::via 1 [expr {$vss - 0.2}] [expr {$invy - 0.1}] [expr {$vss + 0.2}] [expr {$invy + 0.1}]

        # MBO, gate from the inverter output
        set rowo [core::row sg13_lv_nmos $out_switch_w $out_switch_l {{c_MBO 1 BLANK_N CBT OUT}} [expr {$x + 6.3}] $yo \
            {BLANK_N} {OUT CBT} [dict create gates [list [expr {$invx + 0.97}] [expr {$x + 7.3}]] \
            straps [list [expr {$x + 6.3}] [expr {$x + 16.5}]] ties [list [expr {$x + 6.3}] [expr {$vss + 0.3}]]]]
        lassign [lindex [dict get $rowo spans BLANK_N] 0] g0 g1
        set gy [expr {($g0 + $g1) / 2.0}]
        core::stack 1 3 [expr {$invx + 0.87}] [expr {$gy - 0.1}] [expr {$invx + 1.07}] [expr {$gy + 0.1}]
        core::rect m2 [expr {$invx + 0.83}] [expr {$gy - 0.26}] [expr {$invx + 1.11}] [expr {$gy + 0.26}]

        # MBS beside MZ, gate line on BLANK
        set rows [core::row sg13_lv_nmos $mid_switch_w $mid_switch_l {{c_MBS 1 BLANK CBT MID}} [expr {$x + 10.0}] $ys \
            {BLANK} {CBT MID} [dict create gates [list $x [expr {$x + 11.0}]] \
            straps [list [expr {$cbt - 0.3}] [expr {$island + 3.0}]] ties [list [expr {$cbt + 0.6}] [expr {$x + 11.2}]]]]
        lassign [lindex [dict get $rows spans BLANK] 0] b0 b1
        set ax [expr {$invx + 0.4675}]
        set ay [expr {$invy + 1.685}]
        core::via 1 [expr {$ax - 0.1}] [expr {$ay - 0.1}] [expr {$ax + 0.1}] [expr {$ay + 0.1}]
        core::rect m2 [expr {$ax - 0.1}] [expr {$ay - 0.145}] [expr {$ax + 0.1}] [expr {$b1 - 0.05}]
        core::via 2 [expr {$ax - 0.1}] [expr {$b0 + 0.15}] [expr {$ax + 0.1}] [expr {$b1 - 0.15}]

        # OUT strap of MBO on to the OUT wire under Cc
        lassign [lindex [dict get $rowo spans OUT] 0] o0 o1
        core::rect m3 [expr {$x + 16.0}] $o0 [expr {$cap + 1.5}] $o1

        # Cc, bottom plate (Metal5) on OUT
        box values [core::snap $cap] [core::snap [expr {$y + 4.0}]] [core::snap $cap] [core::snap [expr {$y + 4.0}]]
        magic::gencell sg13g2::cap_cmim c_CC w 23.5 l 23.5
        select clear

        # MID from the MZ and MBS source straps up to the top plate
        lassign [lindex [dict get $rowz spans MID] 0] m0 m1
        lassign [lindex [dict get $rows spans MID] 0] s0 s1
        core::via 3 [expr {$island + 0.5}] [expr {$m0 + 0.1}] [expr {$island + 2.5}] [expr {$m1 - 0.1}]
        core::via 3 [expr {$island + 0.5}] [expr {$s0 + 0.1}] [expr {$island + 2.5}] [expr {$s1 - 0.1}]
        core::rect m4 [expr {$island + 0.3}] [expr {$s0 - 0.2}] [expr {$island + 2.7}] [expr {$m0 + 3.4}]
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
        set right [expr {$x + $width}]
        core::trunk OUT1 $out1 [expr {$y + 3.0}] [lindex [dict get $rowz spans OUT1] 0 1] [list $rowz]
        core::trunk VDD $vdd [lindex [dict get $rowz spans VDD] 0 0] $top [list $rowz]
        core::trunk VSS $vss $y [expr {[lindex [dict get $rowz ties] 1] + 0.3}] [list $rowz $rowo $rows] 1
        lassign [lindex [dict get $rowo spans CBT] 0] c0 c1
        core::trunk CBT $cbt $c0 [lindex [dict get $rows spans CBT] 0 1] [list $rowo $rows]

        # CBT out to the right edge on metal4
        core::via 3 [expr {$cbt - 0.25}] [expr {$c0 + 0.1}] [expr {$cbt + 0.25}] [expr {$c1 - 0.1}]
        core::rect m4 [expr {$cbt - 0.3}] $c0 $right $c1

        # CONNECTIONS
        core::rect m2 $x [expr {$y + 3.0}] $out1 [expr {$y + 3.6}]
        return [dict create \
            OUT1 [list [list m2 $x [expr {$y + 3.0}] [expr {$x + 1.5}] [expr {$y + 3.6}]]] \
            OUT [list [list m3 [expr {$plate0 + 0.25}] $y [expr {$plate1 - 0.25}] [expr {$y + 1.5}]]] \
            VSS [list [list m2 [expr {$vss - 0.3}] $y [expr {$vss + 0.3}] [expr {$y + 1.5}]]] \
            VDD [list [list m2 [expr {$vdd - 0.3}] [expr {$top - 1.5}] [expr {$vdd + 0.3}] $top]] \
            BLANK [list [list m3 $x $b0 [expr {$x + 1.5}] $b1]] \
            CBT [list [list m4 [expr {$right - 1.5}] $c0 $right $c1]]]
    }

    # CB in a box of its own, bottom plate on the OUT wire that runs under
    # it at out_y, top plate out at the upper left corner on a Metal5 island
    proc draw_blank {x y out_y} {
        variable blank_cap_side
        set side [expr {$blank_cap_side + 1.2}]
        box values [core::snap $x] [core::snap $y] [core::snap $x] [core::snap $y]
        magic::gencell sg13g2::cap_cmim c_CB w $blank_cap_side l $blank_cap_side \
            wmax $blank_cap_side lmax $blank_cap_side
        select clear

        core::via 4 [expr {$x + 1.0}] [expr {$out_y - 0.7}] [expr {$x + $side - 1.0}] [expr {$out_y + 0.7}]
        core::via 3 [expr {$x + 1.0}] [expr {$out_y - 0.7}] [expr {$x + $side - 1.0}] [expr {$out_y + 0.7}]

        set top [expr {$y + $side}]
        core::rect m6 $x [expr {$top - 2.0}] [expr {$x + 3.0}] [expr {$top + 3.3}]
        core::rect m5 $x [expr {$top + 0.8}] [expr {$x + 3.0}] [expr {$top + 3.3}]
        core::rect via5 [expr {$x + 0.9}] [expr {$top + 1.5}] [expr {$x + 2.1}] [expr {$top + 2.7}]
        core::via 4 [expr {$x + 0.5}] [expr {$top + 1.3}] [expr {$x + 2.5}] [expr {$top + 2.9}]
        return [dict create CBT [list [list m4 [expr {$x + 0.3}] [expr {$top + 1.1}] [expr {$x + 2.7}] [expr {$top + 3.1}]]]]
    }
}
