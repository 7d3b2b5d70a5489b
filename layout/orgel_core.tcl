# DRAWING HELPERS
namespace eval core {
    variable gap 0.8       ;# diffusion to diffusion between devices of a row

    proc snap {value} {
        return [format %.3f [expr {round($value / 0.005) * 0.005}]]
    }

    proc rect {layer x0 y0 x1 y1} {
        box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
        paint $layer
    }

    # Metal grows at the ends of the cut as in the kit's via procs, whose
    # own size check rounds a 0.2 um box down and refuses it.
    proc via {level x0 y0 x1 y1} {
        set below [expr {$level == 1 ? "m1" : "m$level"}]
        set above m[expr {$level + 1}]
        rect via$level $x0 $y0 $x1 $y1
        if {$level == 1} {
            rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.005}] [expr {$x1 + 0.05}] [expr {$y1 + 0.005}]
            rect m2 $x0 [expr {$y0 - 0.045}] $x1 [expr {$y1 + 0.045}]
        } elseif {$level % 2} {
            rect $below [expr {$x0 - 0.045}] $y0 [expr {$x1 + 0.045}] $y1
            rect $above $x0 [expr {$y0 - 0.045}] $x1 [expr {$y1 + 0.045}]
        } else {
            rect $below $x0 [expr {$y0 - 0.045}] $x1 [expr {$y1 + 0.045}]
            rect $above [expr {$x0 - 0.045}] $y0 [expr {$x1 + 0.045}] $y1
        }
    }

    # via stack from metal bottom to metal top over one box
    proc stack {bottom top x0 y0 x1 y1} {
        for {set level $bottom} {$level < $top} {incr level} {
            via $level $x0 $y0 $x1 $y1
        }
    }

    # Gate vias are left to the caller, because the generator's metal2 bar
    # across the fingers sits 0.15 um from the drain and source strips (M2.b).
    proc mos {type name x y w l nf} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 \
            conn_gates 1 viagate 0 doports 0
        select cell $name
        lassign [box values] x0 y0 x1 y1
        set dx [snap [expr {$x - ($x0 + $x1) / 2.0}]]
        set dy [snap [expr {$y - ($y0 + $y1) / 2.0}]]
        if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
        if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
        select clear
    }

    # x of the source and drain strips, drains at even positions
    proc strips {x l nf} {
        set pitch [expr {$l + 0.38}]
        set result {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend result [snap [expr {$x + ($k - $nf / 2.0) * $pitch}]]
        }
        return $result
    }

    # substrate or well tie strip, 0.3 um of contacts under metal1
    proc tie {kind x0 x1 y} {
        set y0 [expr {$y - 0.15}]
        set y1 [expr {$y + 0.15}]
        if {$kind eq "p"} {
            rect psd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
            rect psc $x0 $y0 $x1 $y1
        } else {
            rect nsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
            rect nsc $x0 $y0 $x1 $y1
        }
        rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    }

    # A row of devices of one width and length, centred on y.  Each slot is
    # {name nf gate drain source}; a slot with no gate is a dummy tied to the
    # row's ties.  Gate lines (metal3) run above the devices, straps (metal3)
    # below, each over the span that reach gives as {gates x0 x1 straps x0 x1
    # ties x0 x1}.  Returns the end of the row, the y span of every line and
    # strap, and the y of the two ties.
    proc row {type w l slots x y gates straps reach} {
        variable gap
        # the generator rounds half a finger up to the 5 nm grid
        set hw [snap [expr {$w / 2.0 + 1e-6}]]
        set pitch [expr {$l + 0.38}]
        set bar [expr {$y + $hw + 0.22}]
        # A gate under 0.3 um leaves no room for a metal2 pad between the
        # drain and source strips, so its via rises on metal1 by lift.
        set lift [expr {$l < 0.3 ? 0.35 : 0.0}]
        set pad [expr {$bar + $lift}]
        set kind [expr {$type eq "sg13_lv_pmos" ? "n" : "p"}]
        set tielow [expr {$y - $hw - 0.9}]
        set tiehigh [expr {$y + $hw + 0.9 + $lift}]
        set spans {}
        set lines {}
        set bands {}
        set index 0
        foreach net $gates {
            set centre [expr {$pad + 0.93 * $index}]
            dict lappend spans $net [list [expr {$centre - 0.25}] [expr {$centre + 0.25}]]
            dict set lines $net $centre
            incr index
        }
        set index 0
        foreach net $straps {
            set top [expr {$y - $hw - 0.5 - 0.9 * $index}]
            dict lappend spans $net [list [expr {$top - 0.6}] $top]
            dict set bands $net [list [expr {$top - 0.6}] $top]
            incr index
        }

        foreach slot $slots {
            lassign $slot name nf gate drain source
            set half [expr {$nf * $pitch / 2.0 + 0.15}]
            set cx [expr {$x + $half}]
            mos $type $name $cx $y $w $l $nf
            set xs [strips $cx $l $nf]
            set gx [expr {[lindex $xs [expr {($nf - 1) / 2}]] + $pitch / 2.0}]
            via 1 [expr {$gx - 0.1}] [expr {$pad - 0.1}] [expr {$gx + 0.1}] [expr {$pad + 0.1}]
            if {$lift > 0} {
                # the lower gate pad grows to the metal1 area rule
                set low [expr {$y - $hw - 0.22}]
                rect m1 [expr {$gx - 0.15}] $bar [expr {$gx + 0.15}] $pad
                rect m1 [expr {$gx - 0.2}] [expr {$low - 0.23}] [expr {$gx + 0.2}] [expr {$low + 0.08}]
            }
            if {$gate eq ""} {
                # dummy: one metal2 plate over strips and gate, down to the ties
                rect m2 [expr {[lindex $xs 0] - 0.1}] [expr {$tielow - 0.15}] \
                    [expr {[lindex $xs end] + 0.1}] [expr {$tiehigh + 0.15}]
                foreach ty [list $tielow $tiehigh] {
                    via 1 [lindex $xs 0] [expr {$ty - 0.1}] [lindex $xs end] [expr {$ty + 0.1}]
                }
            } else {
                set centre [dict get $lines $gate]
                set stub [expr {max($centre + 0.145, $pad + 0.58)}]
                rect m2 [expr {$gx - 0.1}] [expr {$pad - 0.145}] [expr {$gx + 0.1}] $stub
                via 2 [expr {$gx - 0.1}] [expr {$centre - 0.1}] [expr {$gx + 0.1}] [expr {$centre + 0.1}]
                set k 0
                foreach sx $xs {
                    lassign [dict get $bands [expr {$k % 2 ? $source : $drain}]] b0 b1
                    rect m2 [expr {$sx - 0.1}] $b0 [expr {$sx + 0.1}] [expr {$y - $hw + 0.1}]
                    via 2 [expr {$sx - 0.1}] [expr {$b0 + 0.1}] [expr {$sx + 0.1}] [expr {$b1 - 0.1}]
                    incr k
                }
            }
            set x [expr {$x + 2 * $half + $gap}]
        }

        set end [expr {$x - $gap}]
        lassign [dict get $reach gates] x0 x1
        dict for {net centre} $lines {
            rect m3 $x0 [expr {$centre - 0.25}] $x1 [expr {$centre + 0.25}]
        }
        lassign [dict get $reach straps] x0 x1
        dict for {net band} $bands {
            rect m3 $x0 [lindex $band 0] $x1 [lindex $band 1]
        }
        lassign [dict get $reach ties] x0 x1
        foreach ty [list $tielow $tiehigh] {
            tie $kind $x0 $x1 $ty
        }
        return [dict create end $end spans $spans ties [list $tielow $tiehigh]]
    }

    # width of a row of slots
    proc span {l slots} {
        variable gap
        set width [expr {-$gap}]
        foreach slot $slots {
            set width [expr {$width + [lindex $slot 1] * ($l + 0.38) + 0.3 + $gap}]
        }
        return $width
    }

    # vertical metal2 trunk at x, joined to every line or strap of its net
    # and, for the tie net, to the ties
    proc trunk {net x y0 y1 rows {ties 0} {width 0.6}} {
        set half [expr {$width / 2.0}]
        rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        foreach row $rows {
            if {[dict exists $row spans $net]} {
                foreach span [dict get $row spans $net] {
                    lassign $span s0 s1
                    via 2 [expr {$x - $half + 0.05}] [expr {$s0 + 0.1}] [expr {$x + $half - 0.05}] [expr {$s1 - 0.1}]
                }
            }
            if {$ties} {
                foreach ty [dict get $row ties] {
                    via 1 [expr {$x - $half + 0.05}] [expr {$ty - 0.1}] [expr {$x + $half - 0.05}] [expr {$ty + 0.1}]
                }
            }
        }
    }

    # Wires of the top level, vertical on metal2 and horizontal on metal3,
    # end on their end points; the via pads of connect cover the corners.
    proc vwire {x y0 y1 {width 0.6} {layer m2}} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
    }

    proc hwire {y x0 x1 {width 0.6} {layer m3}} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
    }

    # via stack centred on a crossing
    proc connect {x y bottom top {width 0.6}} {
        set half [expr {$width / 2.0 - 0.1}]
        stack $bottom $top [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # centre of one of a net's connection rectangles
    proc middle {rects {axis x} {index 0}} {
        lassign [lindex $rects $index] layer x0 y0 x1 y1
        return [expr {$axis eq "x" ? ($x0 + $x1) / 2.0 : ($y0 + $y1) / 2.0}]
    }

    proc pin {net layer x0 y0 x1 y1} {
        box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
        magic::label $net c $layer
        port make
    }
}

# BLOCKS
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach block {bias stage1 stage2 comp} {
    source $here/$block.tcl
}
set with_dac [file exists $here/trimdac.tcl]
if {$with_dac} {
    source $here/trimdac.tcl
}

# The kit's inverter and NOR2 keep their own layers only when read as
# read-only GDS cells.
proc core::kit_cells {} {
    drc off
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
}

# One block alone, for its own LVS and DRC.
proc core::block {name} {
    load orgel_$name
    set pins [${name}::draw 0 0]
    dict for {net rects} $pins {
        pin $net {*}[lindex $rects 0]
    }
    return [${name}::size]
}

proc core::draw {with_dac} {
    load orgel_core

    # FLOORPLAN
    set gap 8.0                     ;# channels between blocks
    set lower 12.0                  ;# channel above the DAC
    lassign [stage1::size] w1 h1
    lassign [stage2::size] w2 h2
    lassign [comp::size] wc hc
    lassign [bias::size] wb hb
    if {$with_dac} {
        lassign [trimdac::size] wd hd
    } else {
        lassign {260.0 130.0} wd hd
    }
    set x2 [expr {$w1 + $gap}]
    set width [expr {max($wd, $x2 + $wc + $gap + $wb)}]
    set y0 [expr {$hd + $lower}]
    set yc [expr {$y0 + $h2 + $gap}]
    lassign [comp::blank_size] wcb hcb
    set xcb [expr {$x2 + $w2 + 1.8}]    ;# CB, over the channel right of stage2
    set ycb [expr {$hd + 2.0}]
    set xb [expr {$width - $wb}]
    set yb [expr {$ycb + $wcb + 1.0}]
    set ytop [expr {max($y0 + $h1, max($yc + $hc, $yb + $hb))}]
    set height [expr {$ytop + 5.0}]

    set s1 [stage1::draw 0 $y0]
    set s2 [stage2::draw $x2 $y0]
    set cc [comp::draw $x2 $yc]
    set bb [bias::draw $xb $yb]
    set dac {}
    if {$with_dac} {
        set dac [trimdac::draw 0 0]
    }

    # TRACKS
    set dacvdd_y [expr {$hd + 1.5}]
    set vref_y [expr {$hd + 3.0}]
    set pbias_y [expr {$hd + 4.5}]
    set vss_y [expr {$hd + 6.5}]
    set out1_y [expr {$hd + 8.5}]
    set lega_y [expr {$hd + 10.0}]
    set pbias_top [expr {$ytop + 1.5}]
    set vdd_y [expr {$ytop + 3.5}]
    set pbias_x [expr {$w1 + 2.0}]
    set vss_x [expr {$w1 + 3.6}]
    set out1_x [expr {$w1 + 5.6}]
    set vdd_x [expr {$x2 + $wc + $gap / 2.0}]

    # SUPPLY RAILS
    rect m4 0 [expr {$vss_y - 0.8}] $width [expr {$vss_y + 0.8}]
    rect m4 0 [expr {$vdd_y - 0.8}] $width [expr {$vdd_y + 0.8}]
    foreach pins [list $s1 $s2] {
        set x [middle [dict get $pins VSS]]
        vwire $x $y0 $vss_y
        connect $x $vss_y 2 4
    }
    set x [middle [dict get $bb VSS]]
    vwire $x $yb $vss_y
    connect $x $vss_y 2 4
    set x [middle [dict get $cc VSS]]
    vwire $x $yc [expr {$yc - 4.0}]
    connect $x [expr {$yc - 4.0}] 2 3
    hwire [expr {$yc - 4.0}] $x $vss_x
    connect $vss_x [expr {$yc - 4.0}] 2 3
    vwire $vss_x [expr {$yc - 4.0}] $vss_y
    connect $vss_x $vss_y 2 4
    foreach pins [list $s1 $cc $bb] {
        set x [middle [dict get $pins VDD]]
        vwire $x [expr {[lindex [dict get $pins VDD] 0 4]}] $vdd_y
        connect $x $vdd_y 2 4
    }
    set x [middle [dict get $s2 VDD]]
    set y [expr {$y0 + $h2 + 1.8}]
    vwire $x [expr {$y0 + $h2}] $y
    connect $x $y 2 3
    hwire $y $x $vdd_x
    connect $vdd_x $y 2 3
    vwire $vdd_x $dacvdd_y $vdd_y 0.8
    connect $vdd_x $vdd_y 2 4 0.8

    # OUT1 FROM STAGE1 TO STAGE2, COMP AND THE DAC
    set y [middle [dict get $s1 OUT1] y 1]
    rect m2 $w1 [expr {$y - 0.3}] [expr {$w1 + 0.7}] [expr {$y + 0.3}]
    connect [expr {$w1 + 0.35}] $y 2 3
    rect m2 [expr {$x2 - 0.7}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    connect [expr {$x2 - 0.35}] $y 2 3
    hwire $y [expr {$w1 + 0.35}] [expr {$x2 - 0.35}]
    connect $out1_x $y 2 3
    set yz [middle [dict get $cc OUT1] y]
    vwire $out1_x $y $yz
    connect $out1_x $yz 2 3
    hwire $yz $out1_x [expr {$x2 - 0.35}]
    rect m2 [expr {$x2 - 0.7}] [expr {$yz - 0.3}] $x2 [expr {$yz + 0.3}]
    connect [expr {$x2 - 0.35}] $yz 2 3

    # PBIAS FROM THE BIAS TO STAGE1, STAGE2 AND THE DAC
    set x [middle [dict get $bb PBIAS]]
    vwire $x [expr {$yb + $hb}] $pbias_top
    connect $x $pbias_top 2 3
    set x1 [middle [dict get $s1 PBIAS]]
    hwire $pbias_top $x1 $x
    connect $x1 $pbias_top 2 3
    vwire $x1 [expr {$y0 + $h1}] $pbias_top
    connect $pbias_x $pbias_top 2 3
    vwire $pbias_x $pbias_y $pbias_top
    set y [middle [dict get $s2 PBIAS] y]
    connect $pbias_x $y 2 3
    hwire $y $pbias_x [expr {$x2 - 0.35}]
    rect m2 [expr {$x2 - 0.7}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    connect [expr {$x2 - 0.35}] $y 2 3
    connect $pbias_x $pbias_y 2 3

    # OUT TO THE RIGHT EDGE AND THE BOTTOM PLATE OF CC
    set y [middle [dict get $s2 OUT] y]
    set x [expr {$x2 + $w2}]
    rect m2 $x [expr {$y - 1.0}] [expr {$x + 1.2}] [expr {$y + 1.0}]
    stack 2 3 [expr {$x + 0.2}] [expr {$y - 0.8}] [expr {$x + 1.0}] [expr {$y + 0.8}]
    rect m3 $x [expr {$y - 1.0}] $width [expr {$y + 1.0}]
    pin OUT m3 [expr {$width - 1.5}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]
    lassign [lindex [dict get $s2 OUT] 1] layer x0 y1 x1 y2
    set ybottom [expr {$yc - 2.4}]
    rect m2 $x0 [expr {$y0 + $h2}] $x1 $yc
    rect m3 $x0 $ybottom $x1 $yc
    stack 2 3 [expr {$x0 + 0.1}] [expr {$ybottom + 0.1}] [expr {$x1 - 0.1}] [expr {$yc - 0.2}]

    # CB UNDER THE OUT WIRE, CBT UP TO COMP
    set cb [comp::draw_blank $xcb $ycb [middle [dict get $s2 OUT] y]]
    set x [middle [dict get $cb CBT]]
    vwire $x [middle [dict get $cb CBT] y] [middle [dict get $cc CBT] y] 0.6 m4

    # BLANK FROM THE TOP EDGE TO COMP
    set x [expr {$x2 - 1.5}]
    set y [middle [dict get $cc BLANK] y]
    vwire $x $y $height
    connect $x $y 2 3
    hwire $y $x $x2 0.5
    pin BLANK m2 [expr {$x - 0.3}] [expr {$height - 1.5}] [expr {$x + 0.3}] $height

    # BIAS PORTS AT THE TOP EDGE
    foreach net {IBIAS IPR} {
        set x [middle [dict get $bb $net]]
        vwire $x [expr {$yb + $hb}] $height
        pin $net m2 [expr {$x - 0.3}] [expr {$height - 1.5}] [expr {$x + 0.3}] $height
    }

    # VREF TO STAGE1 AND THE LEFT EDGE
    set x [middle [dict get $s1 INP]]
    vwire $x $y0 $vref_y
    connect $x $vref_y 2 3
    hwire $vref_y 0 $x

    # DAC CONNECTIONS
    if {$with_dac} {
        foreach {net track} [list LEGA $lega_y OUT1 $out1_y VREF $vref_y PBIAS $pbias_y] {
            set x [middle [dict get $dac $net]]
            rect m3 [expr {$x - 0.3}] $hd [expr {$x + 0.3}] [expr {$hd + 0.8}]
            connect $x [expr {$hd + 0.5}] 2 3
            vwire $x [expr {$hd + 0.5}] $track
            connect $x $track 2 3
        }
        foreach net {LEGA OUT1} track [list $lega_y $out1_y] {
            set x [middle [dict get $s1 $net]]
            vwire $x $y0 $track
            connect $x $track 2 3
            hwire $track $x [middle [dict get $dac $net]]
        }
        hwire $vref_y 0 [middle [dict get $dac VREF]]
        hwire $pbias_y [middle [dict get $dac PBIAS]] $pbias_x
        set x [middle [dict get $dac VSS]]
        vwire $x $hd $vss_y 0.8 m3
        connect $x $vss_y 3 4 0.8
        set x [middle [dict get $dac VDD]]
        vwire $x $hd $dacvdd_y 0.8 m3
        hwire $dacvdd_y $x $vdd_x 0.8
        connect $vdd_x $dacvdd_y 2 3 0.8
        foreach net {T4 T3 T2 T1 T0 PD} {
            lassign [lindex [dict get $dac $net] 0] layer x0 y1 x1 y2
            pin $net $layer $x0 0 $x1 1.5
        }

        # PD from the DAC's top edge up to the bias
        set x [middle [dict get $dac PD] x 1]
        set xp [middle [dict get $bb PD]]
        set y [expr {$hd + 11.0}]
        rect m3 [expr {$x - 0.3}] $hd [expr {$x + 0.3}] [expr {$hd + 0.8}]
        connect $x [expr {$hd + 0.5}] 2 3
        vwire $x [expr {$hd + 0.5}] $y
        connect $x $y 2 3
        hwire $y $x $xp
        connect $xp $y 2 3
        vwire $xp $y $yb
    }

    # PORTS
    pin VDD m4 0 [expr {$vdd_y - 0.8}] 1.5 [expr {$vdd_y + 0.8}]
    pin VSS m4 0 [expr {$vss_y - 0.8}] 1.5 [expr {$vss_y + 0.8}]
    pin VREF m3 0 [expr {$vref_y - 0.3}] 1.5 [expr {$vref_y + 0.3}]
    pin INN {*}[lindex [dict get $s1 INN] 0]
    return [list [snap $width] [snap $height]]
}

# Magic ends a batch script that fails with status 0, so every error
# is caught here and turned into a failing exit.
random seed 1
file mkdir $root/build/gds
set name [expr {[info exists env(ORGEL_BLOCK)] ? "orgel_$env(ORGEL_BLOCK)" : "orgel_core"}]
if {[catch {
    core::kit_cells
    if {$name eq "orgel_core"} {
        set size [core::draw $with_dac]
    } else {
        set size [core::block [string range $name 6 end]]
    }
    select top cell
    gds write $root/build/gds/$name.gds
    if {$name eq "orgel_core" && $with_dac && [info commands trimdac::extblock] ne ""} {
        trimdac::extblock $root/build/gds/$name.gds
    }
    puts "$name: [lindex $size 0] x [lindex $size 1] um"
} message]} {
    puts stderr "$name: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
