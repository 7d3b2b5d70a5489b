#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require orgel_trim::ngspice
source [file join $root benches logic_read.tcl]

# CORNER
# The logic has no analog corner, so the offsets are always taken at tt.
set process   tt
set vdd       1.2
set temp      27
set tolerance 10e-6     ;# V, OUT against vref plus the offset of its code

# NOMINAL MODEL PARAMETERS
# Typed in from the design budgets, not measured. The checks of OUT at rest depend only
# on vref and the offsets, and the noise is off.
set nominal {
    vref          0.45
    c1            2e-12
    c2            1e-12
    cin           0.3e-12
    r             1e8
    a0            400
    p1            250e3
    p2            100e6
    slew_rise     40e6
    slew_fall     40e6
    a2            0
    a3            0
    noise_density 8e-9
    swing_low     0.2
    swing_high    0.7
    timestep      1e-10
    blank_shift   0
    release_step  0
}

set vref [dict get $nominal vref]

set levels  {spice/orgel_trim.spice}
set sources {benches/logic_tb.sv rtl/orgel_trim_ctrl.sv model/orgel_trim_model.sv}
set resetSources {benches/reset_tb.sv rtl/orgel_trim_ctrl.sv}

proc Fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

proc Note {text} {
    global note
    puts $note $text
}

# Runs a program in the run folder, keeps its output in a log and returns it.
# A non-zero exit status fails the bench.
proc Run {what logName args} {
    global folder
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$args 2>@1} output details]
    cd $here
    set output [regsub {\n?child process exited abnormally$} $output {}]
    set channel [open [file join $folder $logName] w]
    puts $channel $output
    close $channel
    if {$failed} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            Fail "$what ended with status [lindex $code 2], see $logName: [lindex [split [string trim $output] \n] 0]"
        }
        Fail "$what did not run: $output"
    }
    return $output
}

# ENVIRONMENT
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        Fail "$name is not set"
    }
}
if {$env(SIGNOFF_PROCESS) ne $process
        || ![string is double -strict $env(SIGNOFF_TEMP)] || $env(SIGNOFF_TEMP) != $temp
        || ![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) != $vdd} {
    Fail "the logic bench runs at $process, $vdd V and $temp C only, and was given\
        $env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V and $env(SIGNOFF_TEMP) C"
}
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder  [file normalize $env(SIGNOFF_DIR)]
set pdkRoot [orgel_trim::ngspice::kitRoot]
set stdcells [file join $pdkRoot ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set env(PDK) ihp-sg13g2

foreach program {ngspice iverilog vvp} {
    if {[auto_execok $program] eq ""} {
        Fail "$program is not on PATH"
    }
}
set files [list $header $netlist $stdcells]
foreach path [concat $levels $sources $resetSources] {
    lappend files [file join $root $path]
}
foreach path $files {
    if {![file readable $path]} {
        Fail "$path can't be read"
    }
}
file mkdir $folder
set note [open [file join $folder logic.log] w]

# OFFSETS ON TRANSISTORS
# The three upper bits move by alter, and a DC sweep of VT1 and VT0 reads the four codes
# under each setting. Only the first point of a sweep needs a full operating point.
set sweep {{set numdgt=10}}
for {set upper 0} {$upper < 8} {incr upper} {
    foreach source {vt4 vt3 vt2} bit [split [format %03b $upper] ""] {
        lappend sweep "alter $source dc=[expr {$bit ? $vdd : 0}]"
    }
    lappend sweep "dc vt0 0 $vdd $vdd vt1 0 $vdd $vdd" \
        "if length(v(out)) <> 4" \
        {  echo "Error: the sweep of VT1 and VT0 gave other than four codes"} \
        {  quit 1} \
        end
    for {set slot 0} {$slot < 4} {incr slot} {
        set code [expr {4 * $upper + $slot}]
        lappend sweep "let out_code_$code = v(out)\[$slot\]" "print out_code_$code"
    }
    lappend sweep {destroy all}
}
set template [open [file join $root benches logic_deck.sp]]
set deck [string map [list \
    @HEADER@ $header \
    @NETLIST@ $netlist \
    @LEVELS@ [join [lmap level $levels {file join $root $level}] "\"\n.include \""] \
    @STDCELLS@ $stdcells \
    @VREF@ $vref \
    @SWEEP@ [join $sweep \n]] [read $template]]
close $template
set deckFile [file join $folder logic_offsets.sp]
set channel [open $deckFile w]
puts -nonewline $channel $deck
close $channel

# signoff's start-up file, else one of the bench's own
orgel_trim::ngspice::startupFile $folder

set started [clock milliseconds]
set output [Run ngspice logic_offsets.log ngspice -b $deckFile]
set errorLine [orgel_trim::ngspice::failure [split $output \n]]
if {$errorLine ne ""} {
    Fail "ngspice: $errorLine"
}
if {[catch {logic::offsets $output $vref $vdd} offsets]} {
    Fail "offset table: $offsets"
}
if {[catch {logic::distinct $offsets $tolerance} message]} {
    Fail $message
}
Note "OUT at rest minus $vref V, $process, $vdd V, $temp C, [expr {([clock milliseconds] - $started) / 1000.0}] s"
set code 0
foreach offset $offsets {
    Note [format "  %05b  %+9.4f mV" $code [expr {$offset * 1e3}]]
    incr code
}

set parameterFile [file join $folder orgel_trim_model.txt]
set channel [open $parameterFile w]
puts -nonewline $channel [logic::parameters $offsets $nominal]
close $channel

# REGISTER AROUND THE MODEL
set arguments [list +model=$parameterFile +noise=0 +seed=1 +tolerance=$tolerance]
Run iverilog logic_compile.log iverilog -g2012 -o [file join $folder logic.vvp] \
    {*}[lmap path $sources {file join $root $path}]
set output [Run vvp logic_sim.log vvp -n [file join $folder logic.vvp] {*}$arguments]
if {[catch {logic::counts $output {failures checks}} logic]} {
    Fail "logic testbench: $logic"
}

# RESET TEST
Run iverilog reset_compile.log iverilog -g2012 -o [file join $folder reset.vvp] \
    {*}[lmap path $resetSources {file join $root $path}]
set output [Run vvp reset_sim.log vvp -n [file join $folder reset.vvp]]
if {[catch {logic::counts $output {reset_unknown_bits reset_samples}} reset]} {
    Fail "reset testbench: $reset"
}
if {[dict get $reset reset_samples] == 0} {
    Fail "the reset testbench sampled no outputs"
}
close $note

# FIGURES
puts "failures = [dict get $logic failures]"
puts "checks = [dict get $logic checks]"
puts "reset_unknown_bits = [dict get $reset reset_unknown_bits]"
puts "reset_samples = [dict get $reset reset_samples]"
puts [format "offset_code0_mv = %.4f" [expr {[lindex $offsets 0] * 1e3}]]
puts [format "offset_code16_mv = %.4f" [expr {[lindex $offsets 16] * 1e3}]]
puts [format "offset_code31_mv = %.4f" [expr {[lindex $offsets 31] * 1e3}]]
