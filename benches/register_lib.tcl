package require Tcl 8.6

namespace eval register {
    variable period 20.0        ;# SCLK at 50 MHz, ns
    variable edge 1.0           ;# tester edges, ns
    variable settle 600.0       ;# from the last edge of a word to its reading, ns
    variable window 200.0       ;# a reading averages the end of its settling, ns
    variable ports {VDD VSS RST_N SCLK SDI SLOAD CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] SDO}
    variable singles {00001 00010 00100 01000 10000}
    variable stored 01111
}

# NETLIST
# Pin order of every subcircuit in a SPICE library, by lower-case name.
proc register::pinOrders {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [string map {"\n+" " "} $text]
    set orders {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set pins {}
            foreach word $rest {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend pins $word
            }
            dict set orders [string tolower $name] $pins
        }
    }
    if {[dict size $orders] == 0} {
        error "$path holds no subcircuit"
    }
    return $orders
}

# Words of a structural Verilog file. An escaped identifier loses its backslash.
proc register::Tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+|[()\[\]:;,.=]}
    set tokens {}
    set at 0
    foreach span [regexp -all -inline -indices $pattern $text] {
        lassign $span first last
        set gap [string range $text $at [expr {$first - 1}]]
        if {[string trim $gap] ne ""} {
            error "netlist: unexpected text '[string trim $gap]'"
        }
        set token [string range $text $first $last]
        if {[string index $token 0] eq "\\"} {
            set token [string range $token 1 end]
        }
        lappend tokens $token
        set at [expr {$last + 1}]
    }
    if {[string trim [string range $text $at end]] ne ""} {
        error "netlist: unexpected text at the end"
    }
    return $tokens
}

# SPICE node name of a Verilog net or port bit.
proc register::node {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ node
    return $node
}

# Reads the one module of a gate-level netlist. Returns a dict with name, ports
# (bits in port-list order) and cells (instance, cell, pin-to-net dict).
proc register::readVerilog {path} {
    if {![file readable $path]} {
        error "netlist $path can't be read"
    }
    set channel [open $path]
    set tokens [Tokens [read $channel]]
    close $channel

    # statements end at semicolons
    set statements {}
    set statement {}
    foreach token $tokens {
        if {$token eq ";"} {
            lappend statements $statement
            set statement {}
        } else {
            lappend statement $token
        }
    }
    if {[lindex $statements 0 0] ne "module" || $statement ne "endmodule"} {
        error "netlist: $path is not one module"
    }

    set header [lindex $statements 0]
    set module [lindex $header 1]
    set order {}
    foreach token [lrange $header 2 end] {
        if {$token ni {( ) ,}} {
            lappend order $token
        }
    }

    set directions {}
    set widths {}
    set nets {}
    set cells {}
    foreach statement [lrange $statements 1 end] {
        set keyword [lindex $statement 0]
        switch -- $keyword {
            input - output - wire {
                set rest [lrange $statement 1 end]
                set bits {{}}
                if {[lindex $rest 0] eq "\["} {
                    if {![regexp {^\[ ([0-9]+) : ([0-9]+) \]$} [join [lrange $rest 0 4]] -> high low]} {
                        error "netlist: unreadable range in '$statement'"
                    }
                    set bits {}
                    for {set bit $high} {$bit >= $low} {incr bit -1} {
                        lappend bits "\[$bit\]"
                    }
                    set rest [lrange $rest 5 end]
                }
                foreach name $rest {
                    if {$name eq ","} {
                        continue
                    }
                    foreach bit $bits {
                        dict set nets $name$bit 1
                        if {$keyword ne "wire"} {
                            dict set directions $name$bit $keyword
                            dict lappend widths $name $name$bit
                        }
                    }
                }
            }
            inout - assign - supply0 - supply1 - reg - module - endmodule {
                error "netlist: '$keyword' is not handled"
            }
            default {
                lassign $statement cell instance open
                if {$open ne "(" || [lindex $statement end] ne ")"} {
                    error "netlist: unreadable statement '$statement'"
                }
                set pins {}
                set body [lrange $statement 3 end-1]
                while {[llength $body]} {
                    if {[lindex $body 0] eq ","} {
                        set body [lrange $body 1 end]
                        continue
                    }
                    if {[lindex $body 0] ne "." || [lindex $body 2] ne "("} {
                        error "netlist: $instance needs connections by name"
                    }
                    set pin [lindex $body 1]
                    set close [lsearch -exact $body ")"]
                    set reference [join [lrange $body 3 [expr {$close - 1}]] ""]
                    if {$reference eq ""} {
                        error "netlist: pin $pin of $instance is left open"
                    }
                    if {[dict exists $pins $pin]} {
                        error "netlist: pin $pin of $instance is connected twice"
                    }
                    dict set pins $pin $reference
                    set body [lrange $body [expr {$close + 1}] end]
                }
                dict set cells $instance [list $cell $pins]
            }
        }
    }

    # every port is declared, and every connection is a known single net
    set ports {}
    foreach name $order {
        if {![dict exists $widths $name]} {
            error "netlist: port $name has no direction"
        }
        lappend ports {*}[dict get $widths $name]
    }
    dict for {instance entry} $cells {
        dict for {pin reference} [lindex $entry 1] {
            if {![dict exists $nets $reference]} {
                error "netlist: $instance pin $pin goes to '$reference', which is not a declared net or bit"
            }
        }
    }
    return [dict create name $module ports $ports directions $directions cells $cells]
}

# Writes the netlist as a subcircuit of kit cells, with the ports in the order given.
proc register::toSpice {verilog library order target} {
    set design [readVerilog $verilog]
    set orders [pinOrders $library]

    if {[lsort [dict get $design ports]] ne [lsort [lrange $order 2 end]]} {
        error "netlist: ports [join [dict get $design ports]] differ from [join [lrange $order 2 end]]"
    }
    set names {}
    foreach net [dict keys [dict get $design directions]] {
        dict set names [node $net] $net
    }

    set lines {}
    lappend lines "* [dict get $design name] from [file tail $verilog], written by benches/register_lib.tcl"
    lappend lines ".subckt [dict get $design name] [join [lmap port $order {node $port}]]"
    set count 0
    dict for {instance entry} [dict get $design cells] {
        lassign $entry cell pins
        set key [string tolower $cell]
        if {![dict exists $orders $key]} {
            error "netlist: cell $cell of $instance is not in [file tail $library]"
        }
        set spicePins [dict get $orders $key]
        set logicPins [lsearch -all -inline -not -regexp $spicePins {(?i)^(VDD|VSS)$}]
        if {[lsort [dict keys $pins]] ne [lsort $logicPins]} {
            error "netlist: $instance ($cell) connects [lsort [dict keys $pins]], the cell has [lsort $logicPins]"
        }
        set connections {}
        foreach pin $spicePins {
            switch -nocase -- $pin {
                VDD {lappend connections VDD}
                VSS {lappend connections VSS}
                default {
                    set net [dict get $pins $pin]
                    set spiceNet [node $net]
                    if {[dict exists $names $spiceNet] && [dict get $names $spiceNet] ne $net} {
                        error "netlist: nets [dict get $names $spiceNet] and $net both become $spiceNet"
                    }
                    dict set names $spiceNet $net
                    lappend connections $spiceNet
                }
            }
        }
        lappend lines "X[node $instance] [join $connections] $cell"
        incr count
    }
    if {$count == 0} {
        error "netlist: [file tail $verilog] holds no cell"
    }
    lappend lines ".ends [dict get $design name]"

    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return $count
}

# SEQUENCE
# Tester levels as lists of time and level (0 or 1), and the reading times, in ns.
# Every signal changes half a period ahead of the rising SCLK edge, so the register
# sees it at the edge after the falling one.
proc register::Set {name time level} {
    upvar 1 waves waves
    set points [dict get $waves $name]
    if {$time < [lindex $points end-1]} {
        error "$name changes at $time ns, before its last change"
    }
    if {[lindex $points end] != $level} {
        variable edge
        dict lappend waves $name $time [lindex $points end] [expr {$time + $edge}] $level
    }
}

proc register::Clock {start} {
    upvar 1 waves waves
    variable period
    Set SCLK [expr {$start + $period / 2}] 1
    Set SCLK [expr {$start + $period}] 0
}

proc register::Shift {word time} {
    upvar 1 waves waves
    variable period
    foreach bit [split $word ""] {
        Set SDI $time $bit
        Clock $time
        set time [expr {$time + $period}]
    }
    Set SDI $time 0
    return $time
}

proc register::Load {time} {
    upvar 1 waves waves
    variable period
    Set SLOAD $time 1
    Clock $time
    set time [expr {$time + $period}]
    Set SLOAD $time 0
    return $time
}

# Returns waves (signal to time-level list) and readings (name, start and end of the
# window, start of the quiet part before it) for: power-up with RST_N low, the six
# single-bit loads, a shift with SLOAD low, a load of that word, reset, and a reload.
proc register::sequence {rampStart rampEnd} {
    variable settle
    variable window
    variable singles
    variable stored
    set waves [dict create SCLK {0 0} SDI {0 0} SLOAD {0 0} RST_N {0 0}]
    set readings {}

    set time [expr {$rampEnd + $settle}]
    lappend readings [list powerup [expr {$time - $window}] $time $rampStart]
    Set RST_N $time 1
    set time [expr {$time + 100}]

    foreach word [list 00000 {*}$singles] {
        set start $time
        set time [Load [Shift $word $time]]
        set time [expr {$time + $settle}]
        lappend readings [list $word [expr {$time - $window}] $time $start]
    }

    set start $time
    set time [expr {[Shift $stored $time] + $settle}]
    lappend readings [list shift [expr {$time - $window}] $time $start]

    set start $time
    set time [expr {[Load $time] + $settle}]
    lappend readings [list $stored [expr {$time - $window}] $time $start]

    set start $time
    Set RST_N $time 0
    set time [expr {$time + $settle}]
    lappend readings [list reset [expr {$time - $window}] $time $start]
    Set RST_N $time 1
    set time [expr {$time + 100}]

    set start $time
    set time [expr {[Load [Shift $stored $time]] + $settle}]
    lappend readings [list reload [expr {$time - $window}] $time $start]

    return [dict create waves $waves readings $readings stop $time]
}

# A PWL source from a time-level list, levels scaled to the supply.
proc register::pwl {name node points high} {
    set pairs {}
    foreach {time level} $points {
        lappend pairs [format "%gn %g" $time [expr {$level * $high}]]
    }
    return "$name $node 0 pwl([join $pairs { }])"
}

# WAVEFORM
# Reads a two-column wrdata file of time and value.
proc register::readWave {path} {
    if {![file readable $path]} {
        error "waveform $path can't be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set wave {}
    set last -Inf
    foreach line $lines {
        if {[llength $line] != 2
                || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "waveform $path: unreadable line '$line'"
        }
        lassign $line time value
        if {$time < $last} {
            error "waveform $path: time goes back at $time"
        }
        set last $time
        lappend wave $time $value
    }
    if {[llength $wave] < 4} {
        error "waveform $path holds fewer than two points"
    }
    return $wave
}

proc register::At {wave time} {
    foreach {t1 v1} $wave {
        if {$t1 >= $time} {
            if {![info exists t0] || $t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v1
}

proc register::Inside {wave start stop} {
    if {!($stop > $start)} {
        error "window $start to $stop is empty"
    }
    if {$start < [lindex $wave 0] || $stop > [lindex $wave end-1]} {
        error "window $start to $stop lies outside the waveform"
    }
    set points [list $start [At $wave $start]]
    foreach {time value} $wave {
        if {$time > $start && $time < $stop} {
            lappend points $time $value
        }
    }
    lappend points $stop [At $wave $stop]
    return $points
}

# Time average over a window, by the trapezoid rule.
proc register::average {wave start stop} {
    set area 0.0
    set points [Inside $wave $start $stop]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Largest distance from a level over a window.
proc register::deviation {wave start stop level} {
    set worst 0.0
    foreach {time value} [Inside $wave $start $stop] {
        set worst [expr {max($worst, abs($value - $level))}]
    }
    return $worst
}

# FIGURES
proc register::Finite {value} {
    if {![string is double -strict $value] || [catch {expr {$value - $value}} difference]} {
        return 0
    }
    return [expr {$difference == 0}]
}

# readings: V(INN) - V(INP) in volts for the loaded words, powerup, reset and reload.
# shiftMove: largest distance from the 10000 reading while 01111 is shifted in.
proc register::figures {readings shiftMove} {
    variable singles
    variable stored
    foreach name [list 00000 {*}$singles $stored powerup reset reload] {
        if {![dict exists $readings $name]} {
            error "no reading for $name"
        }
        if {![Finite [dict get $readings $name]]} {
            error "reading $name is not a number: [dict get $readings $name]"
        }
    }
    if {![Finite $shiftMove] || $shiftMove < 0} {
        error "the move during the shift is not a distance: $shiftMove"
    }

    # one step from the five bit weights, 1 + 2 + 4 + 8 + 16 = 31
    set zero [dict get $readings 00000]
    set sum 0.0
    foreach word $singles {
        set sum [expr {$sum + [dict get $readings $word] - $zero}]
    }
    set step [expr {$sum / 31}]
    if {abs($step) < 1e-6} {
        error [format "the five bits move the offset by %.3g mV in all, which gives no step" [expr {$sum * 1e3}]]
    }

    set codeError 0.0
    foreach word [list {*}$singles $stored] {
        set steps [expr {([dict get $readings $word] - $zero) / $step}]
        set codeError [expr {max($codeError, abs($steps - [scan $word %b]))}]
    }

    set midscale [dict get $readings 10000]
    set resetError 0.0
    foreach name {powerup reset} {
        set resetError [expr {max($resetError, abs([dict get $readings $name] - $midscale) / abs($step))}]
    }

    return [dict create \
        step_mv [expr {$step * 1e3}] \
        code_error_steps $codeError \
        shift_move_steps [expr {$shiftMove / abs($step)}] \
        reset_error_steps $resetError \
        reload_error_steps [expr {abs([dict get $readings reload] - [dict get $readings $stored]) / abs($step)}]]
}
