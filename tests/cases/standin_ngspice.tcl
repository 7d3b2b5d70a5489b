#!/usr/bin/env tclsh
# Stands in for "ngspice -p DECK" with OUT = 0.45 V + offset + (code - 16) * 0.78 mV.
# Lines of the deck set its behaviour:
#   * standin offset VOLTS
#   * standin exit N      ends without an answer when the Nth op arrives
#   * standin silent N    stops answering when the Nth op arrives, and ends 10 s later

set deck [lindex $argv end]
set offset 0.0
set exitAt 0
set silentAt 0
set channel [open $deck]
foreach line [split [read $channel] \n] {
    if {[regexp {^\*\s*standin\s+(offset|exit|silent)\s+(\S+)} $line -> key value]} {
        switch -- $key {
            offset {set offset $value}
            exit   {set exitAt $value}
            silent {set silentAt $value}
        }
    }
}
close $channel

array set level {vt4 0 vt3 0 vt2 0 vt1 0 vt0 0}
set temp 27
set ops 0
fconfigure stdout -buffering line

proc code {} {
    global level
    set code 0
    foreach source {vt4 vt3 vt2 vt1 vt0} {
        set code [expr {$code * 2 + ($level($source) > 0.6)}]
    }
    return $code
}

while {[gets stdin line] >= 0} {
    switch -regexp -matchvar match -- $line {
        {^echo (.*)$} {
            puts [lindex $match 1]
        }
        {^alter (vt[0-4]) dc=(\S+)$} {
            set level([lindex $match 1]) [lindex $match 2]
        }
        {^option temp=(\S+)$} {
            set temp [lindex $match 1]
        }
        {^op$} {
            incr ops
            if {$ops == $exitAt} {
                exit 0
            }
            if {$ops == $silentAt} {
                after 10000
                exit 1
            }
            puts [format "Doing analysis at TEMP = %f and TNOM = %f" $temp 27.0]
        }
        {^print (\S+)$} {
            puts [format "%s = %.9e" [lindex $match 1] [expr {0.45 + $offset + ([code] - 16) * 0.00078}]]
        }
        {^quit$} {
            exit 0
        }
    }
}
