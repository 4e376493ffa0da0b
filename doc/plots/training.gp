# Training trace plot
# Takes the variables data (the model's training.csv), out and label.
if (!exists("label")) label = ""
set terminal pngcairo size 720,480 font ",10" noenhanced
set output out
set datafile separator ","
stats data using 1 nooutput
set xrange [0:STATS_max]
set multiplot layout 2,1 title label

# Codes against word clocks
set ylabel "Code"
set yrange [-1:32]
set grid
set key outside right top
set lmargin at screen 0.1
set rmargin at screen 0.72
unset xlabel
set format x ""
plot data using 1:4 every ::1 with steps linewidth 2 title "MSB code", \
     data using 1:5 every ::1 with steps linewidth 2 title "LSB code", \
     data using 1:6 every ::1 with steps linewidth 1 title "comparator code"

# Decisions as the logic reads them
set ylabel "Decision"
set yrange [-0.2:1.2]
set ytics 0,1,1
set xlabel "Word clocks after reset"
set format x "%g"
plot data using 1:($13 == $13 ? $13 : 1/0) every ::1 with points pointtype 7 pointsize 0.4 title "comparator output"
unset multiplot
