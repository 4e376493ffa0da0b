# Flex channel loss plot

if (!exists("data")) data = 'build/channel/loss.dat'
if (!exists("out")) out = 'doc/channel_loss.png'

set terminal pngcairo size 640,400 font ",10"
set output out

# Loss at 1 GHz, point 100 of the 10 MHz grid
stats data every ::100::100 using 2 nooutput
loss_1ghz = STATS_max

set title "Flex channel, differential insertion loss"
set xlabel "Frequency (GHz)"
set ylabel "Loss (dB)"
set xrange [0:20]
set yrange [0:*]
set grid
set key off
set label 1 sprintf("%.2f dB at 1 GHz", loss_1ghz) at 1.5, loss_1ghz left

plot data using 1:2 with lines linewidth 2 linecolor rgb "#1f5fa8", \
     data every ::100::100 using 1:2 with points pointtype 7 pointsize 1 linecolor rgb "#c0392b"
