#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require orgel_trim
package require orgel_trim::ngspice

# TRIM CONDITION
set trimTemp 27
set trimVdd  1.2
set vref     0.45
set step     0.0008
set sameDie  10e-6     ;# largest move of the code 10000 re-read, V
set midscale 16

set levels {spice/orgel_trim.spice spice/orgel_core.spice}

# Open readers are closed before exit, so that no ngspice outlives the bench.
set readers {}

proc Fail {message} {
    global readers
    foreach reader $readers {
        catch {$reader close}
    }
    puts stderr "trim bench: $message"
    exit 1
}

proc Note {text} {
    global note
    puts $note $text
}

# ARGUMENTS
foreach {name value} $argv {
    switch -- $name {
        -levels {set levels $value}
        default {Fail "unknown argument $name, the only one is -levels"}
    }
}
if {[llength $argv] % 2} {
    Fail "arguments must come in pairs: $argv"
}

# ENVIRONMENT
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        Fail "$name is not set"
    }
}
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder  [file normalize $env(SIGNOFF_DIR)]
set rowTemp $env(SIGNOFF_TEMP)
set rowVdd  $env(SIGNOFF_VDD)
foreach name {rowTemp rowVdd} {
    if {![string is double -strict [set $name]]} {
        Fail "$name is not a number: [set $name]"
    }
}
set pdkRoot [orgel_trim::ngspice::kitRoot]
set stdcells [file join $pdkRoot ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set env(PDK) ihp-sg13g2

set includes {}
foreach level $levels {
    lappend includes ".include \"[file join $root $level]\""
}
foreach path [list $header $netlist $stdcells {*}[lmap level $levels {file join $root $level}]] {
    if {![file readable $path]} {
        Fail "$path can't be read"
    }
}
file mkdir $folder
set note [open [file join $folder trim.log] w]
set started [clock milliseconds]

# DECK
set template [open [file join $root benches trim_deck.sp]]
set deck [string map [list \
    @HEADER@ $header \
    @NETLIST@ $netlist \
    @LEVELS@ [join $includes \n] \
    @STDCELLS@ $stdcells] [read $template]]
close $template
set deckFile [file join $folder trim.sp]
set channel [open $deckFile w]
puts -nonewline $channel $deck
close $channel

# signoff's start-up file, else one of the bench's own
orgel_trim::ngspice::startupFile $folder

proc Reader {name celsius volts} {
    global deckFile folder readers
    try {
        set reader [orgel_trim::ngspice::start $deckFile -directory $folder \
            -temp $celsius -high $volts -log [file join $folder $name.log]]
        set readers [list $reader]
        $reader send "alter vdd dc=$volts"
    } on error {message} {
        Fail "$name process: $message"
    }
    return $reader
}

proc Reread {reader first where} {
    global midscale sameDie
    if {[catch {
        $reader apply $midscale
        set again [$reader fresh]
    } message]} {
        Fail "$where: $message"
    }
    set moved [expr {abs($again - $first)}]
    Note [format "%s: code 10000 re-read moved by %.3f uV" $where [expr {$moved * 1e6}]]
    if {$moved > $sameDie} {
        Fail [format "%s: code 10000 at %s C read %.9f V, then %.9f V, so the die changed" \
            $where [$reader reported] $first $again]
    }
    return $moved
}

# SEARCH AT 27 C AND 1.2 V
# Every reading is an operating point, so neither the settling nor the power-up wait
# applies. An operating point can take seconds on a loaded machine, and the ngspice
# reader stops a hung process at its own time-out.
set reader [Reader search $trimTemp $trimVdd]
try {
    set result [orgel_trim::trim $reader -vref $vref -vdd $trimVdd -step $step \
        -settle 0 -powerup 0 -timeout 60]
} trap {ORGEL_TRIM VERIFY} {message details} {
    Note [lindex [dict get $details -errorcode] 2]
    Fail "search: $message"
} on error {message} {
    Fail "search: $message"
}
set code [dict get $result code]
set first [lindex [dict get $result readings] 0 1]
Note "search at $trimTemp C and $trimVdd V: code [dict get $result bits]"
foreach reading [dict get $result readings] {
    Note [format "  %05b  %.9f V" {*}$reading]
}
set moved [Reread $reader $first "search process"]
set readers {}
if {[catch {$reader close} message]} {
    Fail "search process: $message"
}

# VERIFY AT THE ROW TEMPERATURE
set reader [Reader verify $rowTemp $rowVdd]
if {[catch {
    $reader apply $code
    set trimmed [$reader read]
    $reader temperature $trimTemp
    $reader send "alter vdd dc=$trimVdd"
} message]} {
    Fail "verify process: $message"
}
set moved [expr {max($moved, [Reread $reader $first "verify process"])}]
set readers {}
if {[catch {$reader close} message]} {
    Fail "verify process: $message"
}

Note "verified at $rowTemp C and $rowVdd V: [format %.9f $trimmed] V"
Note "seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : {not given}}],\
    [expr {([clock milliseconds] - $started) / 1000.0}] s"
close $note

# FIGURES
puts [format "vos_untrimmed_mv = %.6f" [expr {($first - $vref) * 1e3}]]
puts [format "vos_trimmed_mv = %.6f" [expr {($trimmed - $vref) * 1e3}]]
puts "code = $code"
puts [format "reread_uv = %.4f" [expr {$moved * 1e6}]]
