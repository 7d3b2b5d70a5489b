package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] figures.tcl]

# TONE
test tone-1 {inverting tone: gain -2 and THD of the known harmonics} -body {
    set f [figures measure_tone.sp]
    list [near [dict get $f gain] -2.0 0.002] [near [dict get $f thd_dbc] -39.03 0.05] [near [dict get $f out_vpp] 0.4 0.001]
} -result {1 1 1}

test tone-2 {non-inverting tone keeps its sign} -body {
    set f [figures measure_tone_plus.sp]
    list [near [dict get $f gain] 2.0 0.002] [near [dict get $f thd_dbc] -60.0 0.05]
} -result {1 1}

test tone-3 {a drift of -0.1 mV/us shows as -0.9 mV between first and last period} -body {
    set f [figures measure_tone_drift.sp]
    near [dict get $f dc_shift_mv] -0.9 0.01
} -result 1

test tone-4 {a missing input vector fails} -body {
    figures measure_tone_missing.sp
} -returnCodes error -match glob -result {ngspice: *}

# AC
test ac-1 {-3 dB of a 20 MHz pole with a far second pole} -body {
    near [dict get [figures measure_ac.sp] bw_mhz] 19.90 0.1
} -result 1

test ac-2 {-3 dB of a 40 MHz pole} -body {
    near [dict get [figures measure_ac_wide.sp] bw_mhz] 39.52 0.2
} -result 1

test ac-3 {gain at 1 MHz of a gain of 2 behind poles at 20 and 400 MHz} -body {
    near [dict get [figures measure_ac.sp] gain_1m_db] 6.0097 0.002
} -result 1

# LOOP
test loop-1 {Tian's method on a loaded two-pole loop: 77.6 deg at 9.25 MHz} -body {
    set f [figures measure_loop.sp]
    list [near [dict get $f pm_deg] 77.59 0.3] [near [dict get $f crossover_mhz] 9.25 0.1] [near [dict get $f loop_low_db] 39.55 0.1]
} -result {1 1 1}

# STEP
test step-1 {falling edge twice as fast as the rising one} -body {
    set f [figures measure_step.sp]
    list [near [dict get $f sr_fall_vus] 50 0.5] [near [dict get $f sr_rise_vus] 25 0.25]
} -result {1 1}

test step-2 {the same edges swapped} -body {
    set f [figures measure_step_swapped.sp]
    list [near [dict get $f sr_fall_vus] 25 0.25] [near [dict get $f sr_rise_vus] 50 0.5]
} -result {1 1}

# POWER-UP
test powerup-1 {OUT within 1 mV at 92.1 us from below, the unit current within 1% at 46.1 us} -body {
    set f [figures measure_powerup.sp]
    list [near [dict get $f out_settle_us] 92.10 0.2] [near [dict get $f unit_settle_us] 46.05 0.2] [near [dict get $f unit_ratio] 1.0 0.001]
} -result {1 1 1}

test powerup-2 {OUT from above in half the time, and a unit current twice its settled value} -body {
    set f [figures measure_powerup_above.sp]
    list [near [dict get $f out_settle_us] 46.05 0.2] [near [dict get $f unit_ratio] 2.0 0.001] [dict exists $f unit_settle_us]
} -result {1 1 0}

test powerup-3 {OUT still 5 mV away at the end fails} -body {
    figures measure_powerup_unsettled.sp
} -returnCodes error -match glob -result {ngspice: *not within 1 mV*}

test powerup-4 {a missing unit probe fails} -body {
    figures measure_powerup_missing.sp
} -returnCodes error -match glob -result {ngspice: *}

# WINDOW
test window-1 {a 10 mV step decaying with 1 us, read from 0.5 us on: 6.07 mV at the window's start} -body {
    set f [figures measure_window_decay.sp]
    list [near [dict get $f window_error_mv] 6.065 0.03] [near [dict get $f window_peak_mv] 6.065 0.03]
} -result {1 1}

test window-2 {the same step below rest keeps its sign} -body {
    set f [figures measure_window_negative.sp]
    list [near [dict get $f window_error_mv] 6.065 0.03] [near [dict get $f window_peak_mv] -6.065 0.03]
} -result {1 1}

test window-3 {a small early error and a larger one that comes back late: the late one} -body {
    set f [figures measure_window_late.sp]
    list [near [dict get $f window_error_mv] 5.0 0.01] [near [dict get $f window_peak_mv] -5.0 0.01]
} -result {1 1}

test window-4 {a large early error and a smaller late one: the early one, then the late one alone} -body {
    set f [figures measure_window_early.sp]
    list [near [dict get $f first_peak_mv] 6.065 0.03] [near [dict get $f second_peak_mv] -3.0 0.01] [near [dict get $f second_error_mv] 3.0 0.01]
} -result {1 1 1}

test window-5 {a missing signal vector fails} -body {
    figures measure_window_missing.sp
} -returnCodes error -match glob -result {ngspice: *}

test window-6 {a window that ends after the run fails} -body {
    figures measure_window_outside.sp
} -returnCodes error -match glob -result {ngspice: *outside the run*}

# LARGER OF TWO
test larger-1 {0.4 against 0.3 gives 0.4, first} -body {
    near [dict get [figures measure_larger_first.sp] larger_value] 0.4 1e-9
} -result 1

test larger-2 {0.3 against 0.4 gives 0.4, second} -body {
    near [dict get [figures measure_larger_second.sp] larger_value] 0.4 1e-9
} -result 1

test larger-3 {-0.5 outweighs 0.3 and keeps its sign} -body {
    near [dict get [figures measure_larger_negative.sp] larger_value] -0.5 1e-9
} -result 1

test larger-4 {a missing figure fails} -body {
    figures measure_larger_missing.sp
} -returnCodes error -match glob -result {ngspice: *}

cleanupTests
