package require Tcl 8.6
package require orgel_trim
package provide orgel_trim::ngspice 1.0

namespace eval ::orgel_trim::ngspice {
    namespace export start

    variable serial 0
    variable sessions
    variable wake

    variable defaults {
        -bits      {vt4 vt3 vt2 vt1 vt0}
        -high      1.2
        -node      v(out)
        -temp      {}
        -directory {}
        -log       {}
        -hold      {}
        -program   ngspice
        -timeout   60
    }

    # ERROR LINES
    # A failed op falls back to a transient op that reports success, so the
    # fallback itself counts as an error. A singular matrix is not listed, because
    # gmin or source stepping may still reach a true operating point after it.
    variable failures {
        {\merror\M}
        {\mfatal\M}
        {timestep too small}
        {aborted}
        {iteration limit}
        {transient op started}
        {not available or has zero length}
        {\mno such\M}
        {\munknown (subckt|model|device|parameter)}
        {unable to open|cannot open|can't open|could not (open|find)}
        {\mundefined\M}
        {is not a valid}
        {too (few|many) (parameters|nodes)}
    }

    # These commands parse the deck again or reseed it, and the kit's agauss()
    # cards may then give another die.
    variable redraws {reset source setseed mc_source alterparam remcirc}
}

# ERROR SCAN
# The first of these lines that ngspice printed as an error, or an empty string.
proc ::orgel_trim::ngspice::failure {lines} {
    variable failures
    foreach line $lines {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return {}
}

# KIT AND START-UP FILE
# The kits' folder: PDK_ROOT, else where the machine keeps them.
proc ::orgel_trim::ngspice::kitRoot {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    return /opt/pdk
}

# Without signoff's start-up file (SPICE_USERINIT_DIR), a bench's run folder gets one of
# its own: one thread, the kit's compiled models, and the extra lines given.
proc ::orgel_trim::ngspice::startupFile {folder {extra {}}} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)]
            && [file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        return
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach line $extra {
        puts $channel $line
    }
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join [kitRoot] ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
    }
    close $channel
}

# Start one ngspice in pipe mode on a deck and return a reader command for
# orgel_trim::trim. The reader also answers "fresh" (a reading that is never
# taken from an earlier one), "temperature T", "reported", "send COMMAND" and "close".
proc ::orgel_trim::ngspice::start {deck args} {
    variable serial
    variable sessions
    variable defaults

    if {[llength $args] % 2} {
        return -code error "options must come in pairs: $args"
    }
    set options [dict merge $defaults $args]
    foreach name [dict keys $options] {
        if {![dict exists $defaults $name]} {
            return -code error "unknown option $name, expected one of [join [dict keys $defaults] {, }]"
        }
    }
    if {[llength [dict get $options -bits]] != 5} {
        return -code error "-bits needs the five bit sources, MSB first"
    }
    set timeout [dict get $options -timeout]
    if {![::orgel_trim::Finite $timeout] || $timeout <= 0} {
        return -code error "-timeout needs a positive number of seconds, got \"$timeout\""
    }
    set deck [file normalize $deck]
    if {![file readable $deck]} {
        return -code error "ngspice deck $deck can't be read"
    }
    set program [auto_execok [dict get $options -program]]
    set stdbuf [auto_execok stdbuf]
    if {$program eq "" || $stdbuf eq ""} {
        return -code error "ngspice or stdbuf is not on PATH"
    }

    # Line buffering keeps an error on stderr from landing inside a printed number.
    set directory [dict get $options -directory]
    if {$directory eq ""} {
        set directory [pwd]
    }
    set here [pwd]
    cd $directory
    try {
        set channel [open |[list {*}$stdbuf -oL -eL {*}$program -p $deck 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line -translation lf -blocking 0

    set log {}
    if {[dict get $options -log] ne ""} {
        set log [open [dict get $options -log] w]
        fconfigure $log -buffering line
    }

    set handle ::orgel_trim::ngspice::session[incr serial]
    set sessions($handle) [dict create channel $channel pid [pid $channel] log $log \
        options $options mark 0 expected {} reported {} deck $deck applied {} memo {} \
        ended "ngspice has already ended"]
    interp alias {} $handle {} ::orgel_trim::ngspice::Dispatch $handle

    try {
        Send $handle {set numdgt=10}
        if {[dict get $options -temp] ne ""} {
            Dispatch $handle temperature [dict get $options -temp]
        }
    } on error {message details} {
        catch {Close $handle}
        return -options $details "ngspice could not load $deck: $message"
    }
    return $handle
}

proc ::orgel_trim::ngspice::Dispatch {handle method args} {
    variable sessions
    variable redraws
    set options [dict get $sessions($handle) options]

    switch -- $method {
        hold {
            dict set sessions($handle) memo {}
            foreach command [dict get $options -hold] {
                Send $handle $command
            }
            return
        }
        apply {
            set code [lindex $args 0]
            if {[llength $args] != 1 || ![string is integer -strict $code] || $code < 0 || $code > 31} {
                return -code error "apply needs one code from 0 to 31, got \"$args\""
            }
            set high [dict get $options -high]
            set commands {}
            foreach source [dict get $options -bits] bit [split [format %05b $code] ""] {
                lappend commands "alter $source dc=[expr {$bit ? $high : 0}]"
            }
            dict set sessions($handle) applied {}
            Send $handle {*}$commands
            dict set sessions($handle) applied [expr {$code}]
            return
        }
        read {
            # ngspice gives the same operating point again for the same code, temperature
            # and supply, so a code read since the last change of either is not run again.
            set code [dict get $sessions($handle) applied]
            if {$code ne "" && [dict exists $sessions($handle) memo $code]} {
                return [dict get $sessions($handle) memo $code]
            }
            return [Fresh $handle]
        }
        fresh {
            return [Fresh $handle]
        }
        temperature {
            set celsius [lindex $args 0]
            if {[llength $args] != 1 || ![string is double -strict $celsius]} {
                return -code error "temperature needs one value in degrees C, got \"$args\""
            }
            dict set sessions($handle) memo {}
            Send $handle "option temp=$celsius"
            dict set sessions($handle) expected $celsius
            return
        }
        reported {
            return [dict get $sessions($handle) reported]
        }
        send {
            set command [join $args]
            if {[string tolower [lindex $command 0]] in $redraws} {
                return -code error "\"$command\" could draw another die, so the reader refuses it"
            }
            dict set sessions($handle) memo {}
            if {[string tolower [lindex $command 0]] eq "op"} {
                return [Operate $handle]
            }
            return [Send $handle $command]
        }
        close {
            return [Close $handle]
        }
        default {
            return -code error "unknown reader method \"$method\", expected hold, apply, read, fresh, temperature, reported, send or close"
        }
    }
}

# A reading from a new operating point, kept for the code that is applied.
proc ::orgel_trim::ngspice::Fresh {handle} {
    variable sessions
    Operate $handle
    set value [Print $handle [dict get $sessions($handle) options -node]]
    set code [dict get $sessions($handle) applied]
    if {$code ne ""} {
        dict set sessions($handle) memo $code $value
    }
    return $value
}

# Run op and check the temperature that ngspice reports for it.
proc ::orgel_trim::ngspice::Operate {handle} {
    variable sessions

    set lines [Send $handle op]
    set found [lsearch -inline -regexp $lines {Doing analysis at TEMP = }]
    if {![regexp {TEMP = ([-+0-9.eE]+)} $found -> celsius]} {
        return -code error "ngspice ran op without reporting its temperature: [join $lines { | }]"
    }
    dict set sessions($handle) reported $celsius
    set expected [dict get $sessions($handle) expected]
    if {$expected ne "" && abs($celsius - $expected) > 1e-6} {
        return -code error "ngspice ran op at $celsius C instead of $expected C"
    }
    return $lines
}

proc ::orgel_trim::ngspice::Print {handle node} {
    set values {}
    foreach line [Send $handle "print $node"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string equal -nocase $name $node]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        return -code error "ngspice printed [llength $values] values for $node"
    }
    set value [lindex $values 0]
    if {![::orgel_trim::Finite $value]} {
        return -code error "ngspice printed $node = $value, which is not a finite number"
    }
    return $value
}

# Send commands, then an echo whose text marks the end of their answer.
proc ::orgel_trim::ngspice::Send {handle args} {
    variable sessions

    set session $sessions($handle)
    set channel [dict get $session channel]
    set log [dict get $session log]
    if {$channel eq ""} {
        return -code error [dict get $session ended]
    }
    dict incr sessions($handle) mark
    set mark "orgel_trim_mark_[dict get $sessions($handle) mark]"
    set what [join $args {; }]

    # A write to a process that has ended shows up as the end of its output below.
    catch {
        foreach command $args {
            if {$log ne ""} {
                puts $log "> $command"
            }
            puts $channel $command
        }
        puts $channel "echo $mark"
    }

    set lines [Collect $handle $mark $what]
    set failed [failure $lines]
    if {$failed ne ""} {
        return -code error "ngspice: $failed (after \"$what\")"
    }
    return $lines
}

# Read the answer up to the mark, or up to the end of the output when the mark is
# empty. The pipe is read without blocking and against the time-out, so a process
# that hangs is stopped by its id instead of hanging the reader.
proc ::orgel_trim::ngspice::Collect {handle mark what} {
    variable sessions
    variable wake

    set channel [dict get $sessions($handle) channel]
    set log [dict get $sessions($handle) log]
    set timeout [dict get $sessions($handle) options -timeout]
    set wait [expr {int(ceil($timeout * 1e3))}]
    set deadline [expr {[clock milliseconds] + $wait}]
    set signal [namespace current]::wake($handle)

    set $signal {}
    fileevent $channel readable [list set $signal readable]
    set timer [after $wait [list set $signal late]]
    set lines {}
    try {
        while true {
            if {[gets $channel line] >= 0} {
                if {$log ne ""} {
                    puts $log $line
                }
                if {$mark ne "" && $line eq $mark} {
                    return $lines
                }
                if {![regexp {^ngspice \d+ -> } $line]} {
                    lappend lines $line
                }
                continue
            }
            if {[eof $channel]} {
                if {$mark eq ""} {
                    return $lines
                }
                End $handle 0 "ngspice has already ended"
                return -code error "ngspice ended while answering \"$what\": [join [lrange $lines end-5 end] { | }]"
            }
            if {[set $signal] eq "late" || [clock milliseconds] >= $deadline} {
                set text "ngspice did not answer \"$what\" within $timeout s and was stopped"
                End $handle 1 $text
                return -code error $text
            }
            vwait $signal
        }
    } finally {
        after cancel $timer
        if {[dict get $sessions($handle) channel] ne ""} {
            fileevent $channel readable {}
        }
        unset -nocomplain $signal
    }
}

# A stopped process is waited for, so that it leaves no zombie. One whose output
# ended is not, because it could still hang on its way out.
proc ::orgel_trim::ngspice::End {handle stop reason} {
    variable sessions

    set channel [dict get $sessions($handle) channel]
    if {$stop} {
        foreach id [dict get $sessions($handle) pid] {
            catch {exec kill -KILL $id}
        }
        catch {fconfigure $channel -blocking 1}
    }
    catch {close $channel}
    dict set sessions($handle) channel {}
    dict set sessions($handle) ended $reason
}

proc ::orgel_trim::ngspice::Close {handle} {
    variable sessions

    set channel [dict get $sessions($handle) channel]
    set status {}
    if {$channel ne ""} {
        catch {puts $channel quit}
        if {[catch {Collect $handle {} quit} problem]} {
            set status $problem
        } else {
            # The output has ended, so the process is quitting and close can wait for it.
            fconfigure $channel -blocking 1
            if {[catch {close $channel} problem]} {
                set status $problem
            }
        }
    }
    set log [dict get $sessions($handle) log]
    if {$log ne ""} {
        close $log
    }
    unset sessions($handle)
    interp alias {} $handle {}
    if {$status ne ""} {
        return -code error "ngspice did not end cleanly: $status"
    }
    return
}
