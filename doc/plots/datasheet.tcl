#!/usr/bin/env tclsh
# Renders the datasheet's curves from fresh runs of the ac, noise and trimdac benches
# on the extracted core at the four CI corners.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set config  signoff/orgel_trim.toml
set corners {tt ss_1v14_0c ss_1v14_85c ff_1v26_85c}
set benches {
    ac      ac/CORNER/response.txt
    noise   noise/CORNER/noise_density.txt
    trimdac trimdac/CORNER_temp_27_vdd_1.2/offset_code.txt
}
set folder build/plots

proc Fail {message} {
    puts stderr "datasheet plots: $message"
    exit 1
}

# RUNS
file mkdir $folder
set data [dict create]
foreach {bench pattern} $benches {
    foreach corner $corners {
        set out [file join $folder $bench.$corner]
        file delete -force $out
        if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 --out $out >& $out.log}]} {
            Fail "signoff sim $bench at $corner failed, see $out.log"
        }
        set path [file join $out spec [string map [list CORNER $corner] $pattern]]
        if {![file readable $path]} {
            Fail "$bench at $corner wrote no $path"
        }
        dict set data $bench $corner $path
    }
}

# PLOTS
proc Plot {name script} {
    set gnuplot [open "|gnuplot 2>@stderr" w]
    puts $gnuplot "set terminal pngcairo size 640,400 font ',10'"
    puts $gnuplot "set output 'doc/$name.png'"
    puts $gnuplot "set termoption noenhanced"
    puts $gnuplot "set grid"
    puts $gnuplot "set key bottom left"
    puts $gnuplot $script
    if {[catch {close $gnuplot} message]} {
        Fail "gnuplot failed on $name: $message"
    }
    if {![file size doc/$name.png]} {
        Fail "doc/$name.png is empty"
    }
}

proc Curves {bench columns} {
    global corners data
    set curves {}
    foreach corner $corners {
        lappend curves "'[dict get $data $bench $corner]' skip 1 using $columns with lines title '$corner'"
    }
    return [join $curves ", "]
}

Plot datasheet_response "
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB), 500 ohm source, 2 pF load'
set yrange \[-12:9\]
plot [Curves ac 1:2]"

Plot datasheet_noise "
set logscale xy
set format x '%.0s%c'
set xrange \[1e5:2e7\]
set xlabel 'frequency (Hz)'
set ylabel 'output noise (nV/rtHz)'
plot [Curves noise 1:(\$2*1e9)]"

Plot datasheet_offset "
set xlabel 'code (T4..T0)'
set ylabel 'input-referred offset (mV)'
set xrange \[0:31\]
set key top left
plot [Curves trimdac 1:(\$2*1e3)]"

puts "wrote doc/datasheet_response.png doc/datasheet_noise.png doc/datasheet_offset.png from $folder"
