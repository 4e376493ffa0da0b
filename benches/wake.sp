* Output stage wake-up and loop bench

* board supply, package and the IP's decoupling
* vdd is the board's ideal source. The predrivers and the output stage each reach it through
* their own supply and ground pins, the comparator's empty domain has its pins too, and
* tx_decap decouples all three as in tx_lane.
vdd vdd 0 {vdd}
.include package.spice
xpackage_ser vdd 0 vdd_ser vss_ser bench_package
xpackage_drv vdd 0 vdd_drv vss_drv bench_package
xpackage_aux vdd 0 vdd_aux vss_aux bench_package
xdecap vdd_ser vss_ser vdd_drv vss_drv vdd_aux vss_aux tx_decap

* references
.include bench_iref.spice
xiref iref vdd bench_iref
vref_top ref_top 0 dc 1.025 ac 1
vref_bot ref_bot 0 dc 0.775 ac 1
xladder ref_top ref_bot t1p t3p tc t3n t1n vss_drv tx_ladder

* enable step at 20 ns, through 50 ohm
ven en_src 0 dc 0 pulse(0 {vdd} 20n 50p 50p 1 2)
ren en_src en 50

* data held at the positive level, then toggling at 2 GBd from 300 ns
vdata d_src 0 dc {vdd} pulse({vdd} 0 300n 50p 50p 450p 1n)
vdata_b db_src 0 dc 0 pulse(0 {vdd} 300n 50p 50p 450p 1n)
rdata d_src d 50
rdata_b db_src db 50

* predrivers, two on the MSB bridge
xpredriver_m0 d db pa_m pb_m na_m nb_m vdd_ser vss_ser tx_predriver
xpredriver_m1 d db pa_m pb_m na_m nb_m vdd_ser vss_ser tx_predriver
xpredriver_l d db pa_l pb_l na_l nb_l vdd_ser vss_ser tx_predriver

* output stage at code 10 on both bridges, near the trained codes
xdut pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
+ 0 vdd 0 vdd 0 0 vdd 0 vdd 0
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

* enable step, then toggling
tran 100p 312n
let cm = (v(padp) + v(padn))/2
meas tran cm_final avg cm from=280n to=300n
let cm_error = abs(cm - cm_final)
meas tran t_settled when cm_error=0.02 cross=last from=20n to=300n
let cm_settle_ns = (t_settled - 20n)*1e9
meas tran tc_final avg v(tc) from=280n to=300n
* A loop with the wrong sign settles too, at a rail, so the settling time is given only
* when the common mode has settled within 60 mV of the reference that it must follow.
let cm_offset = abs(cm_final - tc_final)
if cm_offset < 0.06
  echo "cm_settle_ns = $&cm_settle_ns"
else
  echo "the common mode settled at $&cm_final V, more than 60 mV from the reference $&tc_final V: no settling time"
end
echo "cm_final_v = $&cm_final"

* tail and top-source excursions from their held values
* Both bridges toggle between the outer levels, so every node holds the same value on either
* side of a transition and any departure from it is the transition's own.
let excursion = 0
foreach node top_m tail_m top_l tail_l
  meas tran held avg v(xdut.$node) from=290n to=300n
  meas tran peak max v(xdut.$node) from=300n to=312n
  meas tran dip min v(xdut.$node) from=300n to=312n
  let swing = max(peak - held, held - dip)
  echo "excursion_$node = $&swing V"
  if swing > excursion
    let excursion = swing
  end
end
let switch_excursion_mv = excursion*1e3
echo "switch_excursion_mv = $&switch_excursion_mv"

* local supplies while toggling, inside the package
let local_ser = v(vdd_ser) - v(vss_ser)
let local_drv = v(vdd_drv) - v(vss_drv)
meas tran ser_mean avg local_ser from=300n to=312n
meas tran ser_max max local_ser from=300n to=312n
meas tran ser_min min local_ser from=300n to=312n
meas tran drv_mean avg local_drv from=300n to=312n
meas tran drv_max max local_drv from=300n to=312n
meas tran drv_min min local_drv from=300n to=312n
meas tran ground_max max v(vss_drv) from=300n to=312n
meas tran ground_min min v(vss_drv) from=300n to=312n
let supply_ripple_ser_mv = max(ser_max - ser_mean, ser_mean - ser_min)*1e3
let supply_ripple_drv_mv = max(drv_max - drv_mean, drv_mean - drv_min)*1e3
let ground_bounce_drv_mv = max(ground_max, -ground_min)*1e3
echo "supply_ripple_ser_mv = $&supply_ripple_ser_mv"
echo "supply_ripple_drv_mv = $&supply_ripple_drv_mv"
echo "ground_bounce_drv_mv = $&ground_bounce_drv_mv"

* loop gain from the closed-loop tap response
* The amplifier compares tc with the centre tap and nothing else enters the loop from tc, so
* H = v(ctap)/v(tc) = T/(1+T) and T = H/(1-H) without opening the cell. Finite common-mode
* rejection puts H about 0.6 % above one at low frequency, where T read this way is wrong, but
* at the crossover it moves the phase by well under a degree. The tap's own path also passes
* the mirror pole, which tc's path skips, so this reads up to 4 degrees above a direct break.
* The operating point of the ac run takes the source's dc value, so the enable is raised first.
let supply = @vdd[dc]
alter ven dc = $&supply
ac dec 50 100k 3g
let response = v(xdut.xcmfb.ctap)/v(tc)
let loop = response/(1 - response)
let loop_db = db(loop)
let loop_phase = vp(loop)*180/pi
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity

* read a wrapped lead as lag beyond 180 degrees
if phase_unity > 0
  let phase_margin_deg = phase_unity - 180
else
  let phase_margin_deg = phase_unity + 180
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
