# Receiver eye plot
# Takes the variables data (rx_eye.dat of bench link: the folded far end in its first block,
# each slicer's threshold at its code in the second), out and label.
if (!exists("label")) label = ""
# Long labels break before the bench's name, so the title fits the width.
cut = strstrt(label, ", bench")
if (cut > 0) label = label[1:cut] . "\n" . label[cut + 2:]
set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set title label
set xlabel "Phase (UI), sampling instants at 0.5 and 1.5"
set ylabel "Far end at the receiver's pads (mV)"
set xrange [0:2]
set grid
unset key
set arrow from 0.5, graph 0 to 0.5, graph 1 nohead dashtype 2 linecolor rgb "#555555"
set arrow from 1.5, graph 0 to 1.5, graph 1 nohead dashtype 2 linecolor rgb "#555555"
plot data index 0 using 1:2 with dots linecolor rgb "#1f4e9a", \
     data index 1 using 1:2 with lines linecolor rgb "#c0392b"
