* Pads, channel and far end

.subckt compare_load padp padn far_p far_n

* pads, channel and far-end termination
cpad_p padp 0 200f
cpad_n padn 0 200f
xchannel padp padn far_p far_n flex_channel
cfar_p far_p 0 200f
cfar_n far_n 0 200f
rfar far_p far_n 100

.ends compare_load
