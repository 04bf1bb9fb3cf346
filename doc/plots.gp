# ----------------------------------------------------------------------------
# plots.gp   gnuplot drawing of the datasheet plots
# ----------------------------------------------------------------------------
# Called by doc/plots.tcl with plot, data (folder of .dat files) and png set.

set terminal pngcairo size 720,480 font "sans,10" linewidth 1
set output png
set grid lc rgb "#d8d8d8"
set key top left box opaque
set tics nomirror

# corner colours
tt   = "#1f4e9c"
slow = "#c0392b"
fast = "#27863a"
file(name, corner) = sprintf("%s/%s_%s.dat", data, name, corner)

# ----------------------------------------------------------------------------
# Delay and DNL of the trimmed samples
# ----------------------------------------------------------------------------
if (plot eq "delay_dnl") {
    set terminal pngcairo size 720,640 font "sans,10"
    set output png
    set multiplot layout 2,1 title "Trimmed vernier, 20 mismatch samples a corner, extracted core"
    set lmargin 10
    set xrange [0:31]
    set xtics 0,4,31
    set xlabel "code"
    set ylabel "launch to out, ns"
    plot file("delay", "tt")   using 1:2 with lines lc rgb tt   lw 0.7 title "tt", \
         file("delay", "slow") using 1:2 with lines lc rgb slow lw 0.7 title "slow", \
         file("delay", "fast") using 1:2 with lines lc rgb fast lw 0.7 title "fast"
    set xlabel "code"
    set ylabel "DNL, LSB"
    set yrange [-0.6:0.6]
    set ytics -0.5,0.25,0.5
    set key bottom left
    plot 0.5  with lines lc rgb "#606060" dt 2 title "limit", \
         -0.5 with lines lc rgb "#606060" dt 2 notitle, \
         file("dnl", "tt")   using 1:2 with lines lc rgb tt   lw 0.7 title "tt", \
         file("dnl", "slow") using 1:2 with lines lc rgb slow lw 0.7 title "slow", \
         file("dnl", "fast") using 1:2 with lines lc rgb fast lw 0.7 title "fast"
    unset multiplot
}

# ----------------------------------------------------------------------------
# Span error after trim, sample by sample
# ----------------------------------------------------------------------------
if (plot eq "span_samples") {
    set title "Span error after trim at 27 C, 1.2 V, 3.3 V, extracted core"
    set xlabel "mismatch sample"
    set ylabel "|span - 9.6875 ns|, LSB"
    set xrange [0.5:20.5]
    set xtics 1,1,20
    set yrange [0:0.6]
    set key top right
    plot 0.5 with lines lc rgb "#606060" dt 2 title "limit", \
         file("span", "tt")   using ($1-0.2):2 with points pt 7 ps 0.8 lc rgb tt   title "tt", \
         file("span", "slow") using ($1):2     with points pt 5 ps 0.7 lc rgb slow title "slow", \
         file("span", "fast") using ($1+0.2):2 with points pt 9 ps 0.9 lc rgb fast title "fast"
}

# ----------------------------------------------------------------------------
# Output pulse into the pulser gate
# ----------------------------------------------------------------------------
if (plot eq "output_pulse") {
    set title "Level shifter and driver into 2.5 pF, schematic"
    set xlabel "time, ns"
    set ylabel "V"
    set xrange [0:40]
    set yrange [-0.2:3.8]
    set key top right
    plot file("pulse", "tt")   using 1:2 with lines lc rgb "#808080" dt 2 title "input, tt", \
         file("pulse", "tt")   using 1:3 with lines lc rgb tt   lw 1.5 title "out, tt (3.3 V)", \
         file("pulse", "slow") using 1:3 with lines lc rgb slow lw 1.5 title "out, slow (3.0 V)", \
         file("pulse", "fast") using 1:3 with lines lc rgb fast lw 1.5 title "out, fast (3.6 V)"
}

# ----------------------------------------------------------------------------
# One-shot width against the width code
# ----------------------------------------------------------------------------
if (plot eq "oneshot_widths") {
    set title "One-shot width, block runs of the model bench"
    set xlabel "width code"
    set ylabel "width, ns"
    set xrange [-0.3:7.3]
    set xtics 0,1,7
    set logscale y
    set yrange [40:500]
    set ytics (50, 67, 100, 133, 200, 400)
    set samples 8
    plot [0:7] 400/(8-x) with linespoints lc rgb "#606060" dt 2 pt 6 title "400 ns / (8 - code)", \
         file("width", "tt")   using 1:2 with linespoints pt 7 ps 0.8 lc rgb tt   title "tt", \
         file("width", "slow") using 1:2 with linespoints pt 5 ps 0.7 lc rgb slow title "slow", \
         file("width", "fast") using 1:2 with linespoints pt 9 ps 0.9 lc rgb fast title "fast"
}

# ----------------------------------------------------------------------------
# Firing law of the model against the ideal scale
# ----------------------------------------------------------------------------
if (plot eq "delay_law") {
    set title "Model, every count and code against T0 + N x 10 ns + code x 312.5 ps"
    set xlabel "firing, count x 32 + code"
    set ylabel "error, LSB"
    set xrange [0:8191]
    set xtics 0,1024,8192
    set key top right
    # 8192 firings a corner print as dots, so the key gets points of its own
    plot file("law", "tt")   using 1:2 with points pt 7 ps 0.15 lc rgb tt   notitle, \
         file("law", "slow") using 1:2 with points pt 7 ps 0.15 lc rgb slow notitle, \
         file("law", "fast") using 1:2 with points pt 7 ps 0.15 lc rgb fast notitle, \
         NaN with points pt 7 ps 0.8 lc rgb tt   title "tt", \
         NaN with points pt 7 ps 0.8 lc rgb slow title "slow", \
         NaN with points pt 7 ps 0.8 lc rgb fast title "fast"
}
