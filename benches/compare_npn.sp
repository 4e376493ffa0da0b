* NPN bottom switches against the MOS bridge

.include ../compare/pattern.spice
.include ../compare/load.spice
.include ../compare/npn_driver.spice
.include ../channel/flex_channel.spice

* The kit's npn can miss its operating point under KLU.
.option sparse

* supplies, top code and base rail
vdd vdd 0 {vdd}
vcode code 0 {vdd}
vrail rail 0 1.5 $ base rail of the clamped stages, near the largest far-end level of the rail sweep at ss_cold

* data from the latch muxes, the same for every stage
xpattern d_m db_m d_l db_l compare_pattern

* MOS bridge, as drawn
imos_ref vdd mos_iref 100u
vmos_tc mos_tc_source 0 0.9
rmos_tc mos_tc_source mos_tc 1k $ the ladder's centre tap, through about its own resistance
cmos_tc mos_tc 0 4p $ and its decoupling
xmos_pm0 d_m db_m mos_pa_m mos_pb_m mos_na_m mos_nb_m vdd 0 tx_predriver
xmos_pm1 d_m db_m mos_pa_m mos_pb_m mos_na_m mos_nb_m vdd 0 tx_predriver
xmos_pl d_l db_l mos_pa_l mos_pb_l mos_na_l mos_nb_l vdd 0 tx_predriver
xmos mos_pa_m mos_pb_m mos_na_m mos_nb_m mos_pa_l mos_pb_l mos_na_l mos_nb_l
+ code code code code code code code code code code
+ vdd mos_iref mos_tc mos_padp mos_padn vdd 0 tx_driver
xmos_load mos_padp mos_padn mos_far_p mos_far_n compare_load

* npn bridge, bases from the predrivers as they are
inpn_ref vdd npn_iref 100u
vnpn_tc npn_tc_source 0 0.9
rnpn_tc npn_tc_source npn_tc 1k
cnpn_tc npn_tc 0 4p
xnpn_pm0 d_m db_m npn_pa_m npn_pb_m npn_na_m npn_nb_m vdd 0 tx_predriver
xnpn_pm1 d_m db_m npn_pa_m npn_pb_m npn_na_m npn_nb_m vdd 0 tx_predriver
xnpn_pl d_l db_l npn_pa_l npn_pb_l npn_na_l npn_nb_l vdd 0 tx_predriver
xnpn npn_pa_m npn_pb_m npn_na_m npn_nb_m npn_pa_l npn_pb_l npn_na_l npn_nb_l
+ code code code code code code code code code code
+ vdd npn_iref npn_tc npn_padp npn_padn vdd 0 compare_npn_driver
xnpn_load npn_padp npn_padn npn_far_p npn_far_n compare_load

* npn bridge, bases from the base rail through the predrivers as they are
iclamp_ref vdd clamp_iref 100u
vclamp_tc clamp_tc_source 0 0.9
rclamp_tc clamp_tc_source clamp_tc 1k
cclamp_tc clamp_tc 0 4p
xclamp_pm0 d_m db_m clamp_pa_m clamp_pb_m clamp_na_m clamp_nb_m rail vdd 0 compare_npn_predriver
xclamp_pm1 d_m db_m clamp_pa_m clamp_pb_m clamp_na_m clamp_nb_m rail vdd 0 compare_npn_predriver
xclamp_pl d_l db_l clamp_pa_l clamp_pb_l clamp_na_l clamp_nb_l rail vdd 0 compare_npn_predriver
xclamp clamp_pa_m clamp_pb_m clamp_na_m clamp_nb_m clamp_pa_l clamp_pb_l clamp_na_l clamp_nb_l
+ code code code code code code code code code code
+ vdd clamp_iref clamp_tc clamp_padp clamp_padn vdd 0 compare_npn_driver
xclamp_load clamp_padp clamp_padn clamp_far_p clamp_far_n compare_load

* npn bridge, bases from the base rail through base drivers four times as wide
istrong_ref vdd strong_iref 100u
vstrong_tc strong_tc_source 0 0.9
rstrong_tc strong_tc_source strong_tc 1k
cstrong_tc strong_tc 0 4p
xstrong_pm0 d_m db_m strong_pa_m strong_pb_m strong_na_m strong_nb_m rail vdd 0 compare_npn_predriver strength=4
xstrong_pm1 d_m db_m strong_pa_m strong_pb_m strong_na_m strong_nb_m rail vdd 0 compare_npn_predriver strength=4
xstrong_pl d_l db_l strong_pa_l strong_pb_l strong_na_l strong_nb_l rail vdd 0 compare_npn_predriver strength=4
xstrong strong_pa_m strong_pb_m strong_na_m strong_nb_m strong_pa_l strong_pb_l strong_na_l strong_nb_l
+ code code code code code code code code code code
+ vdd strong_iref strong_tc strong_padp strong_padn vdd 0 compare_npn_driver
xstrong_load strong_padp strong_padn strong_far_p strong_far_n compare_load

.control

* headroom at the outer positive level
* The positive level turns on the bottom switch on padn, so its drop is padn to the tail.
op
foreach stage mos npn clamp strong
  let drop = (v({$stage}_padn) - v(x{$stage}.tail_m))*1e3
  let margin_msb = (v(x{$stage}.tail_m) - v(x{$stage}.xtail_m1.s_fixed) - @m.x{$stage}.xtail_m1.xfixed.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let margin_lsb = (v(x{$stage}.tail_l) - v(x{$stage}.xtail_l.s_fixed) - @m.x{$stage}.xtail_l.xfixed.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let near = (v({$stage}_padp) - v({$stage}_padn))*1e3
  let far = (v({$stage}_far_p) - v({$stage}_far_n))*1e3
  echo "{$stage}_switch_drop_mv = $&drop"
  echo "{$stage}_tail_margin_msb_mv = $&margin_msb"
  echo "{$stage}_tail_margin_lsb_mv = $&margin_lsb"
  echo "{$stage}_near_level_mv = $&near"
  echo "{$stage}_far_level_mv = $&far"
end

* base-collector bias and base current of the npn stages
foreach stage npn clamp strong
  let vbc = (v({$stage}_nb_m) - v({$stage}_padn))*1e3
  let base = @q.x{$stage}.xbridge_m1.xnb.qsky130_fd_pr__npn_05v5_w1p00l2p00[ib]
  let collector = @q.x{$stage}.xbridge_m1.xnb.qsky130_fd_pr__npn_05v5_w1p00l2p00[ic]
  let share = 100*base/(base + collector)
  echo "{$stage}_vbc_mv = $&vbc"
  echo "{$stage}_base_share_pct = $&share"
end

* sweep the base rail of the wide base drivers
foreach rail_mv 1100 1200 1300 1400 1500 1600 1710
  let rail_v = $rail_mv/1000
  alter vrail dc = $&rail_v
  op
  let vce = (v(strong_padn) - v(xstrong.tail_m))*1e3
  let vbc = (v(strong_nb_m) - v(strong_padn))*1e3
  let margin = (v(xstrong.tail_m) - v(xstrong.xtail_m1.s_fixed) - @m.xstrong.xtail_m1.xfixed.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  let far = (v(strong_far_p) - v(strong_far_n))*1e3
  let base = @q.xstrong.xbridge_m1.xnb.qsky130_fd_pr__npn_05v5_w1p00l2p00[ib]
  let collector = @q.xstrong.xbridge_m1.xnb.qsky130_fd_pr__npn_05v5_w1p00l2p00[ic]
  let share = 100*base/(base + collector)
  echo "rail_{$rail_mv}_vce_mv = $&vce"
  echo "rail_{$rail_mv}_vbc_mv = $&vbc"
  echo "rail_{$rail_mv}_tail_margin_mv = $&margin"
  echo "rail_{$rail_mv}_far_level_mv = $&far"
  echo "rail_{$rail_mv}_base_share_pct = $&share"
end
alter vrail dc = 1.5

* step to the outer negative level at 10 ns, then the pattern from 25 ns
save mos_padp mos_padn mos_far_p mos_far_n npn_padp npn_padn npn_far_p npn_far_n clamp_padp clamp_padn clamp_far_p clamp_far_n strong_padp strong_padn strong_far_p strong_far_n
tran 10p 95n 0 20p
foreach stage mos npn clamp strong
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

  * far end within 2 % of the step
  let error = abs(far - far_low)
  let band = 0.02*(far_high - far_low)
  meas tran far_settled when error=band cross=last from=10n to=25n
  let settle_ns = (far_settled - 10n)*1e9
  echo "{$stage}_far_settle_ns = $&settle_ns"
end
write eye.raw v(mos_far_p) v(mos_far_n) v(npn_far_p) v(npn_far_n) v(clamp_far_p) v(clamp_far_n) v(strong_far_p) v(strong_far_n)
.endc

.end
