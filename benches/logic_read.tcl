package require Tcl 8.6

namespace eval ::logic {
    variable codes 32
}

proc ::logic::Finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# OFFSET TABLE
# The deck prints "out_code_N = VOLTS" for code N after its DC sweep. Every code must
# appear exactly once as a finite level inside the supply, and any other line that starts
# with "out_code" is garbled. Returns the 32 offsets from vref, code 0 first.
proc ::logic::offsets {text vref vdd} {
    variable codes
    array set level {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^out_code} $line]} {
            continue
        }
        if {![regexp {^out_code_(\d+)\s*=\s*(\S+)$} $line -> code value]} {
            return -code error "garbled offset line \"$line\""
        }
        set code [scan $code %d]
        if {$code >= $codes} {
            return -code error "code $code in \"$line\" is outside the 5-bit word"
        }
        if {[info exists level($code)]} {
            return -code error "code $code was read twice"
        }
        if {![Finite $value]} {
            return -code error "code $code read \"$value\", which is not a finite number"
        }
        if {$value <= 0 || $value >= $vdd} {
            return -code error "code $code read $value V, outside the supply of $vdd V"
        }
        set level($code) $value
    }
    set missing {}
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {[info exists level($code)]} {
            lappend result [expr {$level($code) - $vref}]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        return -code error "no reading for code [join $missing {, }]"
    }
    return $result
}

# A check of OUT names its code only if no other code lies within twice the tolerance.
proc ::logic::distinct {offsets tolerance} {
    set count [llength $offsets]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set gap [expr {abs([lindex $offsets $first] - [lindex $offsets $second])}]
            if {$gap <= 2 * $tolerance} {
                return -code error [format "codes %d and %d lie %.3f uV apart, within twice the %.3f uV tolerance" \
                    $first $second [expr {$gap * 1e6}] [expr {$tolerance * 1e6}]]
            }
        }
    }
}

# SIMULATION FIGURES
# Returns a dict of the named counts. Each must be printed exactly once as "name = N"
# with N a whole number of zero or more.
proc ::logic::counts {text names} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        foreach name $names {
            if {![regexp "^$name\\M" $line]} {
                continue
            }
            if {![regexp "^$name\\s*=\\s*(\\d+)$" $line -> value]} {
                return -code error "garbled line \"$line\""
            }
            if {[dict exists $found $name]} {
                return -code error "$name was printed twice"
            }
            dict set found $name [scan $value %d]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            return -code error "no line \"$name = N\" was printed"
        }
    }
    return $found
}

# MODEL PARAMETERS
# Returns the text of a parameter file for orgel_trim_model.
proc ::logic::parameters {offsets nominal} {
    variable codes
    if {[llength $offsets] != $codes} {
        return -code error "[llength $offsets] offsets given, $codes needed"
    }
    set lines {}
    lappend lines "# Typed-in nominal values from the design budgets, not measured. The logic"
    lappend lines "# bench needs only vref and the offsets, and does not judge the others."
    foreach {name value} $nominal {
        lappend lines [format "%-14s %s" $name $value]
    }
    lappend lines ""
    lappend lines "# OUT at rest minus vref for each code, measured on transistors at tt"
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines [format "%-14s %.9e" offset_$code [lindex $offsets $code]]
    }
    return "[join $lines \n]\n"
}
