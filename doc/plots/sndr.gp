if (!exists("table") || !exists("picture")) {
    print "sndr.gp needs -e \"table='TSV'; picture='PNG'\""
    exit status 1
}

set terminal pngcairo size 640,400 font ",10"
set output picture
set datafile separator "\t"
set datafile commentschars "#"
set key left center box opaque

set title "orgel\\_trim model fitted on the extracted core at tt, 1 MHz"
set xlabel "output amplitude (Vpp)"
set ylabel "dB"
set logscale x
set xrange [0.008:1.2]
set format x "%g"
set grid xtics ytics mxtics
set yrange [-110:70]
set ytics 20

plot table using 2:3 with linespoints pt 7 ps 0.6 lw 2 title "SNDR, 100 kHz to 20 MHz", \
     table using 2:4 with linespoints pt 5 ps 0.6 lw 2 title "THD (dBc), noise off"
