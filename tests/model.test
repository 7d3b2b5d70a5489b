package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches measure waveform.tcl]
source [file join $root benches measure loopfit.tcl]

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A record of $periods periods of $perPeriod samples: centre, then one
# {harmonic amplitude phase} triple after another.
proc tone {perPeriod periods centre components} {
    global pi
    set values {}
    set total [expr {$perPeriod * $periods}]
    for {set n 0} {$n < $total} {incr n} {
        set value $centre
        foreach {harmonic amplitude phase} $components {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $harmonic * $n / $perPeriod + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# HARMONICS AND THD
test harmonics-1 {inverting tone: gain -2 and the THD of harmonics at -40 and -46 dBc} -body {
    set in [tone 200 4 0.45 [list 1 0.1 0]]
    set out [tone 200 4 0.45 [list 1 0.2 $pi 2 0.002 0.3 3 0.001 -1.1]]
    set output [waveform::harmonics $out 200 4]
    set input [waveform::harmonics $in 200 4]
    list [near [waveform::gain $output $input] -2.0 1e-9] [near [waveform::thd_db $output] -39.031 0.001] \
        [near [dict get $output mean] 0.45 1e-12]
} -result {1 1 1}

test harmonics-2 {non-inverting tone keeps its sign} -body {
    set in [tone 200 4 0.45 [list 1 0.1 0.2]]
    set out [tone 200 4 0.45 [list 1 0.2 0.25 4 0.0002 0]]
    set output [waveform::harmonics $out 200 4]
    list [near [waveform::gain $output [waveform::harmonics $in 200 4]] 2.0 0.001] [near [waveform::thd_db $output] -60.0 0.001]
} -result {1 1}

test harmonics-3 {only the last whole periods count: a first period at twice the level is left out} -body {
    set out [concat [tone 100 1 0.0 [list 1 0.4 0 2 0.04 0]] [tone 100 3 0.0 [list 1 0.2 0 2 0.002 0]]]
    set output [waveform::harmonics $out 100 3]
    list [near [lindex [dict get $output amplitude] 1] 0.2 1e-9] [near [waveform::thd_db $output] -40.0 0.001]
} -result {1 1}

# A drift of the DC level of 1 mV a period, with a bend, leaks into the harmonics of
# a three-period record unless a cubic trend is fitted with them. The second harmonic
# sits at -80 dBc.
proc drifting {perPeriod periods} {
    set values {}
    set total [expr {$perPeriod * $periods}]
    foreach value [tone $perPeriod $periods 0.45 [list 1 0.2 0.3 2 0.00002 -0.4]] {
        set u [expr {double([llength $values]) / $perPeriod}]
        lappend values [expr {$value + 1e-3 * $u - 2e-4 * $u ** 2 + 3e-5 * $u ** 3}]
    }
    return $values
}

test harmonics-trend-1 {a cubic trend fitted with the harmonics gives back -80 dBc under a drift} -body {
    set output [waveform::harmonics [drifting 200 3] 200 3 5 3]
    list [near [waveform::thd_db $output] -80.0 0.001] [near [lindex [dict get $output phase] 2] -0.4 1e-6]
} -result {1 1}

test harmonics-trend-2 {without the trend the same drift spoils the THD} -body {
    expr {[waveform::thd_db [waveform::harmonics [drifting 200 3] 200 3]] > -70.0}
} -result 1

test harmonics-4 {a window longer than the record fails} -body {
    waveform::harmonics [tone 100 2 0.0 [list 1 0.1 0]] 100 3
} -returnCodes error -match glob -result {*need 300 samples*}

test harmonics-5 {a record without its fundamental has no THD} -body {
    waveform::thd_db [waveform::harmonics [tone 100 2 0.45 [list 2 0.1 0]] 100 2]
} -returnCodes error -match glob -result {*without its fundamental}

test harmonics-6 {a period that is not a whole number of samples fails} -body {
    waveform::period_samples 3e6 0.5e-9
} -returnCodes error -match glob -result {*not a whole number*}

test harmonics-7 {2000 samples of 0.5 ns make one period at 1 MHz} -body {
    waveform::period_samples 1e6 0.5e-9
} -result 2000

# A tone of 3 MHz makes three periods in a frame of 2000 samples.
test harmonics-order-1 {3 MHz tone in 1 us frames: gain -2 and harmonics at -50 and -60 dBc} -body {
    set in [tone 2000 2 0.45 [list 3 0.1 0.2]]
    set out [tone 2000 2 0.45 [list 3 0.2 [expr {0.2 + $pi}] 6 0.000632456 0.5 9 0.0002 -0.7 1 0.01 0]]
    set output [waveform::harmonics $out 2000 2 5 0 3]
    set input [waveform::harmonics $in 2000 2 5 0 3]
    list [near [waveform::gain $output $input] -2.0 1e-9] \
        [near [waveform::thd_db $output] [expr {10 * log10(10 ** -5.0 + 10 ** -6.0)}] 0.001] \
        [near [lindex [dict get $output phase] 3] -0.7 1e-6]
} -result {1 1 1}

test harmonics-order-2 {the same record read as 1 MHz finds the 1 MHz spur, not the tone} -body {
    set out [tone 2000 2 0.45 [list 3 0.2 0 1 0.01 0]]
    set output [waveform::harmonics $out 2000 2 5]
    list [near [lindex [dict get $output amplitude] 1] 0.01 1e-9] [near [lindex [dict get $output amplitude] 3] 0.2 1e-9]
} -result {1 1}

test harmonics-order-3 {a tone that does not make whole periods in a frame fails} -body {
    waveform::harmonics [tone 2000 2 0.45 [list 3 0.2 0]] 2000 2 5 0 1.5
} -returnCodes error -match glob -result {*whole number of periods*}

test harmonics-order-4 {harmonics beyond half the frame's samples fail} -body {
    waveform::harmonics [tone 24 2 0.45 [list 3 0.2 0]] 24 2 5 0 3
} -returnCodes error -match glob -result {*half a period*}

# LARGEST
test largest-1 {the larger error wins with its sign, in both orders} -body {
    list [waveform::largest {3.0 -7.5}] [waveform::largest {-7.5 3.0}] [waveform::largest {7.5 -3.0}] \
        [waveform::largest {-3.0 7.5}]
} -result {-7.5 -7.5 7.5 7.5}

test largest-2 {a garbled value fails} -body {
    waveform::largest {1.0 1.2x}
} -returnCodes error -match glob -result {*"1.2x" is not a finite number}

test largest-3 {an empty list fails} -body {
    waveform::largest {}
} -returnCodes error -match glob -result {no values*}

# POLYNOMIAL
# y + a2 y^2 + a3 y^3 with y = A cos gives a2 A^2 / 2 at 2f and a3 A^3 / 4 at 3f,
# in phase with the square and the cube of the fundamental.
test polynomial-1 {a2 = 0.05 and a3 = -0.3 from a 0.1 V tone, phase 0.7 rad} -body {
    set phase 0.7
    set out [tone 400 2 0.45 [list 1 0.1 $phase 2 [expr {0.05 * 0.01 / 2}] [expr {2 * $phase}] \
        3 [expr {0.3 * 0.001 / 4}] [expr {3 * $phase + $pi}]]]
    lassign [waveform::polynomial [waveform::harmonics $out 400 2]] a2 a3
    list [near $a2 0.05 1e-6] [near $a3 -0.3 1e-5]
} -result {1 1}

test polynomial-2 {the same terms with their signs swapped} -body {
    set phase -2.0
    set out [tone 400 2 0.45 [list 1 0.1 $phase 2 [expr {0.05 * 0.01 / 2}] [expr {2 * $phase + $pi}] \
        3 [expr {0.3 * 0.001 / 4}] [expr {3 * $phase}]]]
    lassign [waveform::polynomial [waveform::harmonics $out 400 2]] a2 a3
    list [near $a2 -0.05 1e-6] [near $a3 0.3 1e-5]
} -result {1 1}

# SAMPLE FILES
test read-1 {wrdata's header line is skipped and the columns come back} -body {
    waveform::read [makeFile " time v(in) v(out)\n0 0.45 0.46\n5e-10 0.451 0.458" samples.txt] 3
} -cleanup {
    removeFile samples.txt
} -result {{0 5e-10} {0.45 0.451} {0.46 0.458}}

test read-2 {a garbled value fails} -body {
    waveform::read [file join $cases model_samples_garbled.txt] 3
} -returnCodes error -match glob -result {*line 4: "0.4x5" is not a finite number}

test read-3 {a short line fails} -body {
    waveform::read [file join $cases model_samples_short_line.txt] 3
} -returnCodes error -match glob -result {*line 3 has 2 fields instead of 3}

test read-4 {a missing file fails} -body {
    waveform::read [file join $cases model_samples_absent.txt] 3
} -returnCodes error -match glob -result {*can't be read}

test read-5 {a NaN that ngspice printed fails} -body {
    waveform::read [makeFile "0 0.45 nan\n1e-9 0.45 0.45" nan.txt] 3
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*"nan" is not a finite number}

test read-6 {uneven sample times fail} -body {
    waveform::step {0 1e-9 2e-9 3.5e-9 4e-9}
} -returnCodes error -match glob -result {*not evenly spaced*}

# EDGE RATE
# Output steps of 0.5 V: a fall at 50 V/us from 300 ns, a rise at 25 V/us from 400 ns.
proc edges {fall rise} {
    set times {}
    set values {}
    for {set n 0} {$n <= 5000} {incr n} {
        set t [expr {$n * 0.1e-9}]
        set v 0.7
        if {$t > 300e-9} {
            set v [expr {max(0.2, 0.7 - $fall * ($t - 300e-9))}]
        }
        if {$t > 400e-9} {
            set v [expr {min(0.7, 0.2 + $rise * ($t - 400e-9))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test slope-1 {fall at 50 V/us, rise at 25 V/us} -body {
    lassign [edges 50e6 25e6] times values
    list [near [waveform::slope $times $values 300e-9 400e-9] 50e6 0.01e6] \
        [near [waveform::slope $times $values 400e-9 500e-9] 25e6 0.01e6]
} -result {1 1}

test slope-2 {the same edges swapped} -body {
    lassign [edges 25e6 50e6] times values
    list [near [waveform::slope $times $values 300e-9 400e-9] 25e6 0.01e6] \
        [near [waveform::slope $times $values 400e-9 500e-9] 50e6 0.01e6]
} -result {1 1}

test slope-3 {a flat record has no edge} -body {
    lassign [edges 0 0] times values
    waveform::slope $times $values 300e-9 400e-9
} -returnCodes error -match glob -result {no edge*}

test slope-4 {an edge beyond the record fails} -body {
    lassign [edges 50e6 25e6] times values
    waveform::slope $times $values 400e-9 700e-9
} -returnCodes error -match glob -result {*outside the record}

# SPECTRUM AND SNDR
test spectrum-1 {power of DC, a sine and a cosine in their own bins, for 2^3 3 5^2 samples} -body {
    set values [tone 600 1 0.3 [list 2 0.2 0.4 7 0.01 0]]
    set powers [waveform::power_spectrum $values]
    list [near [lindex $powers 0] 0.09 1e-12] [near [lindex $powers 2] 0.02 1e-12] \
        [near [lindex $powers 7] 5e-5 1e-12] [near [lindex $powers 3] 0 1e-12] [llength $powers]
} -result {1 1 1 1 301}

test spectrum-2 {a length with a prime factor of 11 fails} -body {
    waveform::power_spectrum [lrepeat 22 0.0]
} -returnCodes error -match glob -result {*prime factor above 7}

# 16 periods of a 1 MHz tone in 0.5 ns samples, so bins are 62.5 kHz apart. A
# component's frequency is given in MHz.
proc band_record {components} {
    tone 2000 16 0.45 $components
}

test sndr-1 {a 0.2 V tone, harmonic 3 at -56 dBc and a spur at 7.3125 MHz at -51 dBc} -body {
    set record [band_record [list 1 0.2 0 3 [expr {0.2 * 10 ** (-56.0 / 20)}] 0 7.3125 [expr {0.2 * 10 ** (-51.0 / 20)}] 0]]
    set result [waveform::sndr $record 0.5e-9 1e6 100e3 20e6]
    set expected [expr {-10 * log10(10 ** (-5.6) + 10 ** (-5.1))}]
    list [near [dict get $result sndr_db] $expected 0.001] [near [dict get $result thd_db] -56.0 0.001] \
        [near [dict get $result amplitude] 0.2 1e-9]
} -result {1 1 1}

test sndr-2 {spurs at 62.5 kHz and 21 MHz stay out of the band} -body {
    set record [band_record [list 1 0.2 0 0.0625 0.02 0 21 0.02 0 2 0.0002 0]]
    set result [waveform::sndr $record 0.5e-9 1e6 100e3 20e6]
    list [near [dict get $result sndr_db] 60.0 0.001] [near [dict get $result thd_db] -60.0 0.001]
} -result {1 1}

test sndr-3 {twice the harmonic costs 6 dB} -body {
    set record [band_record [list 1 0.2 0 2 0.0004 0]]
    near [dict get [waveform::sndr $record 0.5e-9 1e6 100e3 20e6] sndr_db] 53.979 0.001
} -result 1

test sndr-4 {a record that does not hold whole periods fails} -body {
    waveform::sndr [lrange [band_record [list 1 0.2 0 2 0.0004 0]] 0 30999] 0.5e-9 1e6 100e3 20e6
} -returnCodes error -match glob -result {*not a whole number}

test sndr-5 {a band that misses the tone fails} -body {
    waveform::sndr [band_record [list 1 0.2 0 2 0.0004 0]] 0.5e-9 1e6 2e6 20e6
} -returnCodes error -match glob -result {the band*}

# LOOP FIT
# Points of a two-pole loop, 20 a decade from 1 kHz to 1 GHz, phases in degrees.
proc twoPole {gain p1 p2} {
    global pi
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 20.0)}]
        lassign [loopfit::response $gain $p1 $p2 $f] magnitude phase
        lappend frequencies $f
        lappend magnitudes $magnitude
        lappend phases [expr {$phase * 180.0 / $pi}]
    }
    list $frequencies $magnitudes $phases
}

test loopfit-1 {poles of 250 kHz and 90 MHz come back from the band 500 kHz to 60 MHz} -body {
    lassign [twoPole 120 250e3 90e6] frequencies magnitudes phases
    set fit [loopfit::fit $frequencies $magnitudes $phases 120 500e3 60e6]
    list [near [dict get $fit p1] 250e3 0.01] [near [dict get $fit p2] 90e6 10] [expr {[dict get $fit worst] < 1e-6}]
} -result {1 1 1}

test loopfit-2 {twice the first pole and half the second come back as such} -body {
    lassign [twoPole 120 500e3 45e6] frequencies magnitudes phases
    set fit [loopfit::fit $frequencies $magnitudes $phases 120 500e3 60e6]
    list [near [dict get $fit p1] 500e3 0.01] [near [dict get $fit p2] 45e6 10]
} -result {1 1}

test loopfit-3 {a band with too few points fails} -body {
    lassign [twoPole 120 250e3 90e6] frequencies magnitudes phases
    loopfit::fit $frequencies $magnitudes $phases 120 1e6 1.2e6
} -returnCodes error -match glob -result {fewer than four loop points*}

test loopfit-4 {a garbled magnitude fails} -body {
    lassign [twoPole 120 250e3 90e6] frequencies magnitudes phases
    loopfit::fit $frequencies [lreplace $magnitudes 70 70 3.1x] $phases 120 500e3 60e6
} -returnCodes error -match glob -result {*is not three numbers}

test loopfit-5 {lists of different length fail} -body {
    lassign [twoPole 120 250e3 90e6] frequencies magnitudes phases
    loopfit::fit $frequencies [lrange $magnitudes 0 end-1] $phases 120 500e3 60e6
} -returnCodes error -match glob -result {*differ in length}

# |T| = 1 where (1 + y / p1^2) (1 + y / p2^2) = gain^2, with y the crossover squared.
test crossover-1 {a loop gain of 1000 with poles at 100 kHz and 100 MHz} -body {
    set a [expr {1.0 / (100e3 ** 2 * 100e6 ** 2)}]
    set b [expr {1.0 / 100e3 ** 2 + 1.0 / 100e6 ** 2}]
    set c [expr {1.0 - 1000.0 ** 2}]
    set expected [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180.0 - (atan($expected / 100e3) + atan($expected / 100e6)) * 180.0 / $pi}]
    lassign [loopfit::crossover 1000 100e3 100e6] frequency phaseMargin
    list [near $frequency $expected [expr {1e-6 * $expected}]] [near $phaseMargin $margin 1e-4] \
        [near $phaseMargin 51.9 0.1]
} -result {1 1 1}

test crossover-2 {a loop gain below 1 has no crossover} -body {
    loopfit::crossover 0.5 100e3 100e6
} -returnCodes error -match glob -result {*never crosses 1}

# Over every frequency, |H|^2 of b0 / (a2 s^2 + a1 s + a0) integrates to b0^2 / (4 a0 a1) Hz.
proc noiseClosed {beta gain p1 p2} {
    global pi
    set w1 [expr {2 * $pi * $p1}]
    set w2 [expr {2 * $pi * $p2}]
    set a1 [expr {1.0 / $w1 + 1.0 / $w2}]
    set b0 [expr {$gain / $beta}]
    expr {$b0 * $b0 / (4.0 * (1.0 + $gain) * $a1)}
}

test noise-band-1 {the noise gain integrated over all frequencies, against its closed form} -body {
    set expected [noiseClosed 0.3 120 250e3 90e6]
    near [loopfit::noise_band 0.3 120 250e3 90e6 1 1e12] $expected [expr {0.002 * $expected}]
} -result 1

test noise-band-2 {far below the crossover the noise gain is 1 / beta} -body {
    near [loopfit::noise_band 0.25 1e6 1e3 1e9 1e3 10e3] [expr {16.0 * 9e3}] 1.0
} -result 1

test noise-band-3 {a band that runs backwards fails} -body {
    loopfit::noise_band 0.3 120 250e3 90e6 20e6 100e3
} -returnCodes error -match glob -result {*low < high}

# MODEL IN ICARUS
set parameters [file join $cases model_parameters.txt]
set simulation [file join [temporaryDirectory] orgel_trim_model.vvp]
testConstraint icarus [expr {![catch {
    exec iverilog -g2012 -o $simulation [file join $root model orgel_trim_model_tb.sv] \
        [file join $root model orgel_trim_model.sv] 2>@1
}]}]

# The test parameters' loop: beta = 1 pF / 3.25 pF, T = 400 beta / ((1 + j f / 250 kHz) (1 + j f / 100 MHz)).
set beta [expr {1.0 / 3.25}]
set loopGain [expr {400.0 * $beta}]

# |1 + T| at a frequency, and the closed-loop gain -(c1 / c2) T / (1 + T) as magnitude and phase.
proc returnDifference {f} {
    global loopGain
    lassign [loopfit::response $loopGain 250e3 100e6 $f] magnitude phase
    expr {hypot(1.0 + $magnitude * cos($phase), $magnitude * sin($phase))}
}

proc closedGain {f} {
    global loopGain
    lassign [loopfit::response $loopGain 250e3 100e6 $f] magnitude phase
    expr {-2.0 * $magnitude / [returnDifference $f]}
}

# Runs the model's testbench and returns its columns: time, IN and OUT.
proc model {arguments {parameterFile {}}} {
    global simulation parameters
    if {$parameterFile eq ""} {
        set parameterFile $parameters
    }
    set samples [file join [temporaryDirectory] model_samples.txt]
    file delete $samples
    exec vvp -n $simulation +model=$parameterFile +samples=$samples +step_ps=100 {*}$arguments 2>@1
    set columns [waveform::read $samples 3]
    file delete $samples
    return $columns
}

proc flat {level stop} {
    makeFile "0 $level\n$stop $level" flat.txt
}

proc rms {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# A copy of the test parameters with one line changed.
proc broken {name from to} {
    global parameters
    set channel [open $parameters]
    set text [read $channel]
    close $channel
    set changed [regsub -line $from $text $to text]
    if {!$changed} {
        error "the pattern $from is not in $parameters"
    }
    return [makeFile $text $name]
}

# Harmonics of a tone over its last two frames of 1 us, sampled every 0.5 ns.
proc toneRun {peak frequency {parameterFile {}} {centre 0.45}} {
    lassign [model [list +noise=0 +shape=tone +amplitude=$peak +frequency=$frequency +stop=4e-6 \
        +sample_ps=500 +centre=$centre] $parameterFile] times inputs outputs
    set order [expr {round($frequency / 1e6)}]
    list [waveform::harmonics $outputs 2000 2 5 0 $order] [waveform::harmonics $inputs 2000 2 5 0 $order]
}

test model-1 {OUT starts and stays at vref + offset of its code: code 5} -constraints icarus -body {
    lassign [model [list +noise=0 +shape=pwl +pwl=[flat 0.45 1e-6] +stop=200e-9 +code=5]] times inputs outputs
    list [near [lindex $outputs 0] 0.439 1e-12] [near [tcl::mathfunc::min {*}$outputs] 0.439 1e-12] \
        [near [tcl::mathfunc::max {*}$outputs] 0.439 1e-12]
} -result {1 1 1}

test model-2 {OUT starts at vref + offset of its code: code 26} -constraints icarus -body {
    lassign [model [list +noise=0 +shape=pwl +pwl=[flat 0.45 1e-6] +stop=200e-9 +code=26]] times inputs outputs
    list [near [lindex $outputs 0] 0.460 1e-12] [near [lindex $outputs end] 0.460 1e-12]
} -result {1 1}

# The loop gives the closed-loop gain, and divides the output stage's second
# harmonic, a2 A^2 / 2, by |1 + T| at 2 MHz.
test model-3 {1 MHz tone of 0.1 V: the loop's gain and second harmonic} -constraints icarus -body {
    lassign [toneRun 0.1 1e6] output input
    set amplitude [lindex [dict get $output amplitude] 1]
    set second [expr {0.05 / 2 * $amplitude ** 2 / [returnDifference 2e6]}]
    list [near [waveform::gain $output $input] [closedGain 1e6] 0.001] \
        [near [lindex [dict get $output amplitude] 2] $second [expr {0.02 * $second}]]
} -result {1 1}

# The input steps drive OUT from rail to rail, so the pair's tanh saturates. The
# output stage is made linear, because its slope would scale the rate.
test model-4 {slew limits of 40 V/us up and 60 V/us down on steps of OUT from rail to rail} -constraints icarus -body {
    set path [makeFile "0 0.45\n100e-9 0.45\n100.5e-9 -0.35\n300e-9 -0.35\n300.5e-9 1.25\n500e-9 1.25" steps.txt]
    set linear [makeFile [string map {"a2            0.05" "a2            0" "a3            -0.05" "a3            0"} \
        [viewFile $parameters]] linear.txt]
    lassign [model [list +noise=0 +shape=pwl +pwl=$path +stop=500e-9] $linear] times inputs outputs
    set rise 0.0
    set fall 0.0
    foreach previous [lrange $outputs 0 end-1] next [lrange $outputs 1 end] {
        set rise [expr {max($rise, ($next - $previous) / 0.1e-9)}]
        set fall [expr {max($fall, ($previous - $next) / 0.1e-9)}]
    }
    list [near $rise 40e6 0.5e6] [near $fall 60e6 0.5e6]
} -cleanup {
    removeFile steps.txt
    removeFile linear.txt
} -result {1 1}

test model-5 {the output stops at swing_low and swing_high} -constraints icarus -body {
    lassign [model [list +noise=0 +shape=tone +amplitude=0.4 +frequency=1e6 +stop=2e-6]] times inputs outputs
    list [near [tcl::mathfunc::min {*}$outputs] 0.1 1e-12] [near [tcl::mathfunc::max {*}$outputs] 1.1 1e-12]
} -result {1 1}

# 10 nV/rtHz at the amplifier's input reaches OUT through T / (beta (1 + T)).
test model-6 {noise of 10 nV/rtHz gives its closed-form rms at OUT, the same for the same seed} -constraints icarus -body {
    set expected [expr {10e-9 * sqrt([noiseClosed $beta $loopGain 250e3 100e6])}]
    set arguments [list +shape=pwl +pwl=[flat 0.45 1e-6] +stop=20e-6 +seed=7]
    lassign [model $arguments] times inputs first
    lassign [model $arguments] times inputs again
    list [near [rms $first] $expected [expr {0.05 * $expected}]] [expr {$first eq $again}]
} -result {1 1}

test model-7 {another seed gives another record, and +noise=0 none} -constraints icarus -body {
    lassign [model [list +shape=pwl +pwl=[flat 0.45 1e-6] +stop=1e-6 +seed=7]] times inputs first
    lassign [model [list +shape=pwl +pwl=[flat 0.45 1e-6] +stop=1e-6 +seed=8]] times inputs second
    lassign [model [list +noise=0 +shape=pwl +pwl=[flat 0.45 1e-6] +stop=1e-6]] times inputs quiet
    list [expr {$first ne $second}] [near [rms $quiet] 0 1e-12]
} -result {1 1}

# IN'S DC LEVEL
test model-rest-1 {IN held 0.15 V above the reference leaves OUT at rest} -constraints icarus -body {
    lassign [model [list +noise=0 +shape=pwl +pwl=[flat 0.6 1e-6] +stop=2e-6]] times inputs outputs
    list [near [tcl::mathfunc::min {*}$outputs] 0.45 1e-9] [near [tcl::mathfunc::max {*}$outputs] 0.45 1e-9]
} -result {1 1}

test model-rest-2 {a tone on 0.6 V and on 0.45 V give the same mean and THD at OUT} -constraints icarus -body {
    lassign [toneRun 0.1 1e6] low
    lassign [toneRun 0.1 1e6 {} 0.6] high
    list [near [dict get $high mean] [dict get $low mean] 1e-6] \
        [near [waveform::thd_db $high] [waveform::thd_db $low] 0.01]
} -result {1 1}

# With r = 1 Mohm the corner's time constant is r c2 = 1 us, lengthened by 0.6% as
# (c2 + ctot / a0) / (1 + 1 / a0), and the step on IN comes out at -2 T0 / (1 + T0).
test model-step-1 {a 50 mV step of IN's DC level jumps OUT by -0.1 V and decays with r c2} -constraints icarus -body {
    set path [makeFile "0 0.45\n1e-6 0.45\n1.001e-6 0.5\n10e-6 0.5" dc_step.txt]
    lassign [model [list +noise=0 +shape=pwl +pwl=$path +stop=5e-6] [broken fast_corner.txt {^r .*$} {r 1e6}]] \
        times inputs outputs
    set early [expr {[waveform::Value $times $outputs 1.5e-6] - 0.45}]
    set late [expr {[waveform::Value $times $outputs 3.5e-6] - 0.45}]
    set constant [expr {2e-6 / log($early / $late)}]
    set expected [expr {1e6 * (1e-12 + 3.25e-12 / 400) / (1 + 1 / 400.0)}]
    set jump [expr {$early / exp(-0.5e-6 / $expected)}]
    list [near $constant $expected [expr {0.01 * $expected}]] \
        [near $jump [expr {-0.1 * $loopGain / (1 + $loopGain)}] 0.002] [near [lindex $outputs end] 0.45 0.005]
} -cleanup {
    removeFile dc_step.txt
    removeFile fast_corner.txt
} -result {1 1 1}

# The second harmonic over the square of the fundamental is a2 / (2 |1 + T(2 f)|).
test model-loop-1 {a 3 MHz tone distorts more than a 1 MHz one by |1 + T| at 2 and 6 MHz} -constraints icarus -body {
    set path [broken second_only.txt {^a3 .*$} {a3 0}]
    set ratios {}
    foreach frequency {1e6 3e6} {
        lassign [toneRun 0.1 $frequency $path] output
        lassign [dict get $output amplitude] mean first second
        lappend ratios [expr {$second / $first ** 2}]
    }
    set measured [expr {20 * log10([lindex $ratios 1] / [lindex $ratios 0])}]
    set expected [expr {20 * log10([returnDifference 2e6] / [returnDifference 6e6])}]
    list [near $measured $expected 0.2] [expr {$expected > 8}]
} -cleanup {
    removeFile second_only.txt
} -result {1 1}

# MODES
# The modes file holds one change a line: time, BLANK and PD. OUT is read as text,
# because an undefined OUT is written as NaN.
proc modes {name lines} {
    makeFile [join $lines \n] $name
}

proc modeRun {arguments modesFile {parameterFile {}}} {
    global simulation parameters
    if {$parameterFile eq ""} {
        set parameterFile $parameters
    }
    set samples [file join [temporaryDirectory] model_samples.txt]
    file delete $samples
    exec vvp -n $simulation +model=$parameterFile +samples=$samples +step_ps=100 +sample_ps=10000 \
        +modes=$modesFile {*}$arguments 2>@1
    set channel [open $samples]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line time input output
        lappend rows [list $time $output]
    }
    close $channel
    file delete $samples
    return $rows
}

proc undefined {value} {
    expr {![string is double -strict $value] || $value != $value}
}

# every OUT from one time to another: 1 if all are NaN, 0 if none is, else mixed
proc undefinedFrom {rows from to} {
    set seen {}
    foreach row $rows {
        lassign $row time output
        if {$time >= $from && $time <= $to} {
            lappend seen [undefined $output]
        }
    }
    if {[llength $seen] == 0} {
        error "no sample from $from to $to"
    }
    set count [tcl::mathop::+ {*}$seen]
    expr {$count == [llength $seen] ? 1 : ($count == 0 ? 0 : "mixed")}
}

proc valueAt {rows at} {
    foreach row $rows {
        lassign $row time output
        if {abs($time - $at) < 1e-12} {
            return $output
        }
    }
    error "no sample at $at"
}

test model-blank-1 {in BLANK OUT sits at rest plus blank_shift while IN steps by 0.3 V} -constraints icarus -body {
    set path [makeFile "0 0.45\n2e-6 0.45\n2.001e-6 0.75\n10e-6 0.75" blank_step.txt]
    set rows [modeRun [list +noise=0 +shape=pwl +pwl=$path +stop=2.9e-6] \
        [modes blank_1.txt {{1e-6 1 0} {3e-6 0 0}}]]
    list [near [valueAt $rows 0.5e-6] 0.45 1e-12] [near [valueAt $rows 1.5e-6] 0.4502 1e-9] \
        [near [valueAt $rows 2.5e-6] 0.4502 1e-9]
} -cleanup {
    removeFile blank_step.txt
    removeFile blank_1.txt
} -result {1 1 1}

# With r = 1 Mohm, r c2 is 1 us lengthened as in model-step-1. IN's new DC level is
# held by C1 from the BLANK, so OUT returns to its rest.
test model-blank-2 {on release OUT steps by release_step and decays with r c2 to its rest} -constraints icarus -body {
    set path [makeFile "0 0.45\n2e-6 0.45\n2.001e-6 0.75\n20e-6 0.75" blank_step.txt]
    set rows [modeRun [list +noise=0 +shape=pwl +pwl=$path +stop=12e-6] \
        [modes blank_2.txt {{1e-6 1 0} {3e-6 0 0}}] [broken fast_corner.txt {^r .*$} {r 1e6}]]
    set early [expr {[valueAt $rows 3.5e-6] - 0.45}]
    set late [expr {[valueAt $rows 5.5e-6] - 0.45}]
    set constant [expr {2e-6 / log($early / $late)}]
    set expected [expr {1e6 * (1e-12 + 3.25e-12 / 400) / (1 + 1 / 400.0)}]
    set jump [expr {$early / exp(-0.5e-6 / $expected)}]
    list [near $constant $expected [expr {0.01 * $expected}]] [near $jump 0.003 0.00006] \
        [near [valueAt $rows 12e-6] 0.45 0.00005]
} -cleanup {
    removeFile blank_step.txt
    removeFile blank_2.txt
    removeFile fast_corner.txt
} -result {1 1 1}

test model-blank-3 {a negative release step keeps its sign} -constraints icarus -body {
    set rows [modeRun [list +noise=0 +shape=pwl +pwl=[flat 0.45 10e-6] +stop=4e-6] \
        [modes blank_3.txt {{1e-6 1 0} {3e-6 0 0}}] [broken negative.txt {^release_step .*$} {release_step -0.002}]]
    set value [expr {[valueAt $rows 3.01e-6] - 0.45}]
    list [expr {$value < -0.0019 && $value > -0.0021}]
} -cleanup {
    removeFile blank_3.txt
    removeFile negative.txt
} -result 1

test model-pd-1 {PD leaves OUT undefined, and the wake sequence brings back the rest of the code} -constraints icarus -body {
    set rows [modeRun [list +noise=0 +shape=pwl +pwl=[flat 0.45 40e-6] +stop=30e-6 +code=5] \
        [modes pd_1.txt {{1e-6 1 1} {5e-6 1 0} {7e-6 0 0}}] [broken fast_corner.txt {^r .*$} {r 1e6}]]
    list [undefinedFrom $rows 0 0.99e-6] [undefinedFrom $rows 1.01e-6 6.9e-6] [undefinedFrom $rows 7.01e-6 30e-6] \
        [near [valueAt $rows 7.01e-6] 0.442 0.0001] [near [valueAt $rows 30e-6] 0.439 1e-6]
} -cleanup {
    removeFile pd_1.txt
    removeFile fast_corner.txt
} -result {0 1 0 1 1}

test model-pd-2 {BLANK that falls 1 us after PD leaves OUT undefined until a BLANK of its own} -constraints icarus -body {
    set rows [modeRun [list +noise=0 +shape=pwl +pwl=[flat 0.45 40e-6] +stop=20e-6] \
        [modes pd_2.txt {{1e-6 1 1} {5e-6 1 0} {6e-6 0 0} {12e-6 1 0} {13e-6 0 0}}]]
    list [undefinedFrom $rows 6.01e-6 11.99e-6] [undefinedFrom $rows 12.01e-6 20e-6]
} -cleanup {
    removeFile pd_2.txt
} -result {1 0}

test model-pd-3 {PD falling with BLANK low leaves OUT undefined} -constraints icarus -body {
    set rows [modeRun [list +noise=0 +shape=pwl +pwl=[flat 0.45 40e-6] +stop=10e-6] \
        [modes pd_3.txt {{1e-6 0 1} {5e-6 0 0}}]]
    undefinedFrom $rows 5.01e-6 10e-6
} -cleanup {
    removeFile pd_3.txt
} -result 1

test model-pd-4 {an unknown BLANK or PD gives an undefined OUT} -constraints icarus -body {
    set blank [modeRun [list +noise=0 +shape=pwl +pwl=[flat 0.45 40e-6] +stop=3e-6] \
        [modes pd_4a.txt {{1e-6 x 0} {2e-6 0 0}}]]
    set down [modeRun [list +noise=0 +shape=pwl +pwl=[flat 0.45 40e-6] +stop=3e-6] \
        [modes pd_4b.txt {{1e-6 0 x} {2e-6 0 0}}]]
    list [undefinedFrom $blank 1.01e-6 1.99e-6] [undefinedFrom $blank 2.01e-6 3e-6] \
        [undefinedFrom $down 1.01e-6 1.99e-6] [undefinedFrom $down 2.01e-6 3e-6]
} -cleanup {
    removeFile pd_4a.txt
    removeFile pd_4b.txt
} -result {1 1 1 1}

test model-pd-5 {a modes line that is not 0, 1 or x stops the run} -constraints icarus -body {
    modeRun [list +noise=0 +shape=pwl +pwl=[flat 0.45 40e-6] +stop=3e-6] [modes pd_5.txt {{1e-6 1 high}}]
} -cleanup {
    removeFile pd_5.txt
} -returnCodes error -match glob -result {*mode high is not 0, 1 or x*}

test model-pd-6 {a missing release_step stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [broken no_release.txt {^release_step .*$} {}]
} -cleanup {
    removeFile no_release.txt
} -returnCodes error -match glob -result {*has no release_step*}

# PARAMETER FILE ERRORS
test model-8 {a missing offset stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [broken missing.txt {^offset_17 .*$} {}]
} -cleanup {
    removeFile missing.txt
} -returnCodes error -match glob -result {*has no offset_17*}

test model-9 {an unknown name stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [broken unknown.txt {^a3 } {a4 }]
} -cleanup {
    removeFile unknown.txt
} -returnCodes error -match glob -result {*unknown parameter a4*}

test model-10 {a value that is not a number stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [broken garbled.txt {^p2 .*$} {p2 100MHz}]
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*p2 = 100MHz is not a number*}

test model-11 {a missing parameter file stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [file join $cases model_absent.txt]
} -returnCodes error -match glob -result {*model_absent.txt can't be read*}

test model-12 {a second pole below the first stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [broken falling.txt {^p2 .*$} {p2 200e3}]
} -cleanup {
    removeFile falling.txt
} -returnCodes error -match glob -result {*poles must rise*}

test model-13 {a parameter given twice stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [broken twice.txt {^c2 .*$} "c2 1e-12\nc2 1e-12"]
} -cleanup {
    removeFile twice.txt
} -returnCodes error -match glob -result {*c2 is given twice*}

test model-14 {a timestep too coarse for the loop stops the run} -constraints icarus -body {
    model {+noise=0 +shape=tone +amplitude=0.1 +frequency=1e6 +stop=1e-6} [broken coarse.txt {^timestep .*$} {timestep 1e-9}]
} -cleanup {
    removeFile coarse.txt
} -returnCodes error -match glob -result {*too coarse*}

# SNDR SWEEP
# The test parameters put 10 nV/rtHz at the amplifier's input, which the loop's noise
# gain carries into the band from 100 kHz to 20 MHz. THD at 0.1 Vpp is the second
# harmonic a2 A / (2 |1 + T(2 f)|), the third lying 30 dB below it. The sweep waits four
# r c2 before its record, so its runs take r = 2 Mohm, a corner of 80 kHz.
set sweepParameters [broken sweep.txt {^r .*$} {r 2e6}]
proc sweep {arguments} {
    global root
    set table [file join [temporaryDirectory] sndr sndr.tsv]
    file delete $table
    exec tclsh [file join $root model sndr.tcl] -table $table {*}$arguments 2>@1
    set channel [open $table]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string is double -strict [lindex $line 0]]} {
            lappend rows $line
        }
    }
    close $channel
    file delete -force [file dirname $table]
    return $rows
}

test sweep-1 {SNDR and THD at 0.1 Vpp from the loop, and the swing clips 1 Vpp} -constraints icarus -body {
    set noise [expr {10e-9 * sqrt([loopfit::noise_band $beta $loopGain 250e3 100e6 100e3 20e6])}]
    lassign [sweep [list -parameters $sweepParameters -amplitudes {0.1 1.0}]] small large
    set amplitude [expr {[lindex $small 1] / 2}]
    set expected [expr {20 * log10($amplitude / sqrt(2) / $noise)}]
    set thd [expr {20 * log10(0.05 / 2 * $amplitude / [returnDifference 2e6])}]
    list [near [lindex $small 2] $expected 0.5] [near [lindex $small 3] $thd 0.1] \
        [near [lindex $small 1] 0.1 0.002] [expr {[lindex $large 2] < 30}] [expr {[lindex $large 3] > -40}]
} -result {1 1 1 1 1}

test sweep-1b {at 3 MHz the second harmonic grows by |1 + T| at 2 MHz over 6 MHz} -constraints icarus -body {
    lassign [sweep [list -parameters $sweepParameters -amplitudes 0.1 -frequency 3e6]] small
    set amplitude [expr {[lindex $small 1] / 2}]
    set thd [expr {20 * log10(0.05 / 2 * $amplitude / [returnDifference 6e6])}]
    near [lindex $small 3] $thd 0.2
} -result 1

test sweep-1c {a tone that is not a whole number of MHz fails the sweep} -constraints icarus -body {
    sweep [list -parameters $sweepParameters -amplitudes 0.1 -frequency 2.5e6]
} -returnCodes error -match glob -result {*not a whole number of MHz*}

test sweep-2 {a missing parameter file fails the sweep} -constraints icarus -body {
    sweep [list -parameters [file join $cases model_absent.txt] -amplitudes 0.1]
} -returnCodes error -match glob -result {*can't be read*}

test sweep-3 {an amplitude that is not a number fails the sweep} -constraints icarus -body {
    sweep [list -parameters $sweepParameters -amplitudes {0.1 0.2V}]
} -returnCodes error -match glob -result {*"0.2V" is not a positive number*}

removeFile flat.txt
removeFile sweep.txt
file delete $simulation
cleanupTests
