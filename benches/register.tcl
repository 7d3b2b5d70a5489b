#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require orgel_trim::ngspice
source [file join $root benches register_lib.tcl]

set levels {spice/orgel_trim.spice spice/orgel_core.spice}
set routed build/flow/orgel_trim_ctrl.cdl
set rampStart 100.0     ;# register supply ramp, ns
set rampEnd 1100.0
set step 0.1            ;# ns
# At ss_1v14_0c a largest step of 5 or 20 ns stopped with a too small time step, and
# 10 ns runs through at every corner.
set maxStep 10          ;# largest time step, ns

proc Fail {message} {
    puts stderr "register bench: $message"
    exit 1
}

# ARGUMENTS
if {[llength $argv] % 2} {
    Fail "arguments must come in pairs: $argv"
}
foreach {name value} $argv {
    switch -- $name {
        -levels   {set levels $value}
        -register {set routed $value}
        default {Fail "unknown argument $name (-levels LIST, -register NETLIST)"}
    }
}

# ENVIRONMENT
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        Fail "$name is not set"
    }
}
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder  [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    Fail "SIGNOFF_VDD is not a supply: $vdd"
}
set pdkRoot [orgel_trim::ngspice::kitRoot]
set stdcells [file join $pdkRoot ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set masters [file join $pdkRoot ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
set routed [file normalize [file join $root $routed]]
set env(PDK) ihp-sg13g2

set levelFiles [lmap level $levels {file join $root $level}]
foreach path [list $header $netlist $stdcells $masters {*}$levelFiles] {
    if {![file readable $path]} {
        Fail "$path can't be read"
    }
}
if {![file readable $routed]} {
    Fail "the routed register $routed is missing, run make register first"
}
file mkdir $folder

# REGISTER
# The deck includes a copy of the flow's CDL netlist as OpenROAD wrote it, and joins the
# ports in the order of its .SUBCKT line.
set registerCdl [file join $folder orgel_trim_ctrl.cdl]
file copy -force $routed $registerCdl
try {
    register::sameCells $registerCdl $masters $stdcells
    set ports [register::ports $registerCdl orgel_trim_ctrl]
    set instance [register::instance xreg orgel_trim_ctrl $ports $register::nodes]
} on error {message} {
    Fail $message
}

# SEQUENCE
set plan [register::sequence $rampStart $rampEnd]
set sources {}
dict for {signal points} [dict get $plan waves] {
    set node [string tolower $signal]
    lappend sources [register::pwl v$node ${node}_tester $points $vdd]
    lappend sources "r$node ${node}_tester $node 50"
}

# DECK
set wave [file join $folder offset.txt]
set channel [open [file join $root benches register_deck.sp]]
set deck [string map [list \
    @HEADER@ $header \
    @NETLIST@ $netlist \
    @LEVELS@ [join [lmap path $levelFiles {format {.include "%s"} $path}] \n] \
    @STDCELLS@ $stdcells \
    @REGISTER@ $registerCdl \
    @REGISTER_INSTANCE@ $instance \
    @SOURCES@ [join $sources \n] \
    @RAMP_START@ $rampStart \
    @RAMP_END@ $rampEnd \
    @STEP@ $step \
    @STOP@ [dict get $plan stop] \
    @MAX_STEP@ $maxStep \
    @WAVE@ $wave] [read $channel]]
close $channel

# signoff's start-up file, else one of the bench's own
orgel_trim::ngspice::startupFile $folder

# TRANSIENT
cd $folder
set started [clock milliseconds]
set deckFile [file join $folder register.sp]
set channel [open $deckFile w]
puts -nonewline $channel $deck
close $channel

set log [file join $folder register.log]
file delete $wave
set failed [catch {exec ngspice -b -o $log $deckFile 2>@1} message]
if {![file readable $log]} {
    Fail "ngspice left no log: $message"
}
set channel [open $log]
set errorLine [orgel_trim::ngspice::failure [split [read $channel] \n]]
close $channel
if {$errorLine ne ""} {
    Fail "ngspice: $errorLine (see $log)"
}
if {$failed} {
    Fail "ngspice failed: $message (see $log)"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# READINGS
try {
    set offset [register::readWave $wave]
    if {[lindex $offset end-1] < [dict get $plan stop] * 1e-9 * (1 - 1e-9)} {
        error "the transient ended at [lindex $offset end-1] s"
    }
    set readings {}
    foreach reading [dict get $plan readings] {
        lassign $reading name start stop
        dict set readings $name [register::average $offset [expr {$start * 1e-9}] [expr {$stop * 1e-9}]]
    }
    set shift [lsearch -inline -index 0 [dict get $plan readings] shift]
    set move [register::deviation $offset [expr {[lindex $shift 3] * 1e-9}] \
        [expr {[lindex $shift 2] * 1e-9}] [dict get $readings 10000]]
    set figures [register::figures $readings $move]
} on error {message} {
    Fail $message
}

set channel [open [file join $folder readings.txt] w]
foreach reading [dict get $plan readings] {
    set name [lindex $reading 0]
    puts $channel [format "%-8s %9.4f mV" $name [expr {[dict get $readings $name] * 1e3}]]
}
puts $channel [format "%-8s %9.4f mV largest move while shifting" move [expr {$move * 1e3}]]
puts $channel "transient $seconds s, largest step $maxStep ns"
close $channel

# FIGURES
foreach name {step_mv code_error_steps shift_move_steps reset_error_steps reload_error_steps} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
