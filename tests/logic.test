package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_read.tcl]

set cases [file join $root tests cases]
# Each run has its own folder, because several runs of the suite may share a checkout.
set work [file join $root build logic tests run[pid]]
file delete -force $work
file mkdir $work

set allCodes {}
for {set code 0} {$code < 32} {incr code} {
    lappend allCodes $code
}

proc readCase {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc mv {offsets args} {
    lmap code $args {format %.6f [expr {[lindex $offsets $code] * 1e3}]}
}

# OFFSET TABLE
# logic_offsets.log is the ngspice log of a bench run at tt.
set ngspiceLog [readCase logic_offsets.log]

test logic-offsets-1 {the log of a bench run gives code 0, 16 and 31} -body {
    mv [logic::offsets $ngspiceLog 0.45 1.2] 0 16 31
} -result {-12.918376 -0.286673 11.572513}

test logic-offsets-2 {lines in reverse order give the same table} -body {
    set lines [split $ngspiceLog \n]
    expr {[logic::offsets [join [lreverse $lines] \n] 0.45 1.2] eq [logic::offsets $ngspiceLog 0.45 1.2]}
} -result 1

test logic-offsets-3 {offsets are taken from vref} -body {
    mv [logic::offsets $ngspiceLog 0.44 1.2] 0 31
} -result {-2.918376 21.572513}

test logic-offsets-4 {a missing code fails} -body {
    logic::offsets [regsub -line {^out_code_7 =.*$} $ngspiceLog {}] 0.45 1.2
} -returnCodes error -result {no reading for code 7}

test logic-offsets-5 {an empty log fails} -body {
    logic::offsets "" 0.45 1.2
} -returnCodes error -match glob -result {no reading for code 0, 1, *, 31}

test logic-offsets-6 {a value that is not a number fails} -body {
    logic::offsets [regsub -line {^out_code_5 =.*$} $ngspiceLog {out_code_5 = nan}] 0.45 1.2
} -returnCodes error -result {code 5 read "nan", which is not a finite number}

test logic-offsets-7 {a value with a unit fails} -body {
    logic::offsets [regsub -line {^out_code_5 =.*$} $ngspiceLog {out_code_5 = 0.45V}] 0.45 1.2
} -returnCodes error -result {code 5 read "0.45V", which is not a finite number}

test logic-offsets-8 {a line cut short fails} -body {
    logic::offsets [regsub -line {^out_code_9 =.*$} $ngspiceLog {out_code_9 =}] 0.45 1.2
} -returnCodes error -result {garbled offset line "out_code_9 ="}

test logic-offsets-9 {a code read twice fails} -body {
    logic::offsets "$ngspiceLog\nout_code_3 = 4.4e-01\n" 0.45 1.2
} -returnCodes error -result {code 3 was read twice}

test logic-offsets-10 {a code outside the word fails} -body {
    logic::offsets "$ngspiceLog\nout_code_32 = 4.4e-01\n" 0.45 1.2
} -returnCodes error -match glob -result {code 32 in * is outside the 5-bit word}

test logic-offsets-11 {a level at the supply fails} -body {
    logic::offsets [regsub -line {^out_code_12 =.*$} $ngspiceLog {out_code_12 = 1.2e+00}] 0.45 1.2
} -returnCodes error -result {code 12 read 1.2e+00 V, outside the supply of 1.2 V}

test logic-offsets-12 {a level at ground fails} -body {
    logic::offsets [regsub -line {^out_code_12 =.*$} $ngspiceLog {out_code_12 = 0.0e+00}] 0.45 1.2
} -returnCodes error -result {code 12 read 0.0e+00 V, outside the supply of 1.2 V}

# DISTINCT CODES
test logic-distinct-1 {a staircase of 0.78 mV passes} -body {
    logic::distinct [lmap code {0 1 2 3} {expr {$code * 0.00078}}] 10e-6
} -result {}

test logic-distinct-2 {two codes 15 uV apart fail against 10 uV} -body {
    logic::distinct {0.0 0.00078 0.000015 0.00234} 10e-6
} -returnCodes error -result {codes 0 and 2 lie 15.000 uV apart, within twice the 10.000 uV tolerance}

test logic-distinct-3 {the same pair is found in the other order} -body {
    logic::distinct {0.000015 0.00078 0.0 0.00234} 10e-6
} -returnCodes error -result {codes 0 and 2 lie 15.000 uV apart, within twice the 10.000 uV tolerance}

test logic-distinct-4 {25 uV apart passes against 10 uV} -body {
    logic::distinct {0.0 0.000025} 10e-6
} -result {}

# SIMULATION COUNTS
test logic-counts-1 {the logic testbench output gives its counts} -body {
    logic::counts [readCase logic_sim_failures.log] {failures checks}
} -result {failures 3 checks 199}

test logic-counts-2 {the reset testbench output gives its counts} -body {
    logic::counts [readCase logic_sim_reset.log] {reset_unknown_bits reset_samples}
} -result {reset_unknown_bits 3 reset_samples 11}

test logic-counts-3 {a missing line fails} -body {
    logic::counts [regsub -line {^checks = .*$} [readCase logic_sim_failures.log] {}] {failures checks}
} -returnCodes error -result {no line "checks = N" was printed}

test logic-counts-4 {a count that is not a whole number fails} -body {
    logic::counts [regsub -line {^failures = .*$} [readCase logic_sim_failures.log] {failures = x}] {failures checks}
} -returnCodes error -result {garbled line "failures = x"}

test logic-counts-5 {a negative count fails} -body {
    logic::counts [regsub -line {^failures = .*$} [readCase logic_sim_failures.log] {failures = -1}] {failures checks}
} -returnCodes error -result {garbled line "failures = -1"}

test logic-counts-6 {a count printed twice fails} -body {
    logic::counts "[readCase logic_sim_failures.log]\nfailures = 0\n" {failures checks}
} -returnCodes error -result {failures was printed twice}

test logic-counts-7 {empty output fails} -body {
    logic::counts "" {failures checks}
} -returnCodes error -result {no line "failures = N" was printed}

test logic-counts-8 {a longer name is not taken for a shorter one} -body {
    logic::counts "checks = 40\nfailures_seen = 2\nfailures = 0\n" {failures checks}
} -result {checks 40 failures 0}

# PARAMETER FILE
test logic-parameters-1 {offsets are written by code with the nominal values} -body {
    set offsets [lmap code $allCodes {expr {($code - 16) * 0.00078}}]
    set text [logic::parameters $offsets {vref 0.45 gain -2.0}]
    list [regexp -line -inline {^vref .*$} $text] [regexp -line -inline {^offset_0 .*$} $text] \
        [regexp -line -inline {^offset_31 .*$} $text] [regexp -all -line {^offset_} $text]
} -result {{{vref           0.45}} {{offset_0       -1.248000000e-02}} {{offset_31      1.170000000e-02}} 32}

test logic-parameters-2 {31 offsets fail} -body {
    logic::parameters [lrepeat 31 0.0] {vref 0.45}
} -returnCodes error -result {31 offsets given, 32 needed}

# TESTBENCHES IN ICARUS
# The testbenches run on the register and the model with the model's own test parameters
# (offsets 1 mV a code apart), so no test here names a model parameter.
proc simulate {name sources args} {
    set binary [file join $::work $name.vvp]
    exec iverilog -g2012 -o $binary {*}[lmap path $sources {file join $::root $path}] 2>@1
    exec vvp -n $binary {*}$args 2>@1
}

set parameters [file join $cases model_parameters.txt]
set logicSources {benches/logic_tb.sv rtl/orgel_trim_ctrl.sv model/orgel_trim_model.sv}
set resetSources {benches/reset_tb.sv rtl/orgel_trim_ctrl.sv}

proc planted {name} {
    list benches/logic_tb.sv tests/cases/logic_register_$name.sv model/orgel_trim_model.sv
}

test logic-icarus-1 {the register passes every check of the logic testbench} -body {
    set output [simulate register $logicSources +model=$parameters +noise=0 +tolerance=1e-5]
    set counts [logic::counts $output {failures checks}]
    list [dict get $counts failures] [expr {[dict get $counts checks] >= 32}] \
        [regexp {FAIL} $output]
} -result {0 1 0}

test logic-icarus-2 {a register that resets to 00000 fails} -body {
    set output [simulate reset_zero [planted reset_zero] +model=$parameters +noise=0 +tolerance=1e-5]
    list [expr {[dict get [logic::counts $output {failures checks}] failures] > 0}] \
        [regexp {CODE 00000 in reset, expected 10000} $output]
} -result {1 1}

# 16 words of the sweep, two loads of 01101, one of 10010, and 00101 before and after the wake
test logic-icarus-3 {crossed low bits fail OUT at every word whose two low bits differ} -body {
    set output [simulate crossed [planted crossed] +model=$parameters +noise=0 +tolerance=1e-5]
    regexp -all {: OUT } $output
} -result 22

test logic-icarus-4 {a parameter file with no offset_7 stops the testbench} -body {
    set channel [open $parameters]
    set text [read $channel]
    close $channel
    set path [file join $work missing.txt]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^offset_7 .*\n} $text {}]
    close $channel
    simulate missing $logicSources +model=$path +noise=0 +tolerance=1e-5
} -returnCodes error -match glob -result {*offset_7*}

test logic-icarus-4b {a missing parameter file stops the testbench} -body {
    simulate missing $logicSources +model=[file join $cases logic_parameters_absent.txt] +noise=0 +tolerance=1e-5
} -returnCodes error -match glob -result {*logic_parameters_absent.txt*}

test logic-icarus-5 {no tolerance stops the testbench} -body {
    simulate register $logicSources +model=$parameters +noise=0
} -returnCodes error -match glob -result {*no positive +tolerance*}

test logic-icarus-6 {a shift register that resets to 00000 fails the load with nothing shifted} -body {
    set output [simulate shift_zero [planted shift_zero] +model=$parameters +noise=0 +tolerance=1e-5]
    list [expr {[dict get [logic::counts $output {failures checks}] failures] > 0}] \
        [regexp {load with nothing shifted after the power-up reset: CODE 00000 after SLOAD, expected 10000} $output] \
        [regexp {load with nothing shifted after a reset: OUT [0-9.]+ V, code 10000 gives} $output] \
        [regexp {power-up: SDO 0 in reset, expected 1} $output]
} -result {1 1 1 1}

# The only test that names a parameter: every offset is set to zero.
test logic-icarus-7 {a model with one level for every code fails the check of distinct levels} -body {
    set channel [open $parameters]
    set text [read $channel]
    close $channel
    set count [regsub -all -line {^(offset_[0-9]+\s+)\S+} $text {\10.0} text]
    set flat [file join $work flat.txt]
    set channel [open $flat w]
    puts -nonewline $channel $text
    close $channel
    set output [simulate flat $logicSources +model=$flat +noise=0 +tolerance=1e-5]
    list $count [regexp {the model's levels lie within twice the tolerance for codes 00000 and 00001 } $output]
} -result {32 1}

test logic-reset-1 {the register leaves no output bit unknown} -body {
    logic::counts [simulate reset $resetSources] {reset_unknown_bits reset_samples}
} -result {reset_unknown_bits 0 reset_samples 11}

test logic-reset-2 {a shift register without reset leaves SDO unknown until it is loaded} -body {
    logic::counts [simulate no_shift_reset {benches/reset_tb.sv tests/cases/logic_register_no_shift_reset.sv}] \
        {reset_unknown_bits reset_samples}
} -result {reset_unknown_bits 8 reset_samples 11}

# BENCH ENVIRONMENT
proc bench {settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    try {
        exec tclsh [file join $::root benches logic.tcl] 2>@1
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

test logic-bench-1 {the bench fails outside signoff} -body {
    bench {}
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

test logic-bench-2 {the bench refuses a corner other than tt} -body {
    bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST x SIGNOFF_DIR $work SIGNOFF_PROCESS ss \
        SIGNOFF_TEMP 0 SIGNOFF_VDD 1.14]
} -returnCodes error -match glob -result {*runs at tt, 1.2 V and 27 C only, and was given ss, 1.14 V and 0 C*}

test logic-bench-3 {the bench refuses tt at another temperature} -body {
    bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST x SIGNOFF_DIR $work SIGNOFF_PROCESS tt \
        SIGNOFF_TEMP 85 SIGNOFF_VDD 1.2]
} -returnCodes error -match glob -result {*runs at tt, 1.2 V and 27 C only*}

file delete -force $work
cleanupTests
