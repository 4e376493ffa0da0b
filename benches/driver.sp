* Output stage enable bench

* board supply, package and the IP's decoupling
* vdd is the board's ideal source, which the output stage reaches through its own supply and
* ground pins. The empty serializer and comparator domains have their pins too, and tx_decap
* decouples all three as in tx_lane. This configuration lists the output stage alone, so the
* deck includes tx_decap.
vdd vdd 0 {vdd}
.include package.spice
.include ../circuits/tx_decap.spice
xpackage_ser vdd 0 vdd_ser vss_ser bench_package
xpackage_drv vdd 0 vdd_drv vss_drv bench_package
xpackage_aux vdd 0 vdd_aux vss_aux bench_package
xdecap vdd_ser vss_ser vdd_drv vss_drv vdd_aux vss_aux tx_decap

* references
.include bench_iref.spice
xiref iref vdd bench_iref
vtc tc_source 0 0.9
rtc tc_source tc 1k $ the ladder's centre tap, through about its own resistance
ctc tc vss_drv 4p $ and its decoupling

* enable step at 20 ns, through 50 ohm
ven en_source 0 pulse(0 {vdd} 20n 50p 50p 1 2)
ren en_source en 50

* data held at the positive level, gates through the predrivers' output resistance
vhigh high 0 {vdd}
rpa_m 0 pa_m 100
rpb_m high pb_m 100
rna_m 0 na_m 100
rnb_m high nb_m 100
rpa_l 0 pa_l 100
rpb_l high pb_l 100
rna_l 0 na_l 100
rnb_l high nb_l 100

* code 10 on both bridges
vcode1 code1 0 {vdd}
rtm4 0 trim_m4 1k
rtm3 code1 trim_m3 1k
rtm2 0 trim_m2 1k
rtm1 code1 trim_m1 1k
rtm0 0 trim_m0 1k
rtl4 0 trim_l4 1k
rtl3 code1 trim_l3 1k
rtl2 0 trim_l2 1k
rtl1 code1 trim_l1 1k
rtl0 0 trim_l0 1k

xdut pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
+ trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0
+ en iref tc padp padn vdd_drv vss_drv tx_driver

* pads, channel and floating far end
cpad_p padp 0 200f
cpad_n padn 0 200f
.include ../channel/flex_channel.spice
xchannel padp padn far_p far_n flex_channel
cfar_p far_p 0 200f
cfar_n far_n 0 200f
rfar far_p far_n 100

.control
tran 100p 240n

* common mode within 20 mV of its final value
let cm = (v(padp) + v(padn))/2
meas tran cm_final avg cm from=220n to=240n
let cm_error = abs(cm - cm_final)
meas tran t_settled when cm_error=0.02 cross=last from=20n to=220n
let cm_settle_ns = (t_settled - 20n)*1e9
meas tran tc_final avg v(tc) from=220n to=240n
* A loop with the wrong sign settles too, at a rail, so the settling time is given only
* when the common mode has settled within 60 mV of the reference that it must follow.
let cm_offset = abs(cm_final - tc_final)
if cm_offset < 0.06
  echo "cm_settle_ns = $&cm_settle_ns"
else
  echo "the common mode settled at $&cm_final V, more than 60 mV from the reference $&tc_final V: no settling time"
end
echo "cm_final_v = $&cm_final"

* outer level at the near end
let differential = v(padp) - v(padn)
meas tran differential_level avg differential from=220n to=240n
let near_level_mv = differential_level*1e3
echo "near_level_mv = $&near_level_mv"
.endc

.end
