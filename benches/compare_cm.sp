* Common mode of 0.9 V against 1.25 V

.include ../compare/load.spice
.include ../channel/flex_channel.spice

* supplies and references
vdd vdd 0 {vdd}
iref vdd iref 100u
vtc tc_source 0 dc 0.9 ac 1
rtc tc_source tc 1k $ the ladder's centre tap, through about its own resistance
ctc tc 0 4p $ and its decoupling

* held symbol from the latch muxes
vdm dm_source 0 {vdd}
vdmb dmb_source 0 0
vdl dl_source 0 {vdd}
vdlb dlb_source 0 0
rdm dm_source dm 50
rdmb dmb_source dmb 50
rdl dl_source dl 50
rdlb dlb_source dlb 50

* predrivers, two on the MSB bridge
xpredriver_m0 dm dmb pa_m pb_m na_m nb_m vdd 0 tx_predriver
xpredriver_m1 dm dmb pa_m pb_m na_m nb_m vdd 0 tx_predriver
xpredriver_l dl dlb pa_l pb_l na_l nb_l vdd 0 tx_predriver

* code 16 or 31 on both bridges
vmsb msb 0 {vdd}
vlow low 0 0
xdut pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
+ msb low low low low msb low low low low
+ vdd iref tc padp padn vdd 0 tx_driver
xload padp padn far_p far_n compare_load

.control
setplot new
set keep = $curplot
let supply = @vdd[dc]

* each reference, code and symbol
foreach reference_mv 900 1250
  let reference_v = $reference_mv/1000
  alter vtc dc = $&reference_v
  foreach code 16 31
    if $code = 31
      alter vlow dc = $&supply
    else
      alter vlow dc = 0
    end

    * outer negative level
    alter vdm dc = 0
    alter vdmb dc = $&supply
    alter vdl dc = 0
    alter vdlb dc = $&supply
    op
    set run = $curplot
    setplot $keep
    let near_low = {$run}.v(padp) - {$run}.v(padn)
    let far_low = {$run}.v(far_p) - {$run}.v(far_n)
    destroy $run

    * outer positive level, with the headroom figures
    alter vdm dc = $&supply
    alter vdmb dc = 0
    alter vdl dc = $&supply
    alter vdlb dc = 0
    op
    set run = $curplot
    setplot $keep
    set case = cm{$reference_mv}_code{$code}
    let near_swing = ({$run}.v(padp) - {$run}.v(padn) - near_low)*1e3
    let far_swing = ({$run}.v(far_p) - {$run}.v(far_n) - far_low)*1e3
    let common = ({$run}.v(padp) + {$run}.v(padn))/2
    let common_error = (common - {$run}.v(tc))*1e3
    let top_vsd = ({$run}.v(xdut.xtop_m1.s_fixed) - {$run}.v(xdut.top_m))*1e3
    let top_margin = top_vsd - abs({$run}.@m.xdut.xtop_m1.xfixed.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
    let switch_drop = ({$run}.v(xdut.top_m) - {$run}.v(padp))*1e3
    let bottom_drop = ({$run}.v(padn) - {$run}.v(xdut.tail_m))*1e3
    let tail_margin = ({$run}.v(xdut.tail_m) - {$run}.v(xdut.xtail_m1.s_fixed) - {$run}.@m.xdut.xtail_m1.xfixed.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    let pgate = {$run}.v(xdut.pgate)
    destroy $run
    echo "{$case}_common_mode_v = $&common"
    echo "{$case}_common_error_mv = $&common_error"
    echo "{$case}_near_swing_mvppd = $&near_swing"
    echo "{$case}_far_swing_mvppd = $&far_swing"
    echo "{$case}_top_source_vsd_mv = $&top_vsd"
    echo "{$case}_top_margin_mv = $&top_margin"
    echo "{$case}_top_switch_drop_mv = $&switch_drop"
    echo "{$case}_bottom_switch_drop_mv = $&bottom_drop"
    echo "{$case}_tail_margin_mv = $&tail_margin"
    echo "{$case}_pgate_v = $&pgate"

    * common-mode loop gain from the closed-loop tap response, as in the wake bench
    ac dec 50 100k 3g
    let response = v(xdut.xcmfb.ctap)/v(tc)
    let loop = response/(1 - response)
    let loop_db = db(loop)
    let loop_phase = vp(loop)*180/pi
    meas ac f_unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=f_unity
    meas ac gain_low find loop_db at=1e6
    if phase_unity > 0
      let phase_margin = phase_unity - 180
    else
      let phase_margin = phase_unity + 180
    end
    let f_unity_mhz = f_unity/1e6
    echo "{$case}_loop_gain_1mhz_db = $&gain_low"
    echo "{$case}_loop_unity_mhz = $&f_unity_mhz"
    echo "{$case}_phase_margin_deg = $&phase_margin"
    set run = $curplot
    setplot $keep
    destroy $run
  end
end
.endc

.end
