# Generates the datasheet plots doc/datasheet_{ac,trim,noise,model}.png from the data that
# sim/datasheet.tcl writes, which calls it as
#   gnuplot -e "datadir='build/datasheet'; outdir='doc'; corners='tt slow_cold fast_hot'" sim/datasheet.gp

if (!exists("datadir") || !exists("outdir") || !exists("corners")) {
    print "datasheet.gp needs datadir, outdir and corners"
    exit status 1
}

# TERMINAL
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 640,400 font ",9" noenhanced
} else {
    set terminal png size 640,400 noenhanced
}
set grid
set key outside right top
count = words(corners)

# AC RESPONSE
set output outdir."/datasheet_ac.png"
set title "AC response at the trimmed code"
set xlabel "frequency (MHz)"
set ylabel "gain (dB)"
plot for [i=1:count] datadir."/ac_".word(corners, i)."_high.dat" using 1:2 with lines lc i lw 1.5 \
         title word(corners, i)." high", \
     for [i=1:count] datadir."/ac_".word(corners, i)."_low.dat" using 1:2 with lines lc i dt 2 lw 1.5 \
         title word(corners, i)." low"

# PEAK AGAINST CODE
set output outdir."/datasheet_trim.png"
set title "High-range peak frequency against trim code"
set xlabel "trim code"
set ylabel "peak frequency (MHz)"
set xtics 0,4,31
plot [-0.5:31.5] for [i=1:count] datadir."/trim_".word(corners, i).".dat" using 1:2 with linespoints lc i pt 7 ps 0.5 \
         title word(corners, i), \
     200 with lines lc "gray40" dt 3 title "200 MHz"
set xtics autofreq

# NOISE DENSITY
set output outdir."/datasheet_noise.png"
set title "Input-referred noise density, high range"
set xlabel "frequency (MHz)"
set ylabel "noise (nV/rtHz)"
set offsets graph 0.05, graph 0.05, graph 0.1, graph 0.1
plot for [i=1:count] datadir."/noise_".word(corners, i).".dat" using 1:2 with linespoints lc i pt 7 ps 0.7 \
         title word(corners, i)
set offsets 0, 0, 0, 0

# MODEL AT EVERY CODE
set output outdir."/datasheet_model.png"
set title "Real-number model at every code, tt"
set xlabel "frequency (MHz)"
set ylabel "gain (dB)"
set cbrange [0:31]
set cblabel "trim code"
set palette rgbformulae 33,13,10
# One data block a code, addressed by index. Plotted whole after the earlier plots, the file
# showed only its first block in gnuplot 6.0.
plot for [code=0:31] datadir."/model_tt.dat" index code using 1:2:3 with lines lc palette notitle

set output
