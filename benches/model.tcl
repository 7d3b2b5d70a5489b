#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require orgel_trim::ngspice
source [file join $root benches measure waveform.tcl]

# SETTINGS
# The tones run 8 us instead of the tone bench's 30 us, because CI runs this bench at
# four corners and again at four under its fault. The DC level of OUT is still moving
# after 8 us, so the harmonics of the last four periods are fitted with a cubic trend.
set frequency   1e6
set fitPeak     0.05      ;# V at the source, 0.2 Vpp at OUT, for a2 and a3
set comparePeak 0.1       ;# V at the source, 0.4 Vpp at OUT, as the tone bench
set toneStop    8e-6      ;# s
set tonePeriods 4
set toneTrend   3
set timestep    0.5e-9    ;# s, the model's step and the tone's sample grid
set noiseLow    100e3
set noiseHigh   20e6

# The step bench's input to 500 ns (edges at 300 and 400 ns), then 200 ns each at 0.9 V
# below and above the reference, which clips OUT at both rails even at half the gain.
set overdrive 0.9
set stepPoints [list \
    0 0.45  100e-9 0.45  101e-9 0.575  200e-9 0.575  201e-9 0.325  300e-9 0.325 \
    301e-9 0.575  400e-9 0.575  401e-9 0.325  500e-9 0.325 \
    501e-9 [expr {0.45 - $overdrive}]  700e-9 [expr {0.45 - $overdrive}] \
    701e-9 [expr {0.45 + $overdrive}]  900e-9 [expr {0.45 + $overdrive}]]
set stepFall 300e-9
set stepRise 400e-9
set stepEnd  500e-9
set stepStop 900e-9

proc Fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc Measured {what body} {
    if {[catch {uplevel 1 $body} message]} {
        Fail "$what: $message"
    }
}

proc Note {text} {
    global note
    puts $note $text
    flush $note
}

# ENVIRONMENT
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        Fail "$name is not set"
    }
}
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder  [file normalize $env(SIGNOFF_DIR)]
set corner  $env(SIGNOFF_CORNER)
set pdkRoot [orgel_trim::ngspice::kitRoot]
set stdcells [file join $pdkRoot ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set env(PDK) ihp-sg13g2
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        Fail "$tool is not on PATH"
    }
}

# The drawn core comes extracted in the netlist, and its schematic top level is
# included only when the netlist does not hold it.
set levels [list [file join $root spice orgel_trim.spice]]
set channel [open $netlist]
set cells [read $channel]
close $channel
if {![regexp -nocase -line {^\s*\.subckt\s+orgel_core\s} $cells]} {
    lappend levels [file join $root spice orgel_core.spice]
}
set sources [file join $root benches sources.inc]
foreach path [list $header $netlist $stdcells $sources {*}$levels] {
    if {![file readable $path]} {
        Fail "$path can't be read"
    }
}
file mkdir $folder
set note [open [file join $folder model.log] w]
set started [clock milliseconds]

# signoff's start-up file, else one of the bench's own
orgel_trim::ngspice::startupFile $folder {"set numdgt=10"}

# NGSPICE RUNS
# Each deck runs in batch mode, one process at a time. Any error line of the ngspice
# reader's list voids the run, and every figure that the bench needs must be printed.
proc Spice {name template substitutions needed} {
    global root folder header netlist levels stdcells sources
    set channel [open [file join $root benches $template]]
    set text [read $channel]
    close $channel
    set map [list \
        @HEADER@ $header \
        @NETLIST@ $netlist \
        @LEVELS@ [join [lmap level $levels {format {.include "%s"} $level}] \n] \
        @STDCELLS@ $stdcells \
        @SOURCES@ $sources \
        @MEASURE@ [file join $root benches measure]]
    set text [string map [concat $map $substitutions] $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        Fail "$name deck: $missing is not filled in"
    }
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Notes on stderr can land inside a printed line, so the two streams go to their own files.
    set errors [file join $folder $name.err]
    set begun [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2> $errors} problem]
    cd $here
    Note [format "%s: %.1f s" $name [expr {([clock milliseconds] - $begun) / 1e3}]]

    set lines {}
    foreach path [list $errors $log] {
        set channel [open $path]
        lappend lines {*}[split [read $channel] \n]
        close $channel
    }
    set errorLine [orgel_trim::ngspice::failure $lines]
    if {$errorLine ne ""} {
        Fail "$name run: $errorLine (log $log)"
    }
    if {$status} {
        Fail "$name run: ngspice failed: $problem (log $log)"
    }
    set figures {}
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![::waveform::Finite $value]} {
                Fail "$name run: $key = $value is not a finite number (log $log)"
            }
            dict set figures [string tolower $key] $value
        }
    }
    foreach key $needed {
        if {![dict exists $figures $key]} {
            Fail "$name run: $key was not printed (log $log)"
        }
    }
    return $figures
}

proc Tone {name peak} {
    global frequency toneStop tonePeriods folder
    set samples [file join $folder $name.txt]
    file delete $samples
    Spice $name model_tone.sp [list @AMPLITUDE@ $peak @FREQUENCY@ $frequency @STOP@ $toneStop \
        @SAMPLES@ $samples] {tone_done}
    return [Harmonics $name $samples]
}

# Harmonics of IN and OUT over the last whole periods of a sample file.
proc Harmonics {name samples} {
    global frequency tonePeriods toneTrend
    try {
        lassign [::waveform::read $samples 3] times inputs outputs
        set perPeriod [::waveform::period_samples $frequency [::waveform::step $times]]
        set output [::waveform::harmonics $outputs $perPeriod $tonePeriods 5 $toneTrend]
        set input [::waveform::harmonics $inputs $perPeriod $tonePeriods 5 $toneTrend]
    } on error {message} {
        Fail "$name: $message"
    }
    return [list $output $input]
}

# MODEL RUNS
# The model and its testbench are compiled once into the run folder.
set simulation [file join $folder orgel_trim_model.vvp]
if {[catch {exec iverilog -g2012 -o $simulation \
        [file join $root model orgel_trim_model_tb.sv] \
        [file join $root model orgel_trim_model.sv] 2>@1} problem]} {
    Fail "iverilog: $problem"
}

proc Model {name parameters arguments} {
    global simulation folder timestep
    set samples [file join $folder $name.txt]
    file delete $samples
    set log [file join $folder $name.log]
    set stepPs [expr {round($timestep * 1e12)}]
    if {[catch {exec vvp -n $simulation +model=$parameters +samples=$samples +step_ps=$stepPs \
            {*}$arguments > $log 2>@1} problem]} {
        Fail "$name: the model run failed: $problem (log $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(FATAL|ERROR|Error|error).*$} $text line]} {
        Fail "$name: $line (log $log)"
    }
    if {![file readable $samples]} {
        Fail "$name: the model wrote no samples (log $log)"
    }
    return $samples
}

# PARAMETER FILE
proc Write {path parameters} {
    global corner
    set channel [open $path w]
    puts $channel "# orgel_trim model, corner $corner, fitted from block runs by benches/model.tcl"
    dict for {name value} $parameters {
        puts $channel [format "%-14s %.10g" $name $value]
    }
    close $channel
}

# SMALL SIGNAL AND OFFSET
set needed {gain_in_db phase_in_1m bw_in_hz onoise_total vref_source}
for {set code 0} {$code < 32} {incr code} {
    lappend needed rest_$code
}
set small [Spice small model_small.sp {} $needed]
set vref [dict get $small vref_source]
set bandwidth [dict get $small bw_in_hz]
set gainSmall [expr {10 ** ([dict get $small gain_in_db] / 20.0)}]
if {cos([dict get $small phase_in_1m]) < 0} {
    set gainSmall [expr {-$gainSmall}]
}
set outputNoise [dict get $small onoise_total]

set offsets {}
for {set code 0} {$code < 32} {incr code} {
    lappend offsets [expr {[dict get $small rest_$code] - $vref}]
}

# STEP AND SWING
set pwl [join [lmap {time level} $stepPoints {format "%g %g" $time $level}] " "]
set step [Spice step model_step.sp [list @PWL@ $pwl @STOP@ $stepStop @FALL@ $stepFall @RISE@ $stepRise \
    @HIGH_FROM@ 680e-9 @HIGH_TO@ 700e-9 @LOW_FROM@ 880e-9 @LOW_TO@ 900e-9] \
    {sr_rise_vus sr_fall_vus swing_high swing_low}]
set benchRise [expr {[dict get $step sr_rise_vus] * 1e6}]
set benchFall [expr {[dict get $step sr_fall_vus] * 1e6}]
set swingLow [dict get $step swing_low]
set swingHigh [dict get $step swing_high]
# OUT must stop at least 50 mV short of what the gain asks for, or it never clipped.
set askedHigh [expr {$vref + abs($gainSmall) * $overdrive}]
set askedLow [expr {$vref - abs($gainSmall) * $overdrive}]
if {!($swingLow < $vref && $vref < $swingHigh)} {
    Fail "the clipped levels $swingLow V and $swingHigh V do not hold the reference"
}
if {$swingHigh > $askedHigh - 0.05 || $swingLow < $askedLow + 0.05} {
    Fail [format "OUT did not clip: %.4f V and %.4f V against %.4f V and %.4f V asked" \
        $swingLow $swingHigh $askedLow $askedHigh]
}

# GAIN, A2 AND A3 FROM THE 0.2 VPP TONE
# At ff_1v26_85c the gain at 1 MHz falls with the swing (ac 2.012, 0.2 Vpp 2.006,
# 0.4 Vpp 1.999), more than a3 accounts for, so the gain comes from this tone rather
# than from the ac run. The pole's loss and a3's share of the fundamental are given back.
lassign [Tone fit $fitPeak] fitOutput fitInput
Measured "fit tone" {
    lassign [::waveform::polynomial $fitOutput] a2 a3
    set fitAmplitude [lindex [dict get $fitOutput amplitude] 1]
    set gain [expr {[::waveform::gain $fitOutput $fitInput] * sqrt(1.0 + ($frequency / $bandwidth) ** 2)
        / (1.0 + 0.75 * $a3 * $fitAmplitude ** 2)}]
}
set fitVpp [expr {2.0 * $fitAmplitude}]

# NOISE DENSITY
# The density at IN that gives the run's output noise over the band through the model's
# gain and pole: |gain| en times the root of the band's share of the pole.
set poleBand [expr {$bandwidth * (atan($noiseHigh / $bandwidth) - atan($noiseLow / $bandwidth))}]
set density [expr {$outputNoise / (abs($gain) * sqrt($poleBand))}]

# SLEW
# The limit is fitted on the model itself, by bisection on its own step, until its
# 20 to 80 percent figure equals the step bench's. The pole alone bounds the figure
# from above, so a figure beyond that bound can't be reached and fails the fit.
set stimulus [file join $folder step_input.txt]
set channel [open $stimulus w]
foreach {time level} $stepPoints {
    puts $channel "$time $level"
}
close $channel

proc Parameters {slewRise slewFall} {
    global vref gain bandwidth a2 a3 density swingLow swingHigh timestep offsets
    set parameters [dict create vref $vref gain $gain bandwidth $bandwidth \
        slew_rise $slewRise slew_fall $slewFall a2 $a2 a3 $a3 noise_density $density \
        swing_low $swingLow swing_high $swingHigh timestep $timestep]
    set code 0
    foreach offset $offsets {
        dict set parameters offset_$code $offset
        incr code
    }
    return $parameters
}

proc ModelStep {name slewRise slewFall} {
    global folder stimulus stepEnd stepFall stepRise
    set path [file join $folder $name.par]
    Write $path [Parameters $slewRise $slewFall]
    set samples [Model $name $path [list +noise=0 +shape=pwl +pwl=$stimulus +stop=$stepEnd]]
    try {
        lassign [::waveform::read $samples 3] times inputs outputs
        set rise [::waveform::slope $times $outputs $stepRise $stepEnd]
        set fall [::waveform::slope $times $outputs $stepFall $stepRise]
    } on error {message} {
        Fail "$name: $message"
    }
    return [list $rise $fall]
}

set high {1e12 1e12}
lassign [ModelStep step_pole {*}$high] poleRise poleFall
if {$poleRise <= $benchRise || $poleFall <= $benchFall} {
    Fail [format "the model's pole alone gives %.2f and %.2f V/us, no faster than the step bench's %.2f and %.2f V/us" \
        [expr {$poleRise / 1e6}] [expr {$poleFall / 1e6}] [expr {$benchRise / 1e6}] [expr {$benchFall / 1e6}]]
}
set low [list $benchRise $benchFall]
for {set i 0} {$i < 40} {incr i} {
    set middle [lmap a $low b $high {expr {sqrt($a * $b)}}]
    lassign [ModelStep step_fit {*}$middle] rise fall
    set low  [list [expr {$rise < $benchRise ? [lindex $middle 0] : [lindex $low 0]}] \
                   [expr {$fall < $benchFall ? [lindex $middle 1] : [lindex $low 1]}]]
    set high [list [expr {$rise < $benchRise ? [lindex $high 0] : [lindex $middle 0]}] \
                   [expr {$fall < $benchFall ? [lindex $high 1] : [lindex $middle 1]}]]
    if {[lindex $high 0] / [lindex $low 0] < 1.0005 && [lindex $high 1] / [lindex $low 1] < 1.0005} {
        break
    }
}
lassign [lmap a $low b $high {expr {sqrt($a * $b)}}] slewRise slewFall
lassign [ModelStep step_model $slewRise $slewFall] modelRise modelFall
foreach {model bench edge} [list $modelRise $benchRise rising $modelFall $benchFall falling] {
    if {abs($model - $bench) > 0.005 * $bench} {
        Fail [format "the slew fit misses the %s edge: model %.3f V/us against %.3f V/us" \
            $edge [expr {$model / 1e6}] [expr {$bench / 1e6}]]
    }
}

set parameterFile [file join $folder orgel_trim_model.par]
Write $parameterFile [Parameters $slewRise $slewFall]

# THD AT 0.4 VPP, TRANSISTORS AND MODEL
lassign [Tone compare $comparePeak] benchOutput benchInput
Measured "compare tone" {
    set benchThd [::waveform::thd_db $benchOutput]
    set benchGain [::waveform::gain $benchOutput $benchInput]
}

set samples [Model model_tone $parameterFile [list +noise=0 +shape=tone +amplitude=$comparePeak \
    +frequency=$frequency +stop=$toneStop]]
lassign [Harmonics model_tone $samples] modelOutput modelInput
Measured "model tone" {
    set modelThd [::waveform::thd_db $modelOutput]
    set modelGain [::waveform::gain $modelOutput $modelInput]
}

Note [format "seed %s, %.1f s in all" \
    [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : {not given}}] \
    [expr {([clock milliseconds] - $started) / 1e3}]]
close $note

# FIGURES
puts [format "thd_error_db = %.4f" [expr {$modelThd - $benchThd}]]
puts [format "gain = %.6f" $modelGain]
puts [format "thd_model_dbc = %.4f" $modelThd]
puts [format "thd_transistors_dbc = %.4f" $benchThd]
puts [format "gain_transistors = %.6f" $benchGain]
puts [format "vref_v = %.6f" $vref]
puts [format "gain_vv = %.6f" $gain]
puts [format "gain_ac_vv = %.6f" $gainSmall]
puts [format "bandwidth_mhz = %.4f" [expr {$bandwidth / 1e6}]]
puts [format "slew_rise_vus = %.4f" [expr {$slewRise / 1e6}]]
puts [format "slew_fall_vus = %.4f" [expr {$slewFall / 1e6}]]
puts [format "step_rise_vus = %.4f" [expr {$benchRise / 1e6}]]
puts [format "step_fall_vus = %.4f" [expr {$benchFall / 1e6}]]
puts [format "a2_per_v = %.6g" $a2]
puts [format "a3_per_v2 = %.6g" $a3]
puts [format "fit_tone_vpp = %.5f" $fitVpp]
puts [format "noise_density_nv = %.4f" [expr {$density * 1e9}]]
puts [format "output_noise_uvrms = %.3f" [expr {$outputNoise * 1e6}]]
puts [format "swing_low_v = %.5f" $swingLow]
puts [format "swing_high_v = %.5f" $swingHigh]
puts [format "timestep_ns = %.4f" [expr {$timestep * 1e9}]]
set code 0
foreach offset $offsets {
    puts [format "offset_%d_mv = %.5f" $code [expr {$offset * 1e3}]]
    incr code
}
