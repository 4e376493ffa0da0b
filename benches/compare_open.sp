* Back-termination against none

.include ../compare/pattern.spice
.include ../compare/load.spice
.include ../compare/open_driver.spice
.include ../channel/flex_channel.spice

* supplies and code 16
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* data from the latch muxes, the same for every stage
xpattern d_m db_m d_l db_l compare_pattern

* back-terminated stage, as drawn
iterm_ref vdd term_iref 100u
vterm_tc term_tc_source 0 dc 0.9 ac 1
rterm_tc term_tc_source term_tc 1k $ the ladder's centre tap, through about its own resistance
cterm_tc term_tc 0 4p $ and its decoupling
xterm_pm0 d_m db_m term_pa_m term_pb_m term_na_m term_nb_m vdd 0 tx_predriver
xterm_pm1 d_m db_m term_pa_m term_pb_m term_na_m term_nb_m vdd 0 tx_predriver
xterm_pl d_l db_l term_pa_l term_pb_l term_na_l term_nb_l vdd 0 tx_predriver
xterm term_pa_m term_pb_m term_na_m term_nb_m term_pa_l term_pb_l term_na_l term_nb_l
+ high 0 0 0 0 high 0 0 0 0
+ vdd term_iref term_tc term_padp term_padn vdd 0 tx_driver
xterm_load term_padp term_padn term_far_p term_far_n compare_load

* no back-termination, equal current
iopen_ref vdd open_iref 100u
vopen_tc open_tc_source 0 dc 0.9 ac 1
ropen_tc open_tc_source open_tc 1k
copen_tc open_tc 0 4p
xopen_pm0 d_m db_m open_pa_m open_pb_m open_na_m open_nb_m vdd 0 tx_predriver
xopen_pm1 d_m db_m open_pa_m open_pb_m open_na_m open_nb_m vdd 0 tx_predriver
xopen_pl d_l db_l open_pa_l open_pb_l open_na_l open_nb_l vdd 0 tx_predriver
xopen open_pa_m open_pb_m open_na_m open_nb_m open_pa_l open_pb_l open_na_l open_nb_l
+ high 0 0 0 0 high 0 0 0 0
+ vdd open_iref open_tc open_padp open_padn vdd 0 compare_open_driver
xopen_load open_padp open_padn open_far_p open_far_n compare_load

* no back-termination, half the current for about equal far-end swing
ihalf_ref vdd half_iref 50u
vhalf_tc half_tc_source 0 dc 0.9 ac 1
rhalf_tc half_tc_source half_tc 1k
chalf_tc half_tc 0 4p
xhalf_pm0 d_m db_m half_pa_m half_pb_m half_na_m half_nb_m vdd 0 tx_predriver
xhalf_pm1 d_m db_m half_pa_m half_pb_m half_na_m half_nb_m vdd 0 tx_predriver
xhalf_pl d_l db_l half_pa_l half_pb_l half_na_l half_nb_l vdd 0 tx_predriver
xhalf half_pa_m half_pb_m half_na_m half_nb_m half_pa_l half_pb_l half_na_l half_nb_l
+ high 0 0 0 0 high 0 0 0 0
+ vdd half_iref half_tc half_padp half_padn vdd 0 compare_open_driver
xhalf_load half_padp half_padn half_far_p half_far_n compare_load

.control

* levels and common mode at the outer positive level
op
foreach stage term open half
  let near = (v({$stage}_padp) - v({$stage}_padn))*1e3
  let far = (v({$stage}_far_p) - v({$stage}_far_n))*1e3
  let common = (v({$stage}_padp) + v({$stage}_padn))/2
  echo "{$stage}_near_level_mv = $&near"
  echo "{$stage}_far_level_mv = $&far"
  echo "{$stage}_common_mode_v = $&common"
end

* common-mode loop of each stage from its closed-loop tap response, as in the wake bench
ac dec 50 100k 3g
foreach stage term open half
  let response = v(x{$stage}.xcmfb.ctap)/v({$stage}_tc)
  let loop = response/(1 - response)
  let loop_db = db(loop)
  let loop_phase = vp(loop)*180/pi
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=f_unity
  if phase_unity > 0
    let phase_margin = phase_unity - 180
  else
    let phase_margin = phase_unity + 180
  end
  let f_unity_mhz = f_unity/1e6
  echo "{$stage}_loop_unity_mhz = $&f_unity_mhz"
  echo "{$stage}_phase_margin_deg = $&phase_margin"
end

* step to the outer negative level at 10 ns, then the pattern from 25 ns
save term_padp term_padn term_far_p term_far_n open_padp open_padn open_far_p open_far_n half_padp half_padn half_far_p half_far_n
tran 10p 95n 0 20p
foreach stage term open half
  let far = v({$stage}_far_p) - v({$stage}_far_n)
  let near = v({$stage}_padp) - v({$stage}_padn)
  meas tran far_high avg far from=8n to=10n
  meas tran far_low avg far from=23n to=25n
  meas tran near_high avg near from=8n to=10n
  meas tran near_low avg near from=23n to=25n
  let far_swing = (far_high - far_low)*1e3
  let near_swing = (near_high - near_low)*1e3
  echo "{$stage}_far_swing_mvppd = $&far_swing"
  echo "{$stage}_near_swing_mvppd = $&near_swing"

  * both ends within 2 % of the step
  let far_error = abs(far - far_low)
  let far_band = 0.02*(far_high - far_low)
  meas tran far_settled when far_error=far_band cross=last from=10n to=25n
  let near_error = abs(near - near_low)
  let near_band = 0.02*(near_high - near_low)
  meas tran near_settled when near_error=near_band cross=last from=10n to=25n
  let far_settle_ns = (far_settled - 10n)*1e9
  let near_settle_ns = (near_settled - 10n)*1e9
  echo "{$stage}_far_settle_ns = $&far_settle_ns"
  echo "{$stage}_near_settle_ns = $&near_settle_ns"

  * deepest point past the final level, as a share of the step
  meas tran far_peak min far from=10n to=25n
  meas tran near_peak min near from=10n to=25n
  let far_overshoot_pct = 100*(far_low - far_peak)/(far_high - far_low)
  let near_overshoot_pct = 100*(near_low - near_peak)/(near_high - near_low)
  echo "{$stage}_far_overshoot_pct = $&far_overshoot_pct"
  echo "{$stage}_near_overshoot_pct = $&near_overshoot_pct"
end
write eye.raw v(term_padp) v(term_padn) v(term_far_p) v(term_far_n) v(open_padp) v(open_padn) v(open_far_p) v(open_far_n) v(half_padp) v(half_padn) v(half_far_p) v(half_far_n)
.endc

.end
