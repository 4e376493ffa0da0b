* Flex channel pulse response

.include flex_channel.spice

* One 500 ps UI at the 50 % points, 30 ps edges, 1 V differential open circuit
Vp source_p 0 pulse(0 0.5 100p 30p 30p 470p 20n)
Vn source_n 0 pulse(0 -0.5 100p 30p 30p 470p 20n)
Rsource_p source_p near_p 50
Rsource_n source_n near_n 50

Xchannel near_p near_n far_p far_n flex_channel

* Far end, 100 ohm differential
Rload_p far_p 0 50
Rload_n far_n 0 50

.tran 1p 6n 0 1p
.save v(far_p) v(far_n)

.end
