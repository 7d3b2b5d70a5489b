#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require orgel_trim::ngspice
source [file join $root benches measure waveform.tcl]
source [file join $root benches measure loopfit.tcl]

# SETTINGS
# The tones run 8 us at 1 MHz and 3 us at 3 MHz instead of the tone bench's 30 us,
# because CI runs this bench at four corners and again at four under its fault. The
# DC level of OUT is still moving then, so the harmonics of the last whole frames of
# 1 us are fitted with a cubic trend.
set frame       1e6       ;# Hz, a frame of 1 us holds whole periods of each tone
set frequency   1e6
set highTone    3e6
set fitPeak     0.05      ;# V at the source, 0.2 Vpp at OUT, for a2 and a3
set comparePeak 0.1       ;# V at the source, 0.4 Vpp at OUT, as the tone bench
set toneStop    8e-6      ;# s
set toneFrames  4
set highStop    3e-6
set highFrames  2
set toneTrend   3
set restShift   0.15      ;# V, IN's DC level above the reference for the rest check
set sampleStep  0.5e-9    ;# s, the tones' sample grid
set toneStep    3e-9      ;# s, largest step of the transistor tones at 1 MHz
set highStep    1e-9      ;# s, and at 3 MHz
set timestep    0.1e-9    ;# s, the model's step
set noiseLow    100e3
set noiseHigh   20e6
set loopLow     500e3     ;# Hz, band of the two-pole fit, above the pseudo-resistor's
set loopHigh    60e6      ;# corner and about twice the crossover
set fitSteps    8         ;# model runs at most for a2 and a3

# The step bench's input to 500 ns (edges at 300 and 400 ns), then 0.15 V input steps
# for 0.3 V at OUT (edges at 600 and 700 ns).
set stepPoints [list \
    0 0.45  100e-9 0.45  101e-9 0.575  200e-9 0.575  201e-9 0.325  300e-9 0.325 \
    301e-9 0.575  400e-9 0.575  401e-9 0.325  500e-9 0.325 \
    501e-9 0.525  600e-9 0.525  601e-9 0.375  700e-9 0.375  701e-9 0.525  800e-9 0.525]
set stepFall 300e-9
set stepRise 400e-9
set stepEnd  500e-9
set smallRise 600e-9
set smallFall 700e-9
set smallEnd  800e-9

# BLANK as in the overload bench, 2.7 us long. The release step is read 0.5 us after
# BLANK falls, where the overload bench's window starts, and taken back to the fall
# with r c2.
set blankRise  1e-6
set blankFall  3.7e-6
set releaseAt  0.5e-6

# The same run then holds IN 200 ns each at 0.9 V below and above the reference, which
# clips OUT at both rails even at half the gain. It needs no fine step, so it shares the
# BLANK run's deck instead of lengthening the step run.
set overdrive  0.9
set swingStart [expr {$blankFall + $releaseAt + 0.1e-6}]
set swingPoints [list \
    0 0.45  $swingStart 0.45 \
    [expr {$swingStart + 1e-9}] [expr {0.45 - $overdrive}]  [expr {$swingStart + 200e-9}] [expr {0.45 - $overdrive}] \
    [expr {$swingStart + 201e-9}] [expr {0.45 + $overdrive}]  [expr {$swingStart + 400e-9}] [expr {0.45 + $overdrive}]]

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

# Harmonics of IN and OUT over the last whole frames of a sample file.
proc Harmonics {name samples tone frames} {
    global frame toneTrend
    try {
        set order [expr {round($tone / $frame)}]
        if {abs($order * $frame - $tone) > 1e-9 * $tone} {
            error "a $tone Hz tone does not make whole periods in a frame"
        }
        lassign [::waveform::read $samples 3] times inputs outputs
        set perFrame [::waveform::period_samples $frame [::waveform::step $times]]
        set output [::waveform::harmonics $outputs $perFrame $frames 5 $toneTrend $order]
        set input [::waveform::harmonics $inputs $perFrame $frames 5 $toneTrend $order]
    } on error {message} {
        Fail "$name: $message"
    }
    return [list $output $input]
}

# The tones run one after another in one ngspice process, so the netlist is read once.
# Each takes a label, peak, frequency, stop time, frames and largest step, and its
# harmonics come back under its label.
proc Tones {name tones} {
    global folder sampleStep
    set lines {}
    set needed {}
    foreach {label peak tone stop frames step} $tones {
        set samples [file join $folder $label.txt]
        file delete $samples
        lappend lines \
            [format {alter @vin[sin] = [ 0.45 %s %s 0 0 0 ]} $peak $tone] \
            "tran $sampleStep $stop 0 $step" \
            "linearize v(in) v(out)" \
            "wrdata $samples v(in) v(out)" \
            "echo \"${label}_done = 1\"" \
            "destroy all"
        lappend needed ${label}_done
    }
    Spice $name model_tone.sp [list @TONES@ [join $lines \n]] $needed
    set result {}
    foreach {label peak tone stop frames step} $tones {
        dict set result $label [Harmonics $label [file join $folder $label.txt] $tone $frames]
    }
    return $result
}

# MODEL RUNS
# The model and its testbench are compiled once into the run folder.
set simulation [file join $folder orgel_trim_model.vvp]
if {[catch {exec iverilog -g2012 -o $simulation \
        [file join $root model orgel_trim_model_tb.sv] \
        [file join $root model orgel_trim_model.sv] 2>@1} problem]} {
    Fail "iverilog: $problem"
}

proc Model {name parameters arguments {sample {}}} {
    global simulation folder timestep sampleStep
    if {$sample eq ""} {
        set sample $sampleStep
    }
    set samples [file join $folder $name.txt]
    file delete $samples
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $simulation +model=$parameters +samples=$samples \
            +step_ps=[expr {round($timestep * 1e12)}] +sample_ps=[expr {round($sample * 1e12)}] \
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

proc ModelTone {name parameters peak tone stop frames {centre 0.45}} {
    set samples [Model $name $parameters [list +noise=0 +shape=tone +amplitude=$peak \
        +frequency=$tone +stop=$stop +centre=$centre]]
    return [Harmonics $name $samples $tone $frames]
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

proc Parameters {changes} {
    global vref c1 c2 cin r a0 p1 p2 a2 a3 density swingLow swingHigh timestep offsets blankShift releaseStep
    set parameters [dict create vref $vref c1 $c1 c2 $c2 cin $cin r $r a0 $a0 p1 $p1 p2 $p2 \
        slew_rise 1e12 slew_fall 1e12 a2 $a2 a3 $a3 noise_density $density \
        swing_low $swingLow swing_high $swingHigh timestep $timestep \
        blank_shift $blankShift release_step $releaseStep]
    set code 0
    foreach offset $offsets {
        dict set parameters offset_$code $offset
        incr code
    }
    return [dict merge $parameters $changes]
}

# FEEDBACK NETWORK
set network [Spice network model_network.sp {} {c1_f c2_f}]
set c1 [dict get $network c1_f]
set c2 [dict get $network c2_f]
if {!($c1 > 0 && $c2 > 0)} {
    Fail "the feedback network gives C1 $c1 F and C2 $c2 F"
}

# SMALL SIGNAL, CORNER, NOISE AND OFFSET
set needed {gain_in_db phase_in_1m bw_in_hz corner_in_hz onoise_total vref_source}
for {set code 0} {$code < 32} {incr code} {
    lappend needed rest_$code
}
set small [Spice small model_small.sp {} $needed]
set vref [dict get $small vref_source]
set gainSmall [expr {10 ** ([dict get $small gain_in_db] / 20.0)}]
if {cos([dict get $small phase_in_1m]) < 0} {
    set gainSmall [expr {-$gainSmall}]
}
set outputNoise [dict get $small onoise_total]
set highPass [dict get $small corner_in_hz]
set r [expr {1.0 / (2.0 * acos(-1.0) * $highPass * $c2)}]

set offsets {}
for {set code 0} {$code < 32} {incr code} {
    lappend offsets [expr {[dict get $small rest_$code] - $vref}]
}

# LOOP
# a0 is the amplifier's gain at the sweep's first point, the feedback factor beta
# is taken at 1 MHz, and the poles are fitted to the loop gain with its low-frequency
# value a0 beta. cin is what beta leaves of the network's capacitance at INN.
set loopSamples [file join $folder loop.txt]
file delete $loopSamples
set loopFigures [Spice loop model_loop.sp [list @SAMPLES@ $loopSamples] {loop_done pm_deg crossover_mhz}]
try {
    lassign [::waveform::read $loopSamples 5] frequencies magnitudes phases amplifier feedback
    set a0 [lindex $amplifier 0]
    set at1m 0
    set index 0
    foreach f $frequencies {
        if {abs($f - 1e6) < abs([lindex $frequencies $at1m] - 1e6)} {
            set at1m $index
        }
        incr index
    }
    if {abs([lindex $frequencies $at1m] - 1e6) > 1.0} {
        error "the loop sweep has no point at 1 MHz"
    }
    set beta [lindex $feedback $at1m]
    set loop [::loopfit::fit $frequencies $magnitudes $phases [expr {$a0 * $beta}] $loopLow $loopHigh]
    set p1 [dict get $loop p1]
    set p2 [dict get $loop p2]
    lassign [::loopfit::crossover [expr {$a0 * $beta}] $p1 $p2] modelCrossover modelMargin
} on error {message} {
    Fail "loop: $message"
}
set cin [expr {$c2 / $beta - $c1 - $c2}]
if {$cin < 0} {
    Fail [format "the loop's feedback factor %.4f exceeds C2 / (C1 + C2) of the network, %.4f" \
        $beta [expr {$c2 / ($c1 + $c2)}]]
}

# STEP
set stepSamples [file join $folder step.txt]
file delete $stepSamples
set pwl [join [lmap {time level} $stepPoints {format "%g %g" $time $level}] " "]
set step [Spice step model_step.sp [list @PWL@ $pwl @STOP@ $smallEnd @FALL@ $stepFall @RISE@ $stepRise \
    @SAMPLES@ $stepSamples] {sr_rise_vus sr_fall_vus step_done}]
set benchRise [expr {[dict get $step sr_rise_vus] * 1e6}]
set benchFall [expr {[dict get $step sr_fall_vus] * 1e6}]
Measured "small steps on transistors" {
    lassign [::waveform::read $stepSamples 3] times inputs outputs
    set benchSmallRise [::waveform::slope $times $outputs $smallRise $smallFall]
    set benchSmallFall [::waveform::slope $times $outputs $smallFall $smallEnd]
}

# BLANK, RELEASE AND SWING
# The clipped levels are averaged over the last 20 ns of each overdriven stretch.
set swingPwl [join [lmap {time level} $swingPoints {format "%g %g" $time $level}] " "]
set blank [Spice blank model_blank.sp [list @RISE@ $blankRise @FALL@ $blankFall \
    @STOP@ [expr {$swingStart + 400e-9}] @REST_FROM@ [expr {$blankRise - 0.5e-6}] \
    @REST_TO@ $blankRise @HELD_FROM@ [expr {$blankFall - 0.2e-6}] @HELD_TO@ $blankFall \
    @READ_AT@ [expr {$blankFall + $releaseAt}] @PWL@ $swingPwl \
    @HIGH_FROM@ [expr {$swingStart + 180e-9}] @HIGH_TO@ [expr {$swingStart + 200e-9}] \
    @LOW_FROM@ [expr {$swingStart + 380e-9}] @LOW_TO@ [expr {$swingStart + 400e-9}]] \
    {blank_shift release_left swing_high swing_low}]
set blankShift [dict get $blank blank_shift]
set releaseStep [expr {[dict get $blank release_left] * exp($releaseAt / ($r * $c2))}]
set swingLow [dict get $blank swing_low]
set swingHigh [dict get $blank swing_high]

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

# TONES ON TRANSISTORS
set tones [Tones tones [list \
    fit $fitPeak $frequency $toneStop $toneFrames $toneStep \
    compare $comparePeak $frequency $toneStop $toneFrames $toneStep \
    high $comparePeak $highTone $highStop $highFrames $highStep]]
lassign [dict get $tones fit] fitOutput fitInput
lassign [dict get $tones compare] benchOutput benchInput
lassign [dict get $tones high] benchHighOutput benchHighInput
Measured "fit tone" {
    lassign [::waveform::polynomial $fitOutput] closedA2 closedA3
    set fitVpp [expr {2.0 * [lindex [dict get $fitOutput amplitude] 1]}]
}
Measured "compare tones" {
    set benchThd [::waveform::thd_db $benchOutput]
    set benchGain [::waveform::gain $benchOutput $benchInput]
    set benchHighThd [::waveform::thd_db $benchHighOutput]
}

# NOISE DENSITY
# The density at the amplifier's input that gives the run's output noise over the
# band through the model's own loop.
Measured "noise" {
    set band [::loopfit::noise_band $beta [expr {$a0 * $beta}] $p1 $p2 $noiseLow $noiseHigh]
    set density [expr {$outputNoise / sqrt($band)}]
}

# A2 AND A3 ON THE OPEN-LOOP STAGE
# The loop divides the output stage's terms, so each is scaled by the ratio of the
# transistors' 0.2 Vpp tone to the model's until the two agree within 1 percent.
set a2 $closedA2
set a3 $closedA3
for {set run 1} {1} {incr run} {
    set path [file join $folder fit_model.par]
    Write $path [Parameters {}]
    lassign [ModelTone fit_model $path $fitPeak $frequency $toneStop $toneFrames] modelFit
    Measured "model fit tone" {
        lassign [::waveform::polynomial $modelFit] modelA2 modelA3
    }
    if {abs($modelA2 - $closedA2) <= 0.01 * abs($closedA2) && abs($modelA3 - $closedA3) <= 0.01 * abs($closedA3)} {
        break
    }
    if {$run >= $fitSteps} {
        Fail [format "a2 and a3 did not settle in %d model runs: %.5g and %.5g against %.5g and %.5g" \
            $fitSteps $modelA2 $modelA3 $closedA2 $closedA3]
    }
    if {$modelA2 == 0 || $modelA3 == 0} {
        Fail "the model's fit tone has no second or third harmonic"
    }
    set a2 [expr {$a2 * $closedA2 / $modelA2}]
    set a3 [expr {$a3 * $closedA3 / $modelA3}]
}

# SLEW
# The limit is fitted on the model itself, by bisection on its own step, until its
# 20 to 80 percent figure equals the step bench's. The loop alone bounds the figure
# from above, so a figure beyond that bound can't be reached and fails the fit.
set stimulus [file join $folder step_input.txt]
set channel [open $stimulus w]
foreach {time level} $stepPoints {
    puts $channel "$time $level"
}
close $channel

proc ModelStep {name slewRise slewFall} {
    global folder stimulus stepEnd stepFall stepRise smallRise smallFall smallEnd timestep
    set path [file join $folder $name.par]
    Write $path [Parameters [dict create slew_rise $slewRise slew_fall $slewFall]]
    set samples [Model $name $path [list +noise=0 +shape=pwl +pwl=$stimulus +stop=$smallEnd] $timestep]
    try {
        lassign [::waveform::read $samples 3] times inputs outputs
        set slopes [list \
            [::waveform::slope $times $outputs $stepRise $stepEnd] \
            [::waveform::slope $times $outputs $stepFall $stepRise] \
            [::waveform::slope $times $outputs $smallRise $smallFall] \
            [::waveform::slope $times $outputs $smallFall $smallEnd]]
    } on error {message} {
        Fail "$name: $message"
    }
    return $slopes
}

set high {1e12 1e12}
lassign [ModelStep step_loop {*}$high] loopRise loopFall
if {$loopRise <= $benchRise || $loopFall <= $benchFall} {
    Fail [format "the model's loop alone gives %.2f and %.2f V/us, no faster than the step bench's %.2f and %.2f V/us" \
        [expr {$loopRise / 1e6}] [expr {$loopFall / 1e6}] [expr {$benchRise / 1e6}] [expr {$benchFall / 1e6}]]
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
lassign [ModelStep step_model $slewRise $slewFall] modelRise modelFall modelSmallRise modelSmallFall
foreach {model bench edge} [list $modelRise $benchRise rising $modelFall $benchFall falling] {
    if {abs($model - $bench) > 0.005 * $bench} {
        Fail [format "the slew fit misses the %s edge: model %.3f V/us against %.3f V/us" \
            $edge [expr {$model / 1e6}] [expr {$bench / 1e6}]]
    }
}

set parameterFile [file join $folder orgel_trim_model.par]
Write $parameterFile [Parameters [dict create slew_rise $slewRise slew_fall $slewFall]]

# MODEL AGAINST TRANSISTORS
lassign [ModelTone model_tone $parameterFile $comparePeak $frequency $toneStop $toneFrames] modelOutput modelInput
lassign [ModelTone model_high $parameterFile $comparePeak $highTone $highStop $highFrames] modelHighOutput
lassign [ModelTone model_rest $parameterFile $comparePeak $frequency $toneStop $toneFrames \
    [expr {$vref + $restShift}]] modelRestOutput
Measured "model tones" {
    set modelThd [::waveform::thd_db $modelOutput]
    set modelGain [::waveform::gain $modelOutput $modelInput]
    set modelHighThd [::waveform::thd_db $modelHighOutput]
    set restDc [expr {[dict get $modelRestOutput mean] - [dict get $modelOutput mean]}]
    set restThd [::waveform::thd_db $modelRestOutput]
    set smallError [::waveform::largest [list \
        [expr {100.0 * ($modelSmallRise / $benchSmallRise - 1.0)}] \
        [expr {100.0 * ($modelSmallFall / $benchSmallFall - 1.0)}]]]
}

Note [format "seed %s, %.1f s in all" \
    [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : {not given}}] \
    [expr {([clock milliseconds] - $started) / 1e3}]]
close $note

# FIGURES
puts [format "thd_error_db = %.4f" [expr {$modelThd - $benchThd}]]
puts [format "thd_error_3mhz_db = %.4f" [expr {$modelHighThd - $benchHighThd}]]
puts [format "gain = %.6f" $modelGain]
puts [format "rest_dc_mv = %.4f" [expr {$restDc * 1e3}]]
puts [format "step_small_error_pct = %.3f" $smallError]
puts [format "thd_model_dbc = %.4f" $modelThd]
puts [format "thd_transistors_dbc = %.4f" $benchThd]
puts [format "thd_model_3mhz_dbc = %.4f" $modelHighThd]
puts [format "thd_transistors_3mhz_dbc = %.4f" $benchHighThd]
puts [format "thd_model_rest_dbc = %.4f" $restThd]
puts [format "gain_transistors = %.6f" $benchGain]
puts [format "gain_ac_vv = %.6f" $gainSmall]
puts [format "vref_v = %.6f" $vref]
puts [format "c1_pf = %.5f" [expr {$c1 * 1e12}]]
puts [format "c2_pf = %.5f" [expr {$c2 * 1e12}]]
puts [format "cin_pf = %.5f" [expr {$cin * 1e12}]]
puts [format "r_mohm = %.4f" [expr {$r / 1e6}]]
puts [format "high_pass_khz = %.4f" [expr {$highPass / 1e3}]]
puts [format "bandwidth_mhz = %.4f" [expr {[dict get $small bw_in_hz] / 1e6}]]
puts [format "a0_vv = %.4f" $a0]
puts [format "beta = %.5f" $beta]
puts [format "p1_khz = %.4f" [expr {$p1 / 1e3}]]
puts [format "p2_mhz = %.4f" [expr {$p2 / 1e6}]]
puts [format "loop_fit_worst = %.4f" [dict get $loop worst]]
puts [format "crossover_model_mhz = %.4f" [expr {$modelCrossover / 1e6}]]
puts [format "crossover_transistors_mhz = %.4f" [dict get $loopFigures crossover_mhz]]
puts [format "pm_model_deg = %.3f" $modelMargin]
puts [format "pm_transistors_deg = %.3f" [dict get $loopFigures pm_deg]]
puts [format "slew_rise_vus = %.4f" [expr {$slewRise / 1e6}]]
puts [format "slew_fall_vus = %.4f" [expr {$slewFall / 1e6}]]
puts [format "step_rise_vus = %.4f" [expr {$benchRise / 1e6}]]
puts [format "step_fall_vus = %.4f" [expr {$benchFall / 1e6}]]
puts [format "small_rise_transistors_vus = %.4f" [expr {$benchSmallRise / 1e6}]]
puts [format "small_fall_transistors_vus = %.4f" [expr {$benchSmallFall / 1e6}]]
puts [format "small_rise_model_vus = %.4f" [expr {$modelSmallRise / 1e6}]]
puts [format "small_fall_model_vus = %.4f" [expr {$modelSmallFall / 1e6}]]
puts [format "a2_per_v = %.6g" $a2]
puts [format "a3_per_v2 = %.6g" $a3]
puts [format "a2_closed_per_v = %.6g" $closedA2]
puts [format "a3_closed_per_v2 = %.6g" $closedA3]
puts [format "fit_tone_vpp = %.5f" $fitVpp]
puts "fit_runs = $run"
puts [format "noise_density_nv = %.4f" [expr {$density * 1e9}]]
puts [format "output_noise_uvrms = %.3f" [expr {$outputNoise * 1e6}]]
puts [format "swing_low_v = %.5f" $swingLow]
puts [format "swing_high_v = %.5f" $swingHigh]
puts [format "timestep_ns = %.4f" [expr {$timestep * 1e9}]]
puts [format "blank_shift_mv = %.4f" [expr {$blankShift * 1e3}]]
puts [format "release_step_mv = %.4f" [expr {$releaseStep * 1e3}]]
set code 0
foreach offset $offsets {
    puts [format "offset_%d_mv = %.5f" $code [expr {$offset * 1e3}]]
    incr code
}
