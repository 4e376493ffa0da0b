# Far-end eye plot
# Takes the variables data (phase in UI, far-end differential voltage in mV), out and label.
if (!exists("label")) label = ""
set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title label
set xlabel "Phase (UI)"
set ylabel "Far-end differential voltage (mV)"
set xrange [0:2]
set grid
unset key
plot data using 1:2 with dots linecolor rgb "#1f4e9a"
