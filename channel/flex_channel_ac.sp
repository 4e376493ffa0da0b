* Flex channel S21

.include flex_channel.spice

* Differential drive, 1 V open circuit through 50 ohm a line
Vp source_p 0 dc 0 ac 0.5
Vn source_n 0 dc 0 ac -0.5
Rsource_p source_p near_p 50
Rsource_n source_n near_n 50

Xchannel near_p near_n far_p far_n flex_channel

* Far end, 100 ohm differential
Rload_p far_p 0 50
Rload_n far_n 0 50

* Sweep from DC past the ladder cutoff, so the inverse FFT needs no window
.ac lin 4001 0 40e9
.save v(far_p) v(far_n)

.end
