package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches register_lib.tcl]

proc case {name} {
    file join $::here cases $name
}

set order {VDD VSS RST_N CLK Y[1] Y[0]}

proc convert {netlist {ports {}}} {
    if {$ports eq ""} {
        set ports $::order
    }
    set target [makeFile {} register_converted.spice]
    register::toSpice [case $netlist] [case register_cells.spice] $ports $target
    set channel [open $target]
    set text [read $channel]
    close $channel
    return $text
}

proc expected {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

# NETLIST
test register-netlist-1 {pins follow the library, ports the order given} -body {
    string equal [convert register_netlist.v] [expected register_netlist.spice]
} -result 1

test register-netlist-2 {the library's pin orders, continuation and params included} -body {
    set orders [register::pinOrders [case register_cells.spice]]
    list [dict get $orders tc_dff] [dict get $orders tc_inv] [dict get $orders tc_buf]
} -result {{Q CLK D RESET_B VDD VSS} {VSS Y A VDD} {X A VDD VSS}}

test register-netlist-3 {a cell missing from the library fails} -body {
    convert register_unknown_cell.v
} -returnCodes error -match glob -result {*cell tc_nand of inv1 is not in register_cells.spice}

test register-netlist-4 {an open pin fails} -body {
    convert register_open_pin.v
} -returnCodes error -match glob -result {*pin Q of q\[0\]$_DFF_ is left open}

test register-netlist-5 {a pin without a connection fails} -body {
    convert register_missing_pin.v
} -returnCodes error -match glob -result {*connects CLK D Q, the cell has CLK D Q RESET_B}

test register-netlist-6 {an undeclared net fails} -body {
    convert register_undeclared.v
} -returnCodes error -match glob -result {*goes to 'n2', which is not a declared net or bit}

test register-netlist-7 {an assignment fails} -body {
    convert register_assign.v
} -returnCodes error -match glob -result {*'assign' is not handled}

test register-netlist-8 {connections by position fail} -body {
    convert register_positional.v
} -returnCodes error -match glob -result {*inv1 needs connections by name}

test register-netlist-9 {two nets that become one node fail} -body {
    convert register_collision.v
} -returnCodes error -match glob -result {*both become q_0_}

test register-netlist-10 {a whole bus on one pin fails} -body {
    convert register_whole_bus.v
} -returnCodes error -match glob -result {*goes to 'Y', which is not a declared net or bit}

test register-netlist-11 {ports that differ from the order fail} -body {
    convert register_netlist.v {VDD VSS RST_N CLK Y[0]}
} -returnCodes error -match glob -result {*ports RST_N CLK Y\[1\] Y\[0\] differ*}

test register-netlist-12 {a missing netlist fails} -body {
    convert register_absent.v
} -returnCodes error -match glob -result {netlist * can't be read}

# SEQUENCE
# A model of the register, clocked by the planned levels, must hold the expected code
# in every reading window, and no input may move near a rising SCLK edge.
proc level {points time} {
    set previous [lrange $points 0 1]
    foreach {t v} $points {
        if {$t > $time} {
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0) > 0.5}]
        }
        set previous [list $t $v]
    }
    return [expr {[lindex $points end] > 0.5}]
}

proc risingEdges {points} {
    set edges {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$v0 == 0 && $v1 == 1} {
            lappend edges [expr {($t0 + $t1) / 2}]
        }
    }
    return $edges
}

proc changes {points} {
    set times {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$v0 != $v1} {
            lappend times [expr {($t0 + $t1) / 2}]
        }
    }
    return $times
}

proc codes {plan} {
    set waves [dict get $plan waves]
    set events {}
    foreach edge [risingEdges [dict get $waves SCLK]] {
        lappend events [list $edge clock]
    }
    foreach change [changes [dict get $waves RST_N]] {
        lappend events [list $change rstn]
    }
    foreach reading [dict get $plan readings] {
        lappend events [list [lindex $reading 1] [lindex $reading 0]]
    }
    set code 16
    set shift 0
    set seen {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time what
        set inReset [expr {![level [dict get $waves RST_N] $time]}]
        if {$inReset} {
            set code 16
            set shift 0
            if {$what in {clock rstn}} {
                continue
            }
        }
        switch -- $what {
            clock {
                if {[level [dict get $waves SLOAD] $time]} {
                    set code $shift
                } else {
                    set shift [expr {(($shift << 1) | [level [dict get $waves SDI] $time]) & 31}]
                }
            }
            rstn {}
            default {lappend seen $what [format %05b $code]}
        }
    }
    return $seen
}

test register-sequence-1 {each reading window holds its word, MSB first} -body {
    codes [register::sequence 100 1100]
} -result {powerup 10000 00000 00000 00001 00001 00010 00010 00100 00100 01000 01000 10000 10000 shift 10000 01111 01111 reset 10000 reload 01111}

test register-sequence-2 {inputs stay still a quarter period around every rising edge} -body {
    set plan [register::sequence 100 1100]
    set waves [dict get $plan waves]
    set close {}
    foreach edge [risingEdges [dict get $waves SCLK]] {
        foreach signal {SDI SLOAD RST_N} {
            foreach change [changes [dict get $waves $signal]] {
                if {abs($change - $edge) < $register::period / 4} {
                    lappend close $signal $change $edge
                }
            }
        }
    }
    list [llength [risingEdges [dict get $waves SCLK]]] $close
} -result {48 {}}

test register-sequence-3 {nothing moves inside a reading window} -body {
    set plan [register::sequence 100 1100]
    set moving {}
    foreach reading [dict get $plan readings] {
        lassign $reading name start stop
        dict for {signal points} [dict get $plan waves] {
            foreach change [changes $points] {
                if {$change > $start - $register::edge && $change < $stop} {
                    lappend moving $name $signal
                }
            }
        }
    }
    set moving
} -result {}

test register-sequence-4 {the power-up reading waits for the register's supply} -body {
    set first [lindex [dict get [register::sequence 100 1100] readings] 0]
    list [lindex $first 0] [expr {[lindex $first 1] >= 1100}] [lindex $first 3]
} -result {powerup 1 100}

test register-pwl-1 {levels scaled to the supply} -body {
    register::pwl vsdi sdi_tester {0 0 10 0 11 1} 1.14
} -result {vsdi sdi_tester 0 pwl(0n 0 10n 0 11n 1.14)}

# WAVEFORM
test register-wave-1 {average of a ramp and a flat part} -body {
    set wave [register::readWave [case register_wave_ramp.txt]]
    format %.6f [expr {[register::average $wave 0.5e-6 1.5e-6] * 1e3}]
} -result 0.875000

test register-wave-2 {largest distance from a level, above and below} -body {
    set wave [register::readWave [case register_wave_ramp.txt]]
    list [format %.6f [expr {[register::deviation $wave 0.5e-6 1.5e-6 0.9e-3] * 1e3}]] \
        [format %.6f [expr {[register::deviation $wave 0.5e-6 1.5e-6 0.6e-3] * 1e3}]]
} -result {0.400000 0.400000}

test register-wave-3 {a window outside the waveform fails} -body {
    register::average [register::readWave [case register_wave_ramp.txt]] 1.5e-6 2.5e-6
} -returnCodes error -match glob -result {*outside the waveform}

test register-wave-4 {an empty window fails} -body {
    register::average [register::readWave [case register_wave_ramp.txt]] 1e-6 1e-6
} -returnCodes error -match glob -result {*is empty}

test register-wave-5 {a garbled line fails} -body {
    register::readWave [case register_wave_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test register-wave-6 {time going back fails} -body {
    register::readWave [case register_wave_backwards.txt]
} -returnCodes error -match glob -result {*time goes back*}

test register-wave-7 {a single point fails} -body {
    register::readWave [case register_wave_single.txt]
} -returnCodes error -match glob -result {*fewer than two points}

test register-wave-8 {a third column fails} -body {
    register::readWave [case register_wave_columns.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test register-wave-9 {a missing waveform fails} -body {
    register::readWave [case register_wave_absent.txt]
} -returnCodes error -match glob -result {waveform * can't be read}

# FIGURES
# Readings of an ideal DAC: the 00000 reading plus the code times the step, plus
# errors in steps for some names.
proc readings {step {errors {}}} {
    set zero -12.3e-3
    set result {}
    foreach {name code} {00000 0 00001 1 00010 2 00100 4 01000 8 10000 16 01111 15
            powerup 16 reset 16 reload 15} {
        set error [expr {[dict exists $errors $name] ? [dict get $errors $name] : 0}]
        dict set result $name [expr {$zero + ($code + $error) * $step}]
    }
    return $result
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4f $value}
}

test register-figures-1 {an ideal DAC} -body {
    rounded [register::figures [readings 0.78e-3] 0.078e-3]
} -result {step_mv 0.7800 code_error_steps 0.0000 shift_move_steps 0.1000 reset_error_steps 0.0000 reload_error_steps 0.0000}

test register-figures-2 {the same with the offset falling with the code} -body {
    rounded [register::figures [readings -0.78e-3] 0.078e-3]
} -result {step_mv -0.7800 code_error_steps 0.0000 shift_move_steps 0.1000 reset_error_steps 0.0000 reload_error_steps 0.0000}

test register-figures-3 {two crossed low bits are a step off} -body {
    set crossed [readings 0.78e-3 {00001 1 00010 -1}]
    format %.4f [dict get [register::figures $crossed 0] code_error_steps]
} -result 1.0000

test register-figures-4 {the worst code error, in both orders} -body {
    set first [readings 0.78e-3 {00100 0.3 01000 -0.1 10000 -0.2}]
    set second [readings 0.78e-3 {00100 -0.1 01000 0.3 10000 -0.2}]
    list [format %.4f [dict get [register::figures $first 0] code_error_steps]] \
        [format %.4f [dict get [register::figures $second 0] code_error_steps]]
} -result {0.3000 0.3000}

test register-figures-5 {the stored word counts as a code} -body {
    format %.4f [dict get [register::figures [readings 0.78e-3 {01111 -0.4}] 0] code_error_steps]
} -result 0.4000

test register-figures-6 {the worst reset reading, in both orders and below mid-scale} -body {
    list [format %.4f [dict get [register::figures [readings 0.78e-3 {powerup 0.05 reset 0.2}] 0] reset_error_steps]] \
        [format %.4f [dict get [register::figures [readings 0.78e-3 {powerup 0.2 reset 0.05}] 0] reset_error_steps]] \
        [format %.4f [dict get [register::figures [readings 0.78e-3 {powerup -0.05 reset -0.2}] 0] reset_error_steps]]
} -result {0.2000 0.2000 0.2000}

test register-figures-7 {a reload two steps off} -body {
    format %.4f [dict get [register::figures [readings 0.78e-3 {reload 2}] 0] reload_error_steps]
} -result 2.0000

test register-figures-8 {a DAC that does not move fails} -body {
    register::figures [readings 0] 0
} -returnCodes error -match glob -result {*gives no step}

test register-figures-9 {a missing reading fails} -body {
    register::figures [dict remove [readings 0.78e-3] reset] 0
} -returnCodes error -result {no reading for reset}

test register-figures-10 {a garbled reading fails} -body {
    register::figures [dict replace [readings 0.78e-3] 01000 nan] 0
} -returnCodes error -match glob -result {reading 01000 is not a number*}

test register-figures-11 {a negative move fails} -body {
    register::figures [readings 0.78e-3] -1e-6
} -returnCodes error -match glob -result {*is not a distance*}

cleanupTests
