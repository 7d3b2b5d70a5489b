package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require orgel_trim
package require orgel_trim::ngspice

set cases [file join $root tests cases]
# Each run has its own folder, because several runs of the suite may share a checkout.
set work [file join $root build trim tests run[pid]]
file delete -force $work
file mkdir $work
set pdkRoot [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK) ihp-sg13g2

# FAKE READER
# A model maps the applied code and the number of the reading to what the meter returns.
namespace eval fake {
    variable applied {}
    variable calls {}
    variable reads 0
    variable stamps {}
}

proc fake::clear {} {
    variable applied {}
    variable calls {}
    variable reads 0
    variable stamps {}
}

proc fake::reader {model method args} {
    variable applied
    variable calls
    variable reads
    variable stamps

    lappend calls [list $method {*}$args]
    switch -- $method {
        hold {
            lappend stamps [list hold [clock microseconds]]
        }
        apply {
            set code [lindex $args 0]
            if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                error "code $code is outside the 5-bit word"
            }
            set applied $code
            lappend stamps [list apply [clock microseconds]]
        }
        read {
            incr reads
            lappend stamps [list read [clock microseconds]]
            return [{*}$model $applied $reads]
        }
        default {
            error "fake reader has no method $method"
        }
    }
}

# OUT = VREF + offset + (code - 16) * 0.78 mV
proc fake::linear {offset code reads} {
    expr {0.45 + $offset + ($code - 16) * 0.00078}
}

proc fake::table {values code reads} {
    lindex $values $code
}

proc fake::garble {value when model code reads} {
    if {$reads == $when} {
        return $value
    }
    {*}$model $code $reads
}

proc fake::silent {code reads} {
    return
}

proc fake::broken {code reads} {
    error "meter timed out"
}

proc fake::slow {delay when model code reads} {
    if {$reads == $when} {
        after $delay
    }
    {*}$model $code $reads
}

proc fake::applies {} {
    variable calls
    lmap call $calls {
        if {[lindex $call 0] ne "apply"} continue
        lindex $call 1
    }
}

proc trimWith {model args} {
    fake::clear
    orgel_trim::trim [list fake::reader $model] {*}$args
}

proc failureOf {model args} {
    fake::clear
    if {![catch {orgel_trim::trim [list fake::reader $model] {*}$args} message details]} {
        return [list none {} {}]
    }
    list [lrange [dict get $details -errorcode] 0 1] $message $fake::applied
}

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# Readings spaced by 2^-10 V around 0.5 V are exact in binary, so equal distances are equal.
proc ramp {centre {changes {}}} {
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        lappend values [expr {0.5 + ($code - $centre) / 1024.0}]
    }
    foreach {code value} $changes {
        lset values $code $value
    }
    return $values
}

set exact {-vref 0.5 -step 0.001}

# KNOWN OFFSETS
foreach {name offset code residual} {
    positive-small   0.0003   16  0.0003
    negative-small  -0.0005   17  0.00028
    positive         0.002    13 -0.00034
    negative        -0.005    22 -0.00032
    positive-large   0.0091    4 -0.00026
    negative-large  -0.0115   31  0.0002
    positive-edge    0.0122    0 -0.00028
} {
    test offset-$name "offset of [expr {$offset * 1e3}] mV trims to code $code" -body {
        set result [trimWith [list fake::linear $offset]]
        list [dict get $result code] [near [dict get $result residual] $residual] \
            [near [dict get $result untrimmed] $offset] $fake::applied
    } -result [list $code 1 1 $code]
}

test result-contents "the result holds the code, its bits and every reading in order" -body {
    set result [trimWith {fake::linear 0.002}]
    list [dict get $result bits] [llength [dict get $result readings]] \
        [lmap reading [dict get $result readings] {lindex $reading 0}] \
        [near [lindex [dict get $result readings] end 1] [expr {0.45 - 0.00034}]] \
        [lindex $fake::calls 0]
} -result {01101 9 {16 8 12 14 13 13 12 14 13} 1 hold}

test search-order "the search sets bits MSB first from 10000" -body {
    trimWith {fake::linear -0.005}
    lrange [fake::applies] 0 4
} -result {16 24 20 22 23}

# ENDS OF THE RANGE
test beyond-low "an offset beyond code 0 ends at code 0 and fails verification" -body {
    lassign [failureOf {fake::linear 0.014}] kind message applied
    list $kind [string match "*residual of 1.520 mV at code 00000*" $message] \
        [string match "*untrimmed at mid-scale (10000)*" $message] $applied \
        [lsort -integer -unique [lrange [fake::applies] 5 end-1]]
} -result {{ORGEL_TRIM VERIFY} 1 1 16 {0 1}}

test beyond-high "an offset beyond code 31 ends at code 31 and fails verification" -body {
    lassign [failureOf {fake::linear -0.014}] kind message applied
    list $kind [string match "*residual of -2.300 mV at code 11111*" $message] $applied \
        [lsort -integer -unique [lrange [fake::applies] 5 end-1]]
} -result {{ORGEL_TRIM VERIFY} 1 16 {30 31}}

test beyond-result "a failed verification still reports the end code" -body {
    fake::clear
    catch {orgel_trim::trim {fake::reader {fake::linear -0.014}}} message details
    set result [lindex [dict get $details -errorcode] 2]
    list [dict get $result code] [near [dict get $result residual] -0.0023]
} -result {31 1}

# TIES
test tie-lower-read-first "codes 20 and 21 at equal distance, 20 read first, keep 20" -body {
    set result [trimWith [list fake::table [ramp 20.5]] {*}$exact]
    list [dict get $result code] [lmap reading [lrange [dict get $result readings] 5 7] {lindex $reading 0}]
} -result {20 {20 19 21}}

test tie-lower-read-last "codes 15 and 16 at equal distance, 16 read first, keep 15" -body {
    set values [ramp 16 [list 16 [expr {0.5 - 1/2048.0}] 15 [expr {0.5 + 1/2048.0}]]]
    set result [trimWith [list fake::table $values] {*}$exact]
    list [dict get $result code] [lmap reading [lrange [dict get $result readings] 5 7] {lindex $reading 0}]
} -result {15 {16 15 17}}

test tie-flat-step "codes 19 and 20 read the same, 20 read first, keep 19" -body {
    set flat [expr {0.5 - 1/4096.0}]
    set values [ramp 20 [list 19 $flat 20 $flat 21 [expr {0.5 + 1/1024.0}]]]
    set result [trimWith [list fake::table $values] {*}$exact]
    list [dict get $result code] [lmap reading [lrange [dict get $result readings] 5 7] {lindex $reading 0}]
} -result {19 {20 19 21}}

test near-tie-upper-closer "21 closer than 20 by 1 uV, read last, keep 21" -body {
    set values [ramp 20.5 [list 21 [expr {0.5 + 1/2048.0 - 1/1048576.0}]]]
    dict get [trimWith [list fake::table $values] {*}$exact] code
} -result 21

test near-tie-upper-closer-first "16 closer than 15 by 1 uV, read first, keep 16" -body {
    set values [ramp 16 [list 16 [expr {0.5 - 1/2048.0 + 1/1048576.0}] 15 [expr {0.5 + 1/2048.0}]]]
    dict get [trimWith [list fake::table $values] {*}$exact] code
} -result 16

test near-tie-lower-closer "15 closer than 16 by 1 uV, read last, keep 15" -body {
    set values [ramp 16 [list 16 [expr {0.5 - 1/2048.0}] 15 [expr {0.5 + 1/2048.0 - 1/1048576.0}]]]
    dict get [trimWith [list fake::table $values] {*}$exact] code
} -result 15

# GARBLED READINGS
set garbled {
    empty     {}
    blank     {   }
    word      abc
    unit      0.45V
    hex       0x1
    two       {0.45 0.46}
    nan       nan
    NaN       NaN
    minus-nan -nan
    inf       inf
    minus-inf -Inf
    overflow  1e999
    negative  -0.01
    above-vdd 1.3
}
foreach {name value} $garbled {
    foreach {step when code} {search 3 01100 neighbour 6 01101 verify 9 01101} {
        test garbled-$name-$step "reading \"$value\" in the $step fails and leaves mid-scale" -body {
            lassign [failureOf [list fake::garble $value $when {fake::linear 0.002}]] kind message applied
            list $kind [string match "orgel_trim: reading at code $code *" $message] \
                [string match "*untrimmed at mid-scale (10000).*" $message] $applied
        } -result {{ORGEL_TRIM READING} 1 1 16}
    }
}

test garbled-messages "each kind of garbled reading says what was wrong" -body {
    lmap value {{} nan -0.01 1.3} {
        lindex [failureOf [list fake::garble $value 1 {fake::linear 0}]] 1
    }
} -match glob -result {{*code 10000 is empty*} {*code 10000 is not a finite number: "nan"*} {*code 10000 is outside the supply (0.0 to 1.2 V): -0.01*} {*outside the supply (0.0 to 1.2 V): 1.3*}}

test supply-bounds "the supply bounds are options" -body {
    lindex [failureOf {fake::linear 0.002} -vss 0.3 -vdd 0.6] 0
} -result none

test supply-bounds-tight "a reading outside tighter bounds fails" -body {
    lindex [failureOf {fake::linear 0.002} -vss 0.46 -vdd 0.6 -vref 0.47] 0
} -result {ORGEL_TRIM READING}

test missing-silent "a reader that returns nothing fails" -body {
    lrange [failureOf fake::silent] 0 0
} -result {{ORGEL_TRIM READING}}

test missing-raises "a reader that raises on read fails with its message" -body {
    lassign [failureOf fake::broken] kind message applied
    list $kind [string match "*meter timed out*untrimmed at mid-scale*" $message] $applied
} -result {{ORGEL_TRIM READER} 1 16}

proc brokenHold {method args} {
    if {$method eq "hold"} {
        error "no relay"
    }
    fake::reader {fake::linear 0} $method {*}$args
}

test missing-hold "a reader that can't hold IN fails before any code" -body {
    fake::clear
    catch {orgel_trim::trim brokenHold} message details
    list [lrange [dict get $details -errorcode] 0 1] [string match "*no relay*" $message] [fake::applies]
} -result {{ORGEL_TRIM READER} 1 16}

proc deadRegister {method args} {
    if {$method eq "apply" && [llength [fake::applies]] >= 1} {
        lappend fake::calls [list failed-apply {*}$args]
        error "register does not answer"
    }
    fake::reader {fake::linear 0} $method {*}$args
}

test restore-fails "when mid-scale can't be put back, the error says so" -body {
    fake::clear
    catch {orgel_trim::trim deadRegister} message details
    list [dict get $details -errorcode] \
        [string match "*Mid-scale could not be applied back*unknown code*" $message]
} -match glob -result {{ORGEL_TRIM READER * RESTORE_FAILED} 1}

# SETTLING AND OPTIONS
test settle-wait "every reading waits the settling time after its code change" -body {
    trimWith {fake::linear 0.002} -settle 0.02
    set waits {}
    foreach {apply read} [lrange $fake::stamps 1 end] {
        lappend waits [expr {[lindex $read 1] - [lindex $apply 1] >= 20000}]
    }
    lsort -unique $waits
} -result 1

test options-unknown "an unknown option is refused" -body {
    lindex [failureOf {fake::linear 0} -speed 1] 0
} -result {ORGEL_TRIM USAGE}

test options-reference "a reference outside the supply is refused" -body {
    lindex [failureOf {fake::linear 0} -vref 1.5] 0
} -result {ORGEL_TRIM USAGE}

test options-number "an option that is not a finite number is refused" -body {
    list [lindex [failureOf {fake::linear 0} -step fast] 0] [lindex [failureOf {fake::linear 0} -step Inf] 0]
} -result {{ORGEL_TRIM USAGE} {ORGEL_TRIM USAGE}}

test options-step "a step of zero is refused" -body {
    lindex [failureOf {fake::linear 0} -step 0] 0
} -result {ORGEL_TRIM USAGE}

test options-step-verifies "the step option sets the verification limit" -body {
    list [lindex [failureOf {fake::linear 0.0003} -step 0.00025] 0] \
        [dict get [trimWith {fake::linear 0.0003} -step 0.0004] code]
} -result {{ORGEL_TRIM VERIFY} 16}

# TIME-OUT
# The meter runs in a child interpreter and is reached through an alias, as a tester's
# driver would be, so that the time limit on that interpreter can stop it. The meter
# takes OUT = VREF + 2 mV + (code - 16) * 0.78 mV and first runs "stall", which a test
# replaces with a long wait.
proc meter {stall} {
    catch {interp delete dmm}
    interp create dmm
    dmm eval {
        set applied 16
        set reads 0
        set calls {}
        proc reader {method args} {
            global applied reads calls
            lappend calls [list $method {*}$args]
            if {$method eq "read"} {
                incr reads
            }
            stall $method [lindex $args 0] $reads
            switch -- $method {
                apply {set applied [lindex $args 0]}
                read {return [expr {0.452 + ($applied - 16) * 0.00078}]}
            }
            return
        }
    }
    dmm eval [list proc stall {method code reads} $stall]

    # A meter that catches its own errors sees the time limit again as a background
    # error of its interpreter, which is kept out of the test output.
    interp bgerror dmm list
    interp alias {} meterReader dmm reader
    return meterReader
}

proc timed {script} {
    set started [clock milliseconds]
    set failed [catch {uplevel 1 $script} message details]
    set elapsed [expr {[clock milliseconds] - $started}]
    set kind none
    if {$failed} {
        set kind [dict get $details -errorcode]
    }
    list $kind $message $elapsed
}

# Each stall ends by itself after 10 s, so that a time-out that does not work fails the
# test instead of hanging the suite.
foreach {name stall} {
    wait  {after 10000 {set ::never 1}; vwait ::never}
    sleep {after 10000}
    loop  {set end [expr {[clock milliseconds] + 10000}]; while {[clock milliseconds] < $end} {}}
    catch {set end [expr {[clock milliseconds] + 10000}]; while {[clock milliseconds] < $end} {catch {after 10 {set ::tick 1}; vwait ::tick}}}
} {
    test timeout-read-$name "a reading that never comes ($name) fails within the time-out at mid-scale" -body {
        set reader [meter [format {if {$method eq "read" && $reads == 3} {%s}} $stall]]
        lassign [timed {orgel_trim::trim $reader -timeout 0.3}] kind message elapsed
        list $kind [string match "orgel_trim: no reading at code 01100 within the 0.3 s time-out.*untrimmed at mid-scale (10000).*" $message] \
            [expr {$elapsed >= 300 && $elapsed < 2000}] [dmm eval set applied] [lindex [dmm eval set calls] end]
    } -cleanup {
        interp delete dmm
    } -result {{ORGEL_TRIM TIMEOUT read 12 0.3} 1 1 16 {apply 16}}
}

test timeout-apply "a code change that never ends fails within the time-out" -body {
    set reader [meter {if {$method eq "apply" && $code == 8} {after 10000}}]
    lassign [timed {orgel_trim::trim $reader -timeout 0.3}] kind message elapsed
    list $kind [string match "orgel_trim: apply of code 01000 did not return within the 0.3 s time-out.*untrimmed at mid-scale*" $message] \
        [expr {$elapsed >= 300 && $elapsed < 2000}] [dmm eval set applied]
} -cleanup {
    interp delete dmm
} -result {{ORGEL_TRIM TIMEOUT apply 8 0.3} 1 1 16}

test timeout-restore "a meter that stops answering altogether fails within two time-outs" -body {
    set reader [meter {if {$reads >= 3} {after 10000}}]
    lassign [timed {orgel_trim::trim $reader -timeout 0.3}] kind message elapsed
    list $kind [string match "*no reading at code 01100*Mid-scale could not be applied back (apply of code 10000 did not return within the 0.3 s time-out)*" $message] \
        [expr {$elapsed >= 600 && $elapsed < 3000}]
} -cleanup {
    interp delete dmm
} -result {{ORGEL_TRIM TIMEOUT read 12 0.3 RESTORE_FAILED} 1 1}

test timeout-in-time "a slow meter inside the time-out trims, and its interpreter is left without a limit" -body {
    set reader [meter {if {$method eq "read"} {after 50}}]
    set result [orgel_trim::trim $reader -timeout 0.3]
    list [dict get $result code] [dict get [interp limit dmm time] -seconds]
} -cleanup {
    interp delete dmm
} -result {13 {}}

test timeout-limit-kept "an earlier limit of the caller's own on the meter is kept" -body {
    set reader [meter {}]
    set until [expr {[clock seconds] + 600}]
    interp limit dmm time -seconds $until
    orgel_trim::trim $reader -timeout 0.3
    expr {[dict get [interp limit dmm time] -seconds] == $until}
} -cleanup {
    interp delete dmm
} -result 1

test timeout-late "a reader in this interpreter that answers late is refused" -body {
    fake::clear
    lassign [timed {orgel_trim::trim {fake::reader {fake::slow 400 2 {fake::linear 0.002}}} -timeout 0.2}] kind message elapsed
    list $kind [string match "orgel_trim: no reading at code 01000 within the 0.2 s time-out*" $message] \
        [expr {$elapsed >= 400}] $fake::applied
} -result {{ORGEL_TRIM TIMEOUT read 8 0.2} 1 1 16}

test timeout-options "a time-out that is not a positive number is refused" -body {
    list [lindex [failureOf {fake::linear 0} -timeout 0] 0] [lindex [failureOf {fake::linear 0} -timeout -1] 0] \
        [lindex [failureOf {fake::linear 0} -timeout soon] 0] [llength $fake::calls] \
        [dict get $orgel_trim::defaults -timeout]
} -result {{ORGEL_TRIM USAGE} {ORGEL_TRIM USAGE} {ORGEL_TRIM USAGE} 0 5.0}

# POWER-UP
proc stampGap {from to} {
    expr {[lindex $fake::stamps $to 1] - [lindex $fake::stamps $from 1]}
}

test powerup-wait "the power-up wait passes once, after hold and before the first code" -body {
    trimWith {fake::linear 0.002} -powerup 0.2
    list [lmap stamp [lrange $fake::stamps 0 3] {lindex $stamp 0}] \
        [expr {[stampGap 0 1] >= 200000}] [expr {[stampGap 2 3] < 100000}] \
        [expr {[stampGap 1 end] < 150000}]
} -result {{hold apply read apply} 1 1 1}

test powerup-default "by default the first code waits 1 ms after hold" -body {
    trimWith {fake::linear 0.002}
    list [dict get $orgel_trim::defaults -powerup] [expr {[stampGap 0 1] >= 1000}]
} -result {0.001 1}

test powerup-refused "a negative or garbled power-up time is refused before the reader is called" -body {
    lmap value {-0.001 soon nan {} 1e999} {
        set failure [failureOf {fake::linear 0} -powerup $value]
        list [lindex $failure 0] [llength $fake::calls]
    }
} -result {{{ORGEL_TRIM USAGE} 0} {{ORGEL_TRIM USAGE} 0} {{ORGEL_TRIM USAGE} 0} {{ORGEL_TRIM USAGE} 0} {{ORGEL_TRIM USAGE} 0}}

# AVERAGED READINGS
# A die is a seeded offset within 11 mV and 31 DAC units of 0.78 mV with a seeded unit
# mismatch, and its meter adds seeded Gaussian noise to every reading. The generator is
# splitmix64 with a stream for the die and one for its noise, so the draws do not depend
# on Tcl's rand() or on the order of the tests.
namespace eval random {
    variable states
}

proc random::seed {stream value} {
    variable states
    set states($stream) [expr {$value & 0xFFFFFFFFFFFFFFFF}]
}

proc random::next {stream} {
    variable states
    set state [expr {($states($stream) + 0x9E3779B97F4A7C15) & 0xFFFFFFFFFFFFFFFF}]
    set states($stream) $state
    set mixed [expr {(($state ^ ($state >> 30)) * 0xBF58476D1CE4E5B9) & 0xFFFFFFFFFFFFFFFF}]
    set mixed [expr {(($mixed ^ ($mixed >> 27)) * 0x94D049BB133111EB) & 0xFFFFFFFFFFFFFFFF}]
    expr {$mixed ^ ($mixed >> 31)}
}

proc random::uniform {stream} {
    expr {([next $stream] >> 11) / 9007199254740992.0}
}

proc random::gauss {stream} {
    set radius [expr {sqrt(-2.0 * log(1.0 - [uniform $stream]))}]
    expr {$radius * cos(6.283185307179586 * [uniform $stream])}
}

# Bit N switches 2^N units, and code 10000 reads VREF plus the offset.
proc dieLevels {seed {mismatch 0.011}} {
    random::seed die $seed
    set offset [expr {-0.011 + 0.022 * [random::uniform die]}]
    set units {}
    for {set unit 0} {$unit < 31} {incr unit} {
        lappend units [expr {1.0 + $mismatch * [random::gauss die]}]
    }
    set weights {}
    for {set code 0} {$code < 32} {incr code} {
        set weight 0.0
        set first 0
        for {set bit 0} {$bit < 5} {incr bit} {
            set size [expr {1 << $bit}]
            if {$code & $size} {
                foreach unit [lrange $units $first [expr {$first + $size - 1}]] {
                    set weight [expr {$weight + $unit}]
                }
            }
            incr first $size
        }
        lappend weights $weight
    }
    set middle [lindex $weights 16]
    lmap weight $weights {expr {0.45 + $offset + 0.00078 * ($weight - $middle)}}
}

proc fake::noisy {levels sigma code reads} {
    expr {[lindex $levels $code] + $sigma * [random::gauss noise]}
}

# The noise stream of a die has a seed of its own, apart from the die's.
proc noisyDie {seed sigma} {
    random::seed noise [expr {$seed + 1000000}]
    list fake::noisy [dieLevels $seed] $sigma
}

# The code whose true level lies closest to VREF.
proc closest {levels} {
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([lindex $levels $code] - 0.45) < abs([lindex $levels $best] - 0.45)} {
            set best $code
        }
    }
    return $best
}

proc spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ([llength $values] - 1))}]
}

test die-generator "the generator gives splitmix64's first outputs for seed 0" -body {
    random::seed check 0
    lmap draw {1 2 3} {format %016llx [random::next check]}
} -result {e220a8397b1dcdaf 6e789e6aa1b965f4 06c45d188009454f}

test die-noise "the Gaussian draws have zero mean and unit sigma" -body {
    random::seed check 7
    set draws [lmap draw [lrepeat 20000 {}] {random::gauss check}]
    lassign [spread $draws] mean sigma
    list [expr {abs($mean) < 0.03}] [expr {abs($sigma - 1) < 0.03}]
} -result {1 1}

test die-levels-ideal "without mismatch a die steps by exactly 0.78 mV from its offset" -body {
    set levels [dieLevels 5 0]
    set offset [expr {[lindex $levels 16] - 0.45}]
    set errors {}
    for {set code 0} {$code < 32} {incr code} {
        lappend errors [near [lindex $levels $code] [expr {0.45 + $offset + ($code - 16) * 0.00078}]]
    }
    list [lsort -unique $errors] [expr {abs($offset) <= 0.011 && $offset != 0}] \
        [expr {[lindex [dieLevels 6 0] 16] != [lindex $levels 16]}]
} -result {1 1 1}

# One unit of 1.1 % gives a sigma of 0.78 mV * 1.1 % * sqrt(31), 47.8 uV, on the step from
# 01111 to 10000, where all 31 units switch.
test die-levels-mismatch "the step at mid-scale spreads as 31 units of 1.1 %" -body {
    set steps {}
    set offsets {}
    for {set seed 1} {$seed <= 400} {incr seed} {
        set levels [dieLevels $seed]
        lappend steps [expr {[lindex $levels 16] - [lindex $levels 15]}]
        lappend offsets [expr {[lindex $levels 16] - 0.45}]
    }
    lassign [spread $steps] mean sigma
    list [expr {abs($mean - 0.00078) < 10e-6}] [expr {$sigma > 40e-6 && $sigma < 56e-6}] \
        [expr {[tcl::mathfunc::min {*}$offsets] < -0.010 && [tcl::mathfunc::max {*}$offsets] > 0.010}] \
        [expr {[tcl::mathfunc::min {*}$offsets] >= -0.011 && [tcl::mathfunc::max {*}$offsets] <= 0.011}]
} -result {1 1 1 1}

test readings-default "by default and with one reading the calls and the result stay as before" -body {
    set plain [trimWith {fake::linear 0.002}]
    set plainCalls $fake::calls
    set one [trimWith {fake::linear 0.002} -readings 1]
    list [string equal $plain $one] [string equal $plainCalls $fake::calls] \
        [dict get $orgel_trim::defaults -readings] $plainCalls
} -result {1 1 1 {hold {apply 16} read {apply 8} read {apply 12} read {apply 14} read {apply 13} read {apply 13} read {apply 12} read {apply 14} read {apply 13} read}}

test readings-calls "each code change is followed by that many reads" -body {
    trimWith {fake::linear 0.002} -readings 4
    set groups {}
    foreach call [lrange $fake::calls 1 end] {
        if {[lindex $call 0] eq "apply"} {
            lappend groups [list [lindex $call 1] 0]
        } else {
            lset groups end 1 [expr {[lindex $groups end 1] + 1}]
        }
    }
    list [lindex $fake::calls 0] $groups $fake::reads
} -result {hold {{16 4} {8 4} {12 4} {14 4} {13 4} {13 4} {12 4} {14 4} {13 4}} 36}

# The readings at one code run 0.3 mV above, at and below the level, so their mean is the
# level and any single one of them is 0.3 mV off.
proc fake::wobble {offset code reads} {
    expr {[fake::linear $offset $code $reads] + (($reads - 1) % 3 - 1) * -0.0003}
}

test readings-mean "the kept reading at each code is the mean of its readings" -body {
    set plain [trimWith {fake::linear 0.002}]
    set averaged [trimWith {fake::wobble 0.002} -readings 3]
    set matches {}
    foreach one [dict get $plain readings] three [dict get $averaged readings] {
        lappend matches [expr {[lindex $one 0] == [lindex $three 0] && [near [lindex $one 1] [lindex $three 1]]}]
    }
    list [lsort -unique $matches] [dict get $averaged code] \
        [near [dict get $averaged untrimmed] 0.002] [near [dict get $averaged residual] -0.00034] \
        [llength [dict get $averaged readings]]
} -result {1 13 1 1 9}

test readings-wobble-single "the same meter with one reading is 0.3 mV off at the first code" -body {
    set result [trimWith {fake::wobble 0.002}]
    near [dict get $result untrimmed] 0.0023
} -result 1

test readings-settle "the settling wait passes once per code change, before the first of its readings" -body {
    set waits {}
    set record {apply {{command operation} {lappend ::waits [lindex $command 1]}}}
    trace add execution ::orgel_trim::Wait enter $record
    try {
        trimWith {fake::linear 0.002} -settle 0.01 -readings 3
    } finally {
        trace remove execution ::orgel_trim::Wait enter $record
    }
    set firstWaits {}
    set kinds {}
    set previous {}
    foreach stamp [lrange $fake::stamps 1 end] {
        lassign $stamp kind time
        if {$kind eq "apply"} {
            set applied $time
        } elseif {$previous eq "apply"} {
            lappend firstWaits [expr {$time - $applied >= 10000}]
        }
        lappend kinds $kind
        set previous $kind
    }
    list $waits [lsort -unique $firstWaits] [lsort -unique [lmap {a b c d} $kinds {list $a $b $c $d}]]
} -result {{0.001 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.01 0.01} 1 {{apply read read read}}}

# A garbled reading, the third of eight at the third code, the sixth and the ninth, fails as
# the one reading there does.
foreach {name value} $garbled {
    foreach {step when single} {search 19 3 neighbour 43 6 verify 67 9} {
        test readings-garbled-$name-$step "reading \"$value\" among eight in the $step fails as one reading does" -body {
            set expected [failureOf [list fake::garble $value $single {fake::linear 0.002}]]
            fake::clear
            catch {orgel_trim::trim [list fake::reader [list fake::garble $value $when {fake::linear 0.002}]] -readings 8} message details
            set failure [list [lrange [dict get $details -errorcode] 0 1] $message $fake::applied]
            list [string equal $failure $expected] [lindex $failure 0] [lindex $failure 2] \
                [lrange [dict get $details -errorcode] 2 end] $fake::reads [lindex $fake::calls end]
        } -result [list 1 {ORGEL_TRIM READING} 16 [list [lindex {12 13 13} [lsearch {search neighbour verify} $step]] $value] $when {apply 16}]
    }
}

test readings-late "a late reading among the averaged ones fails with the time-out" -body {
    fake::clear
    lassign [timed {orgel_trim::trim {fake::reader {fake::slow 400 6 {fake::linear 0.002}}} -timeout 0.2 -readings 4}] kind message elapsed
    list $kind [string match "orgel_trim: no reading at code 01000 within the 0.2 s time-out.*untrimmed at mid-scale (10000).*" $message] \
        $fake::reads $fake::applied
} -result {{ORGEL_TRIM TIMEOUT read 8 0.2} 1 6 16}

test readings-refused "a count that is not a positive whole number is refused before the reader is called" -body {
    lmap value {0 -1 -4 1.5 2.0 1e1 0x10 08 abc {} { 4} nan 4x} {
        set failure [failureOf {fake::linear 0} -readings $value]
        list [lindex $failure 0] [llength $fake::calls]
    }
} -result [lrepeat 13 {{ORGEL_TRIM USAGE} 0}]

test readings-refused-message "the refusal names the option and the value" -body {
    lindex [failureOf {fake::linear 0} -readings 2.5] 1
} -result {option -readings needs a positive whole number, got "2.5"}

# Die 2 has its closest code 01101 at 0.36 mV below VREF, and with one reading of 0.4 mV
# noise its verification reads 0.87 mV below.
test noise-single-fails "a die with 0.4 mV of reading noise fails verification with one reading" -body {
    set levels [dieLevels 2]
    set clean [trimWith [list fake::table $levels] -powerup 0]
    lassign [failureOf [noisyDie 2 0.0004] -powerup 0] kind message applied
    list [dict get $clean code] [closest $levels] $kind \
        [string match "orgel_trim: verified residual of -0.866 mV at code 01101 is above the 0.800 mV step.*" $message] $applied
} -result {13 13 {ORGEL_TRIM VERIFY} 1 16}

test noise-averaged-trims "the same die and noise trim and verify with sixteen readings" -body {
    set result [trimWith [noisyDie 2 0.0004] -powerup 0 -readings 16]
    list [dict get $result code] [expr {abs([dict get $result residual]) <= 0.0008}] $fake::reads
} -result {13 1 144}

# Dice 1 to 200 with noise 0.4 mV. A die escapes when it passes with its true level at the
# kept code more than one step from VREF.
proc population {sigma readings} {
    set failed 0
    set escaped 0
    for {set seed 1} {$seed <= 200} {incr seed} {
        set model [noisyDie $seed $sigma]
        if {[catch {trimWith $model -powerup 0 -readings $readings} result details]} {
            if {[lrange [dict get $details -errorcode] 0 1] ne {ORGEL_TRIM VERIFY}} {
                return -code error "die $seed: $result"
            }
            incr failed
        } elseif {abs([lindex $model 1 [dict get $result code]] - 0.45) > 0.0008} {
            incr escaped
        }
    }
    list $failed $escaped
}

test noise-population "of 200 dice with 0.4 mV of noise, 28 fail with one reading and none with sixteen" -body {
    list [population 0.0004 1] [population 0.0004 16] [population 0.0001 1]
} -result {{28 3} {0 0} {0 0}}

# NGSPICE READER
proc spiceFolder {name} {
    global work pdkRoot
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $pdkRoot ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
    }
    close $channel
    return $folder
}

proc deck {template name args} {
    global cases pdkRoot
    set folder [spiceFolder $name]
    set channel [open [file join $cases $template]]
    set text [string map [list @PDK_ROOT@ $pdkRoot {*}$args] [read $channel]]
    close $channel
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc divider {name seed celsius {section mos_tt_mismatch}} {
    deck reader_divider.sp $name @SEED@ $seed @TEMP@ $celsius @SECTION@ $section
}

# Started as the trim bench starts its readers, with the supply set by alter, so that
# both take the same path to the operating point.
proc readCode {path code args} {
    set volts [expr {[dict exists $args -high] ? [dict get $args -high] : 1.2}]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path] {*}$args]
    try {
        $reader send "alter vdd dc=$volts"
        $reader apply $code
        return [$reader read]
    } finally {
        $reader close
    }
}

# The operating points that a reader's log shows it asked for.
proc operations {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    regexp -all -line {^> op$} $text
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test reader-same-die "one code reads the same before and after other codes and temperatures" -body {
    set path [divider same 1 27]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path] -log [file join [file dirname $path] reader.log]]
    $reader apply 16
    set first [$reader read]
    $reader apply 0
    set low [$reader read]
    $reader apply 31
    set high [$reader read]
    $reader temperature 85
    $reader apply 16
    set hot [$reader read]
    $reader temperature 27
    $reader apply 16
    set again [$reader read]
    $reader close
    list [string equal $first $again] [expr {$low < $first && $first < $high}] \
        [expr {abs($hot - $first) > 1e-4}]
} -result {1 1 1}

test reader-memo "a code read again is answered without an operating point, and fresh runs one" -body {
    set path [divider memo 1 27]
    set log [file join [file dirname $path] reader.log]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path] -log $log]
    $reader apply 16
    set first [$reader read]
    $reader apply 0
    set low [$reader read]
    $reader apply 16
    set again [$reader read]
    set ops [list [operations $log]]
    set fresh [$reader fresh]
    lappend ops [operations $log]
    $reader send "alter vdd dc=1.2"
    $reader apply 16
    set after [$reader read]
    lappend ops [operations $log]
    $reader close
    list $ops [string equal $first $again] [string equal $first $fresh] [string equal $first $after] \
        [expr {$low < $first}]
} -result {{2 3 4} 1 1 1 1}

test reader-same-seed "two processes with one seed read one die" -body {
    set one [readCode [divider seed1a 1 27] 16]
    set two [readCode [divider seed1b 1 27] 16]
    string equal $one $two
} -result 1

test reader-mismatch-acts "another seed or no mismatch reads another value" -body {
    set one [readCode [divider draw1 1 27] 16]
    set other [readCode [divider draw2 2 27] 16]
    set nominal1 [readCode [divider nominal1 1 27 mos_tt] 16]
    set nominal2 [readCode [divider nominal2 2 27 mos_tt] 16]
    list [expr {abs($one - $other) > 1e-4}] [string equal $nominal1 $nominal2] \
        [expr {abs($one - $nominal1) > 1e-5}]
} -result {1 1 1}

test reader-temperature-override "option temp over a deck at 85 C reads as a deck at 27 C" -body {
    set native [readCode [divider native27 1 27] 16]
    set path [divider override 1 85]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path] -temp 27]
    $reader apply 16
    set overridden [$reader read]
    set reported [$reader reported]
    $reader close
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path]]
    $reader apply 16
    set hot [$reader read]
    set hotReported [$reader reported]
    $reader close
    list [string equal $native $overridden] $reported [expr {$hot != $native}] $hotReported
} -result {1 27.000000 1 85.000000}

test reader-trims-divider "the procedure runs on the ngspice reader" -body {
    set path [divider trim 1 27]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path]]
    set result [orgel_trim::trim $reader -vref 0.5 -step 0.05]
    set code [dict get $result code]
    $reader apply $code
    set again [$reader read]
    $reader close
    list [expr {$code > 0 && $code < 31}] [near [dict get $result residual] [expr {$again - 0.5}]]
} -result {1 1}

test reader-missing-node "printing a node that does not exist raises" -body {
    refusal {readCode [divider nonode 1 27] 16 -node v(nosuch)}
} -match glob -result {ngspice: Warning from checkvalid: vector nosuch is not available*}

test reader-missing-source "altering a bit source that does not exist raises" -body {
    refusal {readCode [divider nosource 1 27] 16 -bits {vt4 vt3 vt2 vt1 vtx}}
} -match glob -result {ngspice: Error: no such device or model name vtx*}

test reader-failed-op "an operating point that needs the transient fallback raises" -body {
    set path [deck reader_no_dc_path.sp nodc]
    refusal {readCode $path 16}
} -match glob -result {ngspice: Note: Transient op started*}

test reader-missing-include "a deck whose model file is missing raises at start" -body {
    set path [divider noinclude 1 27 mos_tt]
    set channel [open $path]
    set text [string map {cornerMOSlv.lib cornerNONE.lib} [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    refusal {orgel_trim::ngspice::start $path -directory [file dirname $path]}
} -match glob -result {ngspice could not load *}

test reader-ended "a reader whose ngspice has ended raises" -body {
    set path [divider ended 1 27]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path]]
    set answer [refusal {$reader send quit}]
    set later [refusal {$reader read}]
    catch {$reader close}
    list [string match "ngspice ended*" $answer] [string match "ngspice has already ended" $later]
} -result {1 1}

test reader-refuses-redraw "reset and source are refused" -body {
    set path [divider redraw 1 27]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path]]
    set answers [list [refusal {$reader send reset}] [refusal {$reader send source $path}] \
        [refusal {$reader apply 32}] [refusal {$reader apply x}] [refusal {$reader jump}]]
    $reader close
    set answers
} -match glob -result {{"reset" could draw another die*} {"source *" could draw another die*} {apply needs one code*} {apply needs one code*} {unknown reader method*}}

test reader-wrong-temperature "an op at another temperature than asked raises" -body {
    set path [divider wrongtemp 1 27]
    set reader [orgel_trim::ngspice::start $path -directory [file dirname $path]]
    $reader temperature 85
    $reader send set temp=0
    set answer [refusal {$reader read}]
    $reader close
    set answer
} -result {ngspice ran op at 0.000000 C instead of 85 C}

# NGSPICE THAT ENDS OR STOPS ANSWERING
# A stand-in program answers the reader's commands as ngspice would, until the Nth op.
proc standin {name lines args} {
    global cases work
    set folder [file join $work $name]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel "stand-in deck"
    foreach line $lines {
        puts $channel "* standin $line"
    }
    close $channel
    orgel_trim::ngspice::start $path -directory $folder -program [file join $cases standin_ngspice.tcl] \
        -log [file join $folder reader.log] {*}$args
}

test standin-trims "the stand-in answers a whole search" -body {
    set reader [standin whole {{offset 0.002}}]
    set result [orgel_trim::trim $reader -timeout 5]
    $reader close
    list [dict get $result code] [near [dict get $result residual] -0.00034 1e-9]
} -result {13 1}

test standin-exits "ngspice that ends in the middle of a search fails the trim at once" -body {
    set reader [standin exits {{offset 0.002} {exit 3}}]
    lassign [timed {orgel_trim::trim $reader -timeout 5}] kind message elapsed
    set later [refusal {$reader read}]
    catch {$reader close}
    list [lrange $kind 0 1] [lindex $kind end] [expr {$elapsed < 2000}] \
        [string match "orgel_trim: reader failed on \"read\": ngspice ended while answering \"op\"*Mid-scale could not be applied back*ngspice has already ended*" $message] \
        $later
} -result {{ORGEL_TRIM READER} RESTORE_FAILED 1 1 {ngspice has already ended}}

test standin-silent "ngspice that stops answering is stopped at the reader's time-out" -body {
    set reader [standin silent {{offset 0.002} {silent 3}} -timeout 0.5]
    set id [dict get $orgel_trim::ngspice::sessions($reader) pid]
    lassign [timed {orgel_trim::trim $reader -timeout 5}] kind message elapsed
    after 100
    set alive [file exists /proc/$id]
    catch {$reader close}
    list [lrange $kind 0 1] [expr {$elapsed >= 500 && $elapsed < 2000}] \
        [string match "orgel_trim: reader failed on \"read\": ngspice did not answer \"op\" within 0.5 s and was stopped*Mid-scale could not be applied back*" $message] \
        $alive
} -result {{ORGEL_TRIM READER} 1 1 0}

test standin-options "the ngspice reader refuses a time-out that is not a positive number" -body {
    list [refusal {standin badtime {} -timeout 0}] [refusal {standin badword {} -timeout soon}]
} -result {{-timeout needs a positive number of seconds, got "0"} {-timeout needs a positive number of seconds, got "soon"}}

# TRIM BENCH ON THE STAND-IN
proc header {folder seed celsius} {
    global pdkRoot
    set models [file join $pdkRoot ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    foreach {file section} {MOSlv mos_tt_mismatch MOShv mos_tt_mismatch RES res_typ_mismatch
            CAP cap_typ_mismatch HBT hbt_typ_mismatch DIO dio_tt} {
        lappend lines ".lib [file join $models corner$file.lib] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $celsius" ".param vdd=1.2"
    file mkdir $folder
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc bench {name seed celsius args} {
    global work root cases env
    set folder [file join $work bench $name]
    set settings [dict create \
        SIGNOFF_HEADER [header $folder $seed $celsius] \
        SIGNOFF_NETLIST [file join $cases standin_orgel_trim.spice] \
        SIGNOFF_DIR [file join $folder run] \
        SIGNOFF_TEMP $celsius \
        SIGNOFF_VDD 1.2 \
        SIGNOFF_SEED $seed \
        SIGNOFF_CORNER tt]
    set settings [dict merge $settings $args]
    set saved {}
    foreach key [dict keys $settings] {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
    }
    dict for {key value} $settings {
        if {$value eq "-"} {
            unset -nocomplain env($key)
        } else {
            set env($key) $value
        }
    }
    set errors [file join $folder stderr.txt]
    set here [pwd]
    cd $root
    try {
        set status [catch {
            exec -ignorestderr -- [info nameofexecutable] [file join $root benches trim.tcl] -levels {} 2> $errors
        } stdout details]
    } finally {
        cd $here
        foreach key [dict keys $settings] {
            unset -nocomplain env($key)
        }
        dict for {key value} $saved {
            set env($key) $value
        }
    }
    set code 0
    if {$status} {
        set code [expr {[lindex [dict get $details -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $details -errorcode] 2] : -1}]
        regsub {\n?child process exited abnormally$} $stdout {} stdout
    }
    set channel [open $errors]
    set stderr [read $channel]
    close $channel
    set figures {}
    set stray {}
    foreach line [split [string trim $stdout] \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {$line ne ""} {
            lappend stray $line
        }
    }
    dict create status $code figures $figures stray $stray stderr $stderr folder $folder
}

test bench-hot-and-cold "one seed searched for 85 C and for 0 C gives one code and one untrimmed offset" -body {
    set hot [bench hot 110001 85]
    set cold [bench cold 110001 0]
    set hotFigures [dict get $hot figures]
    set coldFigures [dict get $cold figures]
    list [dict get $hot status] [dict get $cold status] [dict get $hot stray] \
        [lsort [dict keys $hotFigures]] \
        [expr {[dict get $hotFigures code] == [dict get $coldFigures code]}] \
        [expr {[dict get $hotFigures vos_untrimmed_mv] == [dict get $coldFigures vos_untrimmed_mv]}] \
        [expr {abs([dict get $hotFigures vos_trimmed_mv]) < 1.5 && abs([dict get $coldFigures vos_trimmed_mv]) < 1.5}] \
        [expr {[dict get $hotFigures vos_trimmed_mv] != [dict get $coldFigures vos_trimmed_mv]}] \
        [expr {[dict get $hotFigures reread_uv] <= 10 && [dict get $coldFigures reread_uv] <= 10}]
} -result {0 0 {} {code reread_uv vos_trimmed_mv vos_untrimmed_mv} 1 1 1 1 1}

test bench-figures-in-millivolts "the printed offsets match readings of the bench deck" -body {
    set run [bench units 110002 85]
    set figures [dict get $run figures]
    set path [file join [dict get $run folder] run trim.sp]
    set untrimmed [readCode $path 16 -temp 27]
    set trimmed [readCode $path [dict get $figures code] -temp 85]
    list [dict get $run status] \
        [near [dict get $figures vos_untrimmed_mv] [expr {($untrimmed - 0.45) * 1e3}] 1e-5] \
        [near [dict get $figures vos_trimmed_mv] [expr {($trimmed - 0.45) * 1e3}] 1e-5] \
        [expr {abs([dict get $figures vos_untrimmed_mv]) > 0.05}]
} -result {0 1 1 1}

test bench-trim-temperature "at 27 C the bench's trimmed offset is within one step" -body {
    set run [bench room 110003 27]
    list [dict get $run status] [expr {abs([dict get $run figures vos_trimmed_mv]) <= 0.8}]
} -result {0 1}

test bench-seeds-differ "two seeds give two untrimmed offsets" -body {
    set one [bench seed4 110004 85]
    set two [bench seed5 110005 85]
    expr {abs([dict get $one figures vos_untrimmed_mv] - [dict get $two figures vos_untrimmed_mv]) > 0.01}
} -result 1

test bench-no-seed "a header without a seed draws two dice, and the re-read check fails" -body {
    set run [bench noseed {} 85]
    list [dict get $run status] [dict get $run figures] \
        [string match "*verify process: code 10000 at 27.000000 C read*so the die changed*" [dict get $run stderr]]
} -result {1 {} 1}

test bench-no-amplifier "a netlist without orgel_trim fails the bench" -body {
    set empty [file join $work bench empty.spice]
    set channel [open $empty w]
    puts $channel "* no cells"
    close $channel
    set run [bench empty 110006 85 SIGNOFF_NETLIST $empty]
    list [dict get $run status] [dict get $run figures] \
        [string match "*search process: ngspice could not load*" [dict get $run stderr]]
} -result {1 {} 1}

test bench-no-header "a missing header variable fails the bench" -body {
    set run [bench noheader 110007 85 SIGNOFF_HEADER -]
    list [dict get $run status] [string trim [dict get $run stderr]]
} -result {1 {trim bench: SIGNOFF_HEADER is not set}}

# ERROR SCAN OF BATCH RUNS
test scan-clean "lines without an error give an empty string" -body {
    orgel_trim::ngspice::failure {{v(out) = 4.500000e-01} {No. of Data Rows : 9236} {}}
} -result {}

test scan-error "an error line is found whatever its case, trimmed" -body {
    orgel_trim::ngspice::failure [list {Circuit: deck} \
        {  doAnalyses: TRAN:  TIMESTEP too small; time = 8.26e-06  } {tran simulation(s) aborted}]
} -result {doAnalyses: TRAN:  TIMESTEP too small; time = 8.26e-06}

test scan-first "of two error lines the first printed is given, in both orders" -body {
    list [orgel_trim::ngspice::failure {{Error: no such vector v(x)} {fatal: stop}}] \
        [orgel_trim::ngspice::failure {{fatal: stop} {Error: no such vector v(x)}}]
} -result {{Error: no such vector v(x)} {fatal: stop}}

# SUMMARY
# Run alone, this file prints the counts and sets its exit status. Under all.tcl the runner
# does both. A test skipped by a constraint counts as failed, one left out by -match or -skip
# does not.
if {[info exists env(ORGEL_TEST_RUNNER)]} {
    if {$::tcltest::numTests(Failed) == 0} {
        file delete -force $work
    }
    cleanupTests
    return
}
array set count [array get ::tcltest::numTests]
if {$count(Failed) == 0} {
    file delete -force $work
}
set count(Skipped) 0
foreach {reason number} [array get ::tcltest::skippedBecause] {
    if {$reason ni {userSpecifiedNonMatch userSpecifiedSkip}} {
        incr count(Skipped) $number
    }
}
cleanupTests
set failed [expr {$count(Failed) + $count(Skipped) + ($count(Total) == 0)}]
puts "$count(Passed) passed, $failed failed"
exit [expr {$failed > 0}]
