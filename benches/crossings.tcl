#!/usr/bin/env tclsh
# Runs each block's short benches once at the crossings that the specification's ranges
# allow, outside CI. Usage: tclsh benches/crossings.tcl ?JOBS?
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set jobs [expr {$argc > 0 ? [lindex $argv 0] : 4}]

# CROSSINGS
# name process vdd temp passives
set crossings {
    ss_1v26_0c      ss 1.26 0  wcs
    ff_1v14_85c     ff 1.14 85 bcs
    ss_bcs_1v14_85c ss 1.14 85 bcs
    ff_wcs_1v26_85c ff 1.26 85 wcs
}
set benches {ac loop step noise supply trimdac feedback powerup overload wake}

# CONFIGURATION
set folder build/crossings
file mkdir $folder
set config [file join $folder crossings.toml]
set channel [open $config w]
puts $channel "include = \"signoff/orgel_trim.toml\""
set names {}
foreach {name process vdd temp passives} $crossings {
    lappend names $name
    puts $channel "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    foreach kind {res cap hbt} {
        puts $channel "$kind = \"$passives\""
    }
}
close $channel

# RUNS
# Rows that miss make signoff sim exit non-zero, so its status is reported, not raised.
set log [file join $folder crossings.log]
set command [list signoff sim $config {*}$benches --corner [join $names ,] --samples 0 -j $jobs --out [file join $folder run]]
puts "commit [exec git rev-parse --short HEAD], [join $command]"
set status [catch {exec {*}$command |& tee $log >@stdout} message]
if {$status && ![file exists $log]} {
    puts stderr "crossings: signoff sim did not run: $message"
    exit 1
}
puts "crossings: results in $log"
