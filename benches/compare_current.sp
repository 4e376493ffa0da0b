* Tail current of 5.4 mA against 3.5 mA

.include ../compare/load.spice
.include ../channel/flex_channel.spice

* supplies and references
vdd vdd 0 {vdd}
iref vdd iref 100u
vtc tc_source 0 0.9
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

* one code on both bridges
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
xdut pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
+ bit4 bit3 bit2 bit1 bit0 bit4 bit3 bit2 bit1 bit0
+ vdd iref tc padp padn vdd 0 tx_driver
xload padp padn far_p far_n compare_load

.control
setplot new
set keep = $curplot
let supply = @vdd[dc]

* The 3.5 mA stage is this one with iref scaled by 3.5/5.4, so every tail finger carries
* 0.648 of its current. The amplifier's tail hangs on the same bias line and scales too.
foreach total 54 35
  let reference = 100e-6*$total/54
  alter iref dc = $&reference
  set design = tail{$total}
  let reached = 0

  * every code, lowest first
  let code = 0
  while code < 32
    let bit = supply*floor(code/16)
    alter vbit4 dc = $&bit
    let bit = supply*(floor(code/8) - 2*floor(code/16))
    alter vbit3 dc = $&bit
    let bit = supply*(floor(code/4) - 2*floor(code/8))
    alter vbit2 dc = $&bit
    let bit = supply*(floor(code/2) - 2*floor(code/4))
    alter vbit1 dc = $&bit
    let bit = supply*(code - 2*floor(code/2))
    alter vbit0 dc = $&bit

    * outer negative, then outer positive level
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
    alter vdm dc = $&supply
    alter vdmb dc = 0
    alter vdl dc = $&supply
    alter vdlb dc = 0
    op
    set run = $curplot
    setplot $keep
    let near_swing = ({$run}.v(padp) - {$run}.v(padn) - near_low)*1e3
    let far_swing = ({$run}.v(far_p) - {$run}.v(far_n) - far_low)*1e3
    let common = ({$run}.v(padp) + {$run}.v(padn))/2
    destroy $run

    * lowest code at the ladder's 500 mVppd, and the nominal and top codes
    if near_swing >= 500
      if reached = 0
        echo "{$design}_ladder_code = $&code"
        echo "{$design}_ladder_near_swing_mvppd = $&near_swing"
        echo "{$design}_ladder_far_swing_mvppd = $&far_swing"
        let reached = 1
      end
    end
    if code = 16
      echo "{$design}_code16_near_swing_mvppd = $&near_swing"
      echo "{$design}_code16_far_swing_mvppd = $&far_swing"
    end
    if code = 31
      echo "{$design}_code31_near_swing_mvppd = $&near_swing"
      echo "{$design}_code31_far_swing_mvppd = $&far_swing"
      echo "{$design}_code31_common_mode_v = $&common"
    end
    let code = code + 1
  end
  if reached = 0
    echo "{$design}: no code reaches the ladder's 500 mVppd at the near end"
  end
end
.endc

.end
