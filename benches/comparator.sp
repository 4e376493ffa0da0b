* Comparator offset, trim and level decisions

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tx_comparator.spice
.include ../circuits/tx_ladder.spice
.param vdd=1.8

* Supply and ladder references
vsupply vdd 0 {vdd}
vtop top 0 1.025
vbot bot 0 0.775
xladder top bot t1p t3p tc t3n t1n 0 tx_ladder

* Pads at the driver's Thevenin impedance, with pad and ESD capacitance
vpadp padp_source 0 pulse(0.9 0.9 10n 50p 50p 1 2)
vpadn padn_source 0 pulse(0.9 0.9 10n 50p 50p 1 2)
rpadp padp_source padp 25
rpadn padn_source padn 25
cpadp padp 0 200f
cpadn padn 0 200f

* Comparator clock, 250 MHz
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclock clock_source clock 50

* Controls from the logic
ven en_source 0 {vdd}
vsel sel_source 0 0
vneg neg_source 0 0
vswap swap_source 0 0
vshort short_source 0 0
vtrim4 trim4_source 0 {vdd}
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
ren en_source en 50
rsel sel_source sel 50
rneg neg_source neg 50
rswap swap_source swap 50
rshort short_source short 50
rtrim4 trim4_source trim4 50
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50

* Comparator
xcomparator padp padn t1p t1n t3p t3n tc en sel neg swap short trim4 trim3 trim2 trim1 trim0 clock out vdd 0 tx_comparator

* Synchroniser input on the output
xsync_n out_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsync_p out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_out out 0 10f
cwire_out_b out_b 0 2f

* Common-mode amplifier input on the centre tap
xcmfb_gate 0 tc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option noinit

.control
save v(out) v(vdd) v(clock) v(t1p) v(t1n) v(t3p) v(t3n) v(tc)

* Levels from the operating point
op
let supply = v(vdd)
let outer = v(t1p) - v(t1n)
let inner = v(t3p) - v(t3n)
let common = v(tc)
setplot new
set keep = $curplot
let supply = op1.supply
let half = supply/2
let outer = op1.outer
let inner = op1.inner
let common = op1.common
let on = supply
let off = 0
set threshold = "$&half"

* Three decisions a run, read at the end of the last
let step = 100p
let settle = 13.9n

* Untrimmed offset around the inner tap
echo "comparator: untrimmed offset search at code 16"
alter vsel dc = $&on
let tap = inner
let low = tap - 40m
let high = tap + 40m
let count = 0
while count < 12
  let middle = (low + high)/2
  let plus = common + middle/2
  let minus = common - middle/2
  alter @vpadp[pulse] = [ $&plus $&plus 10n 50p 50p 1 2 ]
  alter @vpadn[pulse] = [ $&minus $&minus 10n 50p 50p 1 2 ]
  tran $&step $&settle
  set run = $curplot
  setplot $keep
  let decision = {$run}.v(out)[length({$run}.time) - 1] gt half
  destroy $run
  if decision
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let offset_untrimmed_mv = 1000*abs(tap - (low + high)/2)
print offset_untrimmed_mv

* Trim search with shorted inputs, most significant bit first
echo "comparator: trim search"
alter vshort dc = $&on
let code = 0
let weight = 16
while weight ge 1
  let code = code + weight
  let level4 = on*floor(code/16)
  let level3 = on*(floor(code/8) - 2*floor(code/16))
  let level2 = on*(floor(code/4) - 2*floor(code/8))
  let level1 = on*(floor(code/2) - 2*floor(code/4))
  let level0 = on*(code - 2*floor(code/2))
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  tran $&step $&settle
  set run = $curplot
  setplot $keep
  let decision = {$run}.v(out)[length({$run}.time) - 1] gt half
  destroy $run
  if decision
    let code = code - weight
  end
  let weight = weight/2
end
let trim_code = code
print trim_code
let level4 = on*floor(code/16)
let level3 = on*(floor(code/8) - 2*floor(code/16))
let level2 = on*(floor(code/4) - 2*floor(code/8))
let level1 = on*(floor(code/2) - 2*floor(code/4))
let level0 = on*(code - 2*floor(code/2))
alter vtrim4 dc = $&level4
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0
alter vshort dc = $&off

* Trimmed offset around the inner and the outer tap
echo "comparator: trimmed offset search"
let offset_trimmed_mv = 0
let taps = vector(2)
let taps[0] = inner
let taps[1] = outer
let index = 0
while index lt 2
  if index eq 0
    alter vsel dc = $&on
  else
    alter vsel dc = $&off
  end
  let tap = taps[index]
  let low = tap - 8m
  let high = tap + 8m
  let count = 0
  while count < 9
    let middle = (low + high)/2
    let plus = common + middle/2
    let minus = common - middle/2
    alter @vpadp[pulse] = [ $&plus $&plus 10n 50p 50p 1 2 ]
    alter @vpadn[pulse] = [ $&minus $&minus 10n 50p 50p 1 2 ]
    tran $&step $&settle
    set run = $curplot
    setplot $keep
    let decision = {$run}.v(out)[length({$run}.time) - 1] gt half
    destroy $run
    if decision
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let offset_tap_mv = 1000*((low + high)/2 - tap)
  print offset_tap_mv
  let offset_trimmed_mv = max(offset_trimmed_mv, abs(offset_tap_mv))
  let index = index + 1
end
print offset_trimmed_mv

* Decision time from 1 mV, the outer tap approached from below
echo "comparator: decision time"
let before = (low + high)/2 - 1m
let after = (low + high)/2 + 1m
let plus = common + before/2
let minus = common - before/2
let plus_after = common + after/2
let minus_after = common - after/2
alter @vpadp[pulse] = [ $&plus $&plus_after 8.5n 50p 50p 1 2 ]
alter @vpadn[pulse] = [ $&minus $&minus_after 8.5n 50p 50p 1 2 ]
tran $&step $&settle
meas tran decision_delay trig v(clock) val=$threshold rise=3 targ v(out) val=$threshold rise=1 td=10n
set run = $curplot
setplot $keep
let decision_time_ns = 1e9*{$run}.decision_delay
destroy $run
print decision_time_ns

* Decisions 2 mV either side of the four level taps in both swap states
echo "comparator: level decisions"
let levels = vector(4)
let levels[0] = outer
let levels[1] = inner
let levels[2] = -inner
let levels[3] = -outer
let decision_errors = 0
let index = 0
while index lt 4
  if index eq 0 or index eq 3
    alter vsel dc = $&off
  else
    alter vsel dc = $&on
  end
  if index ge 2
    alter vneg dc = $&on
  else
    alter vneg dc = $&off
  end
  let side = -1
  while side le 1
    let target = levels[index] + side*2m
    let plus = common + target/2
    let minus = common - target/2
    alter @vpadp[pulse] = [ $&plus $&plus 10n 50p 50p 1 2 ]
    alter @vpadn[pulse] = [ $&minus $&minus 10n 50p 50p 1 2 ]
    let wrong = 0
    let swapped = 0
    while swapped le 1
      let level = on*swapped
      alter vswap dc = $&level
      tran $&step $&settle
      set run = $curplot
      setplot $keep
      let decision = {$run}.v(out)[length({$run}.time) - 1] gt half
      destroy $run
      let averaged = abs(decision - swapped)
      if averaged ne (side gt 0)
        let wrong = 1
      end
      let swapped = swapped + 1
    end
    let decision_errors = decision_errors + wrong
    let side = side + 2
  end
  let index = index + 1
end
print decision_errors
.endc
.end
