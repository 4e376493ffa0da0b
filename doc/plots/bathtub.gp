# Bathtub plot
# Takes the variables data (phase from the best phase in UI, log10 of the bit-error rate), out and label.
if (!exists("label")) label = ""

# Assumed noise and jitter, from the data file's header
assumed = system("sed -n 's/^# assumed: //p' '" . data . "'")

set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title label . "\n" . assumed
set xlabel "Sampling phase from the best phase (UI)"
set ylabel "log10 of the bit-error rate"
set xrange [-0.75:0.75]
set yrange [-18:0]
set grid
set key bottom center
set arrow from graph 0, first -12 to graph 1, first -12 nohead dashtype 2 linecolor rgb "#808080"
plot data using 1:2 with lines linewidth 2 linecolor rgb "#1f4e9a" title "every slicer", \
     data using 1:3 with lines linewidth 1 dashtype 3 linecolor rgb "#c0392b" title "bottom eye", \
     data using 1:4 with lines linewidth 1 dashtype 3 linecolor rgb "#27864a" title "middle eye", \
     data using 1:5 with lines linewidth 1 dashtype 3 linecolor rgb "#b7791f" title "top eye"
