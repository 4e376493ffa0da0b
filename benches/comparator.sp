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
vtrim4 trim4_source 0 pulse({vdd} {vdd} 8.5n 50p 50p 1 2)
vtrim3 trim3_source 0 pulse(0 0 8.5n 50p 50p 1 2)
vtrim2 trim2_source 0 pulse(0 0 8.5n 50p 50p 1 2)
vtrim1 trim1_source 0 pulse(0 0 8.5n 50p 50p 1 2)
vtrim0 trim0_source 0 pulse(0 0 8.5n 50p 50p 1 2)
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
let outer = op1.outer
let inner = op1.inner
let common = op1.common
let half = supply/2
let on = supply
let off = 0
set threshold = "$&half"

* Three decisions a run, read at the end of the last
* The time step stays at 25 ps, because longer steps move the balance point by up to 5 mV.
let step = 25p
let settle = 13.9n

* Untrimmed offset around the inner tap at code 16
echo "comparator: untrimmed offset search"
alter vsel dc = $&on
let low = inner - 40m
let high = inner + 40m
let count = 0
while count lt 11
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
let offset_untrimmed_mv = 1000*abs((low + high)/2 - inner)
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
  alter @vtrim4[pulse] = [ $&level4 $&level4 8.5n 50p 50p 1 2 ]
  alter @vtrim3[pulse] = [ $&level3 $&level3 8.5n 50p 50p 1 2 ]
  alter @vtrim2[pulse] = [ $&level2 $&level2 8.5n 50p 50p 1 2 ]
  alter @vtrim1[pulse] = [ $&level1 $&level1 8.5n 50p 50p 1 2 ]
  alter @vtrim0[pulse] = [ $&level0 $&level0 8.5n 50p 50p 1 2 ]
  tran $&step $&settle
  set run = $curplot
  setplot $keep
  let decision = {$run}.v(out)[length({$run}.time) - 1] gt half
  destroy $run
  if decision
    let code = code - weight
    let level4 = on*floor(code/16)
    let level3 = on*(floor(code/8) - 2*floor(code/16))
    let level2 = on*(floor(code/4) - 2*floor(code/8))
    let level1 = on*(floor(code/2) - 2*floor(code/4))
    let level0 = on*(code - 2*floor(code/2))
    alter @vtrim4[pulse] = [ $&level4 $&level4 8.5n 50p 50p 1 2 ]
    alter @vtrim3[pulse] = [ $&level3 $&level3 8.5n 50p 50p 1 2 ]
    alter @vtrim2[pulse] = [ $&level2 $&level2 8.5n 50p 50p 1 2 ]
    alter @vtrim1[pulse] = [ $&level1 $&level1 8.5n 50p 50p 1 2 ]
    alter @vtrim0[pulse] = [ $&level0 $&level0 8.5n 50p 50p 1 2 ]
  end
  let weight = weight/2
end
let trim_code = code
print trim_code
alter vshort dc = $&off

* Trimmed thresholds: inner tap, then the outer tap in both swap states
echo "comparator: trimmed offset search"
let thresholds = vector(3)
let index = 0
while index lt 3
  if index eq 0
    let tap = inner
    alter vsel dc = $&on
  else
    let tap = outer
    alter vsel dc = $&off
  end
  if index eq 2
    alter vswap dc = $&on
  end
  let low = tap - 8m
  let high = tap + 8m
  let count = 0
  while count lt 8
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
    if decision eq (index lt 2)
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let thresholds[index] = (low + high)/2
  let index = index + 1
end
alter vswap dc = $&off
let offset_trimmed_mv = 1000*abs(thresholds[0] - inner)
let offset_trimmed_outer_mv = 1000*abs(thresholds[1] - outer)
let averaged_error_outer_mv = 1000*abs((thresholds[1] + thresholds[2])/2 - outer)
print offset_trimmed_mv
print offset_trimmed_outer_mv
print averaged_error_outer_mv

* Decision time from 1 mV at the inner tap
* The pads hold 1 mV past the threshold, and two codes against it carry the first two
* decisions, so that the third one turns the output over; the gate filters would smear a
* step at the pads over 6 ns.
echo "comparator: decision time"
alter vsel dc = $&on
let toward = 1 - 2*(code ge 2)
let target = thresholds[0] - toward*1m
let plus = common + target/2
let minus = common - target/2
alter @vpadp[pulse] = [ $&plus $&plus 10n 50p 50p 1 2 ]
alter @vpadn[pulse] = [ $&minus $&minus 10n 50p 50p 1 2 ]
let before = code + 2*toward
let first4 = on*floor(before/16)
let first3 = on*(floor(before/8) - 2*floor(before/16))
let first2 = on*(floor(before/4) - 2*floor(before/8))
let first1 = on*(floor(before/2) - 2*floor(before/4))
let first0 = on*(before - 2*floor(before/2))
alter @vtrim4[pulse] = [ $&first4 $&level4 8.5n 50p 50p 1 2 ]
alter @vtrim3[pulse] = [ $&first3 $&level3 8.5n 50p 50p 1 2 ]
alter @vtrim2[pulse] = [ $&first2 $&level2 8.5n 50p 50p 1 2 ]
alter @vtrim1[pulse] = [ $&first1 $&level1 8.5n 50p 50p 1 2 ]
alter @vtrim0[pulse] = [ $&first0 $&level0 8.5n 50p 50p 1 2 ]
tran $&step $&settle
meas tran decision_delay trig v(clock) val=$threshold rise=3 targ v(out) val=$threshold cross=1 td=10n
set run = $curplot
setplot $keep
let decision_time_ns = 1e9*{$run}.decision_delay
destroy $run
print decision_time_ns
alter @vtrim4[pulse] = [ $&level4 $&level4 8.5n 50p 50p 1 2 ]
alter @vtrim3[pulse] = [ $&level3 $&level3 8.5n 50p 50p 1 2 ]
alter @vtrim2[pulse] = [ $&level2 $&level2 8.5n 50p 50p 1 2 ]
alter @vtrim1[pulse] = [ $&level1 $&level1 8.5n 50p 50p 1 2 ]
alter @vtrim0[pulse] = [ $&level0 $&level0 8.5n 50p 50p 1 2 ]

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
      if abs(decision - swapped) ne (side gt 0)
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
