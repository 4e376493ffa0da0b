* Comparator offset, trim, trip points and settling

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tx_comparator.spice
.include ../circuits/tx_ladder.spice
.param vdd=1.8

* Supply
vsupply vdd 0 {vdd}

* Ladder references
* 50 ohm stands for the output impedance of the reference buffer that feeds the ladder.
vtop top_source 0 1.025
vbot bot_source 0 0.775
rtop top_source top 50
rbot bot_source bot 50
xladder top bot t1p t3p tc t3n t1n 0 tx_ladder

* Pads at the driver's Thevenin impedance, with pad and ESD capacitance
vpadp padp_source 0 pwl(0 0.9 1 0.9)
vpadn padn_source 0 pwl(0 0.9 1 0.9)
rpadp padp_source padp 25
rpadn padn_source padn 25
cpadp padp 0 200f
cpadn padn 0 200f

* Clock and controls from the logic, 50 ps edges through 50 ohm
vclock clock_source 0 pwl(0 0 1 0)
ven en_source 0 pwl(0 {vdd} 1 {vdd})
vsel sel_source 0 pwl(0 0 1 0)
vneg neg_source 0 pwl(0 0 1 0)
vswap swap_source 0 pwl(0 0 1 0)
vshort short_source 0 pwl(0 0 1 0)
vtrim4 trim4_source 0 pwl(0 {vdd} 1 {vdd})
vtrim3 trim3_source 0 pwl(0 0 1 0)
vtrim2 trim2_source 0 pwl(0 0 1 0)
vtrim1 trim1_source 0 pwl(0 0 1 0)
vtrim0 trim0_source 0 pwl(0 0 1 0)
rclock clock_source clock 50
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

* Skip the plain Newton attempt at each operating point, which never converges here and
* only delays the gmin stepping that does. KLU gives the same figures in less time.
.option noinit noopiter klu

* Model's part alone
* The lane program sets model_only, which leaves out the untrimmed offset and the decision
* time, because the model uses neither.
.param model_only = 0
.csparam model_only = {model_only}

* Mismatch sample
* On a mismatch sample the bench leaves out what no sampled row judges: the shorted-input
* offsets at codes 0 and 31, the common-mode gain, the decision time and the settling. The
* lane program's runs keep all that the model reads, on samples too.
.csparam mismatch_sample = {MC_MM_SWITCH}

.control
save v(vdd) v(t1p) v(t1n) v(t3p) v(t3n) v(tc) v(top_source) v(bot_source) v(padp) v(padn) v(out) v(clock) v(xcomparator.latch_p) v(xcomparator.latch_n) v(xcomparator.plate_p) v(xcomparator.plate_n) v(xcomparator.gate_p) v(xcomparator.gate_n)

* Read the taps
op
set run = $curplot
setplot new
set keep = $curplot
let supply = {$run}.v(vdd)
let outer = {$run}.v(t1p) - {$run}.v(t1n)
let inner = {$run}.v(t3p) - {$run}.v(t3n)
let common = {$run}.v(tc)
let top_level = {$run}.v(top_source)
let bottom_level = {$run}.v(bot_source)
destroy $run
let on = supply
let half = supply/2

* Timing
* A search of the logic's kind starts with a change of swap (or of short and the trim code in
* the trim search), waits 10 ns, the slowest corner's settling with margin and under the
* logic's 16 ns, and then clocks. Later steps change only the pads, which the logic does with
* a driver code and a wait of several word clocks, or only the trim code, which moves currents
* at the cascodes' sources alone, so they start from the operating point and clock at once, as
* do the searches for the trim table and the common-mode gain.
let step = 10p
let wait = 10n
let read = 2.4n
let slowest = 0
let change_time = 0.1n
let edge = 50p

* Searches
* A search of kind 0 bisects the pad difference around a tap, and kind 1 is the trim search.
* Taps are numbered 0 outer, 1 inner, 2 inner_neg, 3 outer_neg, and 4 for the ladder collapsed
* to its centre.
* Trip points are signed distances from the tap's own signed value (-tap with neg), so that
* swap low decides 1 above its trip point and swap high decides 1 below it.
let job_count = 15
let job_kind = vector(job_count)*0
let job_tap = vector(job_count)*0
let job_swap = vector(job_count)*0
let job_code = vector(job_count)*0
let job_cm = vector(job_count)*0
let job_low = vector(job_count)*0
let job_high = vector(job_count)*0
let job_steps = vector(job_count)*0
let job_trim = vector(job_count)*0
let job_result = vector(job_count)*0
let job_valid = vector(job_count)*0

* Untrimmed offset at the inner tap
let job_tap[0] = 1
let job_code[0] = 16

* Trim search
let job_kind[1] = 1
let job_steps[1] = 5

* Shorted-input offset at codes 0, 16 and 31
* With both references at the centre tap the reference carries no difference, so the pads' trip
* point is the offset that decides with the inputs shorted, signed so that out = step(-offset).
let job_tap[2] = 4
let job_tap[3] = 4
let job_code[3] = 16
let job_tap[4] = 4
let job_code[4] = 31

* Trip points of both swap states at the four taps, at the trim search's code
let index = 5
let tap = 0
while tap lt 4
  let swapped = 0
  while swapped le 1
    let job_tap[index] = tap
    let job_swap[index] = swapped
    let job_trim[index] = 1
    let index = index + 1
    let swapped = swapped + 1
  end
  let tap = tap + 1
end

* Common mode 20 mV below and above the centre tap, outer tap, swap low
let job_cm[13] = -20m
let job_trim[13] = 1
let job_cm[14] = 20m
let job_trim[14] = 1

* Search ranges
* Trip points are found over +-5 mV to 0.31 mV. A trip search that ends at the edge of that
* range is run again over +-40 mV, whose bisection reaches the same points on the same grid
* once it is inside +-5 mV. The untrimmed offset and the trim table span the trim range and
* the device offset on top of it, so they search +-64 mV, to 0.5 mV.
let index = 0
while index lt job_count
  if job_kind[index] eq 0
    let job_low[index] = -5m
    let job_high[index] = 5m
    let job_steps[index] = 5
  end
  let index = index + 1
end
let index = 0
while index lt 5
  if job_kind[index] eq 0
    let job_low[index] = -64m
    let job_high[index] = 64m
    let job_steps[index] = 8
  end
  let index = index + 1
end

* Searches a sample leaves out
let sample_only = (mismatch_sample ne 0) and (model_only eq 0)
let job_run = vector(job_count)*0 + 1
if sample_only
  echo "comparator: mismatch sample, trim table ends, common-mode gain, decision time and settling left out"
  let job_run[2] = 0
  let job_run[4] = 0
  let job_run[13] = 0
  let job_run[14] = 0
end

let trim_code = 16
let failures = 0
let previous_code = 0
let job = 0
if model_only
  let job = 1
end
while job lt job_count
  if job_run[job] eq 0
    let job = job + 1
    continue
  end
  let kind = job_kind[job]
  let tap_index = job_tap[job]
  let swapped = job_swap[job]
  let cm = job_cm[job]
  let code = job_code[job]
  if job_trim[job]
    let code = trim_code
  end
  if job eq 0
    echo "comparator: untrimmed offset at the inner tap, code 16"
  end
  if job eq 1
    echo "comparator: trim search with the inputs shorted"
  end
  if (job eq 2) or ((job eq 3) and (job_run[2] eq 0))
    echo "comparator: shorted-input offset at codes 0, 16 and 31"
  end
  if job eq 5
    echo "comparator: trip points of both swap states at the four taps"
  end
  if job eq 13
    echo "comparator: common-mode gain at the outer tap"
  end

  * Tap of the search
  let selected = 0
  let negative = 0
  let tap_value = 0
  if tap_index eq 0
    let tap_value = outer
  end
  if tap_index eq 1
    let selected = 1
    let tap_value = inner
  end
  if tap_index eq 2
    let selected = 1
    let negative = 1
    let tap_value = -inner
  end
  if tap_index eq 3
    let negative = 1
    let tap_value = -outer
  end
  let shorted = 0
  if kind eq 1
    let shorted = 1
    let selected = 1
  end

  * Ladder collapsed to its centre for the shorted-input offset
  if tap_index eq 4
    let selected = 1
    alter vtop dc = $&common
    alter vbot dc = $&common
  else
    alter vtop dc = $&top_level
    alter vbot dc = $&bottom_level
  end

  * Common-mode gain searches close to the known trip point, 0.06 mV at the end
  if cm ne 0
    let job_low[job] = job_result[5] - 2m
    let job_high[job] = job_result[5] + 2m
    let job_steps[job] = 6
  end

  * Swap-high trip near the mirror of the swap-low one
  * The two states' trip points lie either side of their mean, which trim puts within a
  * millivolt or so of the tap, so the swap-high search spans +-2.5 mV about minus the swap-low
  * result, on the grid of the +-5 mV search, and goes to +-40 mV at an edge as that one does.
  if (job ge 6) and (job le 12) and (swapped eq 1) and (job_steps[job] eq 5)
    if job_valid[job - 1]
      let centre = -job_result[job - 1] - 0.15625m
      let job_low[job] = centre - 2.5m
      let job_high[job] = centre + 2.5m
      let job_steps[job] = 4
    end
  end

  let low = job_low[job]
  let high = job_high[job]
  let search_code = 0
  let weight = 16
  let valid = 1
  let count = 0
  while count lt job_steps[job]

    * Trial input and controls
    let middle = (low + high)/2
    let difference = tap_value + middle
    if kind eq 1
      let difference = 0
      let code = search_code + weight
    end
    let plus = common + cm + difference/2
    let minus = common + cm - difference/2
    let first = (count eq 0) and (cm eq 0) and (tap_index ne 4)
    let changed = first
    let swap_before = swapped
    let short_before = shorted
    let code_before = code
    if first and (kind eq 0)
      let swap_before = 1 - swapped
    end
    if first and (kind eq 1)
      let code_before = previous_code
      let short_before = 0
    end
    let clock_time = 0.05n
    if changed
      let clock_time = change_time + wait
    end
    let stop_time = clock_time + read
    let switch_time = change_time + edge
    let clock_edge = clock_time + edge

    * Sources
    alter @vpadp[pwl] = [ 0 $&plus 1 $&plus ]
    alter @vpadn[pwl] = [ 0 $&minus 1 $&minus ]
    alter @vclock[pwl] = [ 0 0 $&clock_time 0 $&clock_edge $&on ]
    let level = on*selected
    alter @vsel[pwl] = [ 0 $&level 1 $&level ]
    let level = on*negative
    alter @vneg[pwl] = [ 0 $&level 1 $&level ]
    let level_before = on*swap_before
    let level = on*swapped
    alter @vswap[pwl] = [ 0 $&level_before $&change_time $&level_before $&switch_time $&level ]
    let level_before = on*short_before
    let level = on*shorted
    alter @vshort[pwl] = [ 0 $&level_before $&change_time $&level_before $&switch_time $&level ]
    let bit = 4
    let unit = 16
    while bit ge 0
      let level_before = on*(floor(code_before/unit) - 2*floor(code_before/(2*unit)))
      let level = on*(floor(code/unit) - 2*floor(code/(2*unit)))
      if bit eq 4
        alter @vtrim4[pwl] = [ 0 $&level_before $&change_time $&level_before $&switch_time $&level ]
      end
      if bit eq 3
        alter @vtrim3[pwl] = [ 0 $&level_before $&change_time $&level_before $&switch_time $&level ]
      end
      if bit eq 2
        alter @vtrim2[pwl] = [ 0 $&level_before $&change_time $&level_before $&switch_time $&level ]
      end
      if bit eq 1
        alter @vtrim1[pwl] = [ 0 $&level_before $&change_time $&level_before $&switch_time $&level ]
      end
      if bit eq 0
        alter @vtrim0[pwl] = [ 0 $&level_before $&change_time $&level_before $&switch_time $&level ]
      end
      let bit = bit - 1
      let unit = unit/2
    end

    * Decision, tried again with 4 ns to resolve if it is not clean in time
    let attempt = 0
    let clean_decision = 0
    while (attempt lt 2) and (clean_decision eq 0)
      if attempt eq 1
        let stop_time = clock_time + 4n
      end
      tran $&step $&stop_time 0 $&step
      set run = $curplot
      setplot $keep
      let last = length({$run}.time) - 1
      let out_level = {$run}.v(out)[last]
      let latch_p_low = {$run}.v(xcomparator.latch_p)[last] lt half
      let latch_n_low = {$run}.v(xcomparator.latch_n)[last] lt half
      let resolved = (({$run}.v(xcomparator.latch_p) lt half) or ({$run}.v(xcomparator.latch_n) lt half)) and ({$run}.time gt clock_time)
      let resolve_time = vecmin({$run}.time*resolved + 1*(1 - resolved)) - clock_time
      destroy $run
      let decision = out_level gt half
      let clean = abs(out_level - half) gt 0.3*on
      let fired = latch_p_low ne latch_n_low
      let agrees = decision eq latch_p_low
      let clean_decision = clean and fired and agrees
      let attempt = attempt + 1
    end
    if clean_decision eq 0
      echo "comparator: FAILED, no clean decision in search $&job step $&count"
      let valid = 0
      let failures = failures + 1
    else

      * Read later trials 0.6 ns after the slowest latch seen in time so far
      if attempt eq 1
        let slowest = max(slowest, resolve_time)
        let read = slowest + 0.6n
      end
    end

    * Next step
    if kind eq 1
      let previous_code = code
      if decision eq 0
        let search_code = code
      end
      let weight = weight/2
    else
      let above = decision ne swapped
      if above
        let high = middle
      else
        let low = middle
      end
    end
    let count = count + 1
  end

  * Result, a bisection that ends at its range edge gives none
  let again = 0
  if kind eq 1
    let trim_code = search_code
    let job_result[job] = search_code
  else
    let job_result[job] = (low + high)/2
    if (low eq job_low[job]) or (high eq job_high[job])
      if (job ge 5) and (job le 12) and (job_steps[job] le 5)
        echo "comparator: search $&job reached the edge of its range, again over +-40 mV"
        let job_low[job] = -40m
        let job_high[job] = 40m
        let job_steps[job] = 8
        let again = 1
      else
        echo "comparator: FAILED, search $&job ended at the edge of its range"
        let valid = 0
        let failures = failures + 1
      end
    end
  end
  let job_valid[job] = valid
  if again eq 0
    let job = job + 1
  end
end
alter vtop dc = $&top_level
alter vbot dc = $&bottom_level

* Figures of the searches
let offset_untrimmed_mv = 1000*abs(job_result[0])
let offset_code0_mv = 1000*job_result[2]
let offset_code16_mv = 1000*job_result[3]
let offset_code31_mv = 1000*job_result[4]
let offset_signed_mv = offset_code16_mv
let trim_reach_mv = min(abs(offset_code0_mv), abs(offset_code31_mv))
let trip_outer_low_mv = 1000*job_result[5]
let trip_outer_high_mv = 1000*job_result[6]
let trip_inner_low_mv = 1000*job_result[7]
let trip_inner_high_mv = 1000*job_result[8]
let trip_inner_neg_low_mv = 1000*job_result[9]
let trip_inner_neg_high_mv = 1000*job_result[10]
let trip_outer_neg_low_mv = 1000*job_result[11]
let trip_outer_neg_high_mv = 1000*job_result[12]

* Averaged comparison
* A tap's averaged trip point is the mean of its two states' trip points. The comparison 2 mV
* above the tap is wrong if that mean lies at or above +2 mV, and the one 2 mV below if it lies
* at or below -2 mV.
let offset_trimmed_mv = 0
let offset_single_state_mv = 0
let decision_errors = 0
let trips_valid = 1
let tap = 0
while tap lt 4
  let state_low = job_result[5 + 2*tap]
  let state_high = job_result[6 + 2*tap]
  let trips_valid = trips_valid and job_valid[5 + 2*tap] and job_valid[6 + 2*tap]
  let mean = (state_low + state_high)/2
  let offset_trimmed_mv = max(offset_trimmed_mv, 1000*abs(mean))
  let offset_single_state_mv = max(offset_single_state_mv, 1000*max(abs(state_low), abs(state_high)))
  if mean ge 2m
    let decision_errors = decision_errors + 1
  end
  if mean le -2m
    let decision_errors = decision_errors + 1
  end
  let tap = tap + 1
end

* Common-mode gain
* g is the relative change of the pad difference at the outer trip point per volt of pad
* common mode against tc, with the sign of x = Vpad (1 + g dVcm) - Vref.
let trip_minus = outer + job_result[13]
let trip_plus = outer + job_result[14]
let common_mode_gain_per_v = (trip_minus - trip_plus)/(0.5*(trip_plus + trip_minus)*40m)
let gain_valid = job_valid[13] and job_valid[14] and job_valid[5]

* Decision time from 1 mV
* The first clock leaves the output low 10 mV under the outer trip point, and the second
* clock decides 1 mV over it.
let time_valid = 0
if (model_only eq 0) and (sample_only eq 0)
  echo "comparator: decision time from 1 mV"
  let before = outer + job_result[5] - 10m
  let after = outer + job_result[5] + 1m
  let plus = common + before/2
  let minus = common - before/2
  let plus_after = common + after/2
  let minus_after = common - after/2
  let first_clock = 0.2n
  let first_fall = 3.2n
  let pad_time = 3.3n
  let second_clock = pad_time + wait
  let stop_time = second_clock + 3n
  let t1 = first_clock + edge
  let t2 = first_fall + edge
  let t3 = pad_time + edge
  let t4 = second_clock + edge
  alter @vclock[pwl] = [ 0 0 $&first_clock 0 $&t1 $&on $&first_fall $&on $&t2 0 $&second_clock 0 $&t4 $&on ]
  alter @vpadp[pwl] = [ 0 $&plus $&pad_time $&plus $&t3 $&plus_after ]
  alter @vpadn[pwl] = [ 0 $&minus $&pad_time $&minus $&t3 $&minus_after ]
  alter @vsel[pwl] = [ 0 0 1 0 ]
  alter @vneg[pwl] = [ 0 0 1 0 ]
  alter @vswap[pwl] = [ 0 0 1 0 ]
  alter @vshort[pwl] = [ 0 0 1 0 ]
  tran $&step $&stop_time 0 $&step
  set run = $curplot
  setplot $keep
  let clock_high = {$run}.v(clock) gt half
  let out_high = {$run}.v(out) gt half
  let later = {$run}.time gt (second_clock - 0.1n)
  let earlier = ({$run}.time gt (first_fall + 1n)) and ({$run}.time lt second_clock)
  let clock_cross = vecmin({$run}.time*(clock_high and later) + 1*(1 - (clock_high and later)))
  let out_cross = vecmin({$run}.time*(out_high and later) + 1*(1 - (out_high and later)))
  let low_before = vecmax(out_high and earlier) eq 0
  destroy $run
  let time_valid = (clock_cross lt 1) and (out_cross lt 1) and low_before and job_valid[5]
  let decision_time_ns = 1e9*(out_cross - clock_cross)
  if time_valid eq 0
    echo "comparator: FAILED, the output did not fall and rise again around the outer trip point"
    let failures = failures + 1
  end
end

* Settling of each input path
* A reference path closes when the clock falls, and the centre path when short is set at that
* edge, on plates that the pads held at the other end of 0.70 to 1.10 V during the clock's high
* phase. Its settling time is the last time the sampled difference (plate minus gate on the p
* side, less the same on the n side) lies over 0.1 mV from its value at the operating point of
* that setting. The pad path closes when the clock rises, on plates held at the farthest taps,
* and settles when the plate difference is within 0.1 mV of the pad difference. The window
* of 12 ns lies inside the logic's wait of 16 ns.
if sample_only eq 0
  echo "comparator: settling of each input path"
end
let window = 12n
let high_time = 1.5n
let path_settle = vector(6)*0
let path_valid = vector(6)*0
alter @vtrim4[pwl] = [ 0 $&on 1 $&on ]
alter @vtrim3[pwl] = [ 0 0 1 0 ]
alter @vtrim2[pwl] = [ 0 0 1 0 ]
alter @vtrim1[pwl] = [ 0 0 1 0 ]
alter @vtrim0[pwl] = [ 0 0 1 0 ]
alter @vswap[pwl] = [ 0 0 1 0 ]
let path = 0
if sample_only
  let path = 6
end
while path lt 6

  * Path 0 the pads, 1 outer, 2 outer_neg, 3 inner, 4 inner_neg, 5 centre
  let selected = 0
  let negative = 0
  let shorted = 0
  let pad_plus = 0.70
  let pad_minus = 1.10
  if path eq 0
    let negative = 1
    let pad_plus = 1.10
    let pad_minus = 0.70
  end
  if path eq 2
    let pad_plus = 1.10
    let pad_minus = 0.70
    let negative = 1
  end
  if path eq 3
    let selected = 1
  end
  if path eq 4
    let pad_plus = 1.10
    let pad_minus = 0.70
    let selected = 1
    let negative = 1
  end
  if path eq 5
    let shorted = 1
  end
  let level = on*selected
  alter @vsel[pwl] = [ 0 $&level 1 $&level ]
  let level = on*negative
  alter @vneg[pwl] = [ 0 $&level 1 $&level ]
  let level_short = on*shorted
  alter @vshort[pwl] = [ 0 $&level_short 1 $&level_short ]
  alter @vpadp[pwl] = [ 0 $&pad_plus 1 $&pad_plus ]
  alter @vpadn[pwl] = [ 0 $&pad_minus 1 $&pad_minus ]
  alter @vclock[pwl] = [ 0 0 1 0 ]

  * Final value at the operating point
  op
  set run = $curplot
  setplot $keep
  if path eq 0
    let final = {$run}.v(padp) - {$run}.v(padn)
  else
    let final = {$run}.v(xcomparator.plate_p) - {$run}.v(xcomparator.gate_p) - {$run}.v(xcomparator.plate_n) + {$run}.v(xcomparator.gate_n)
  end
  destroy $run

  * Clock edges
  let rise = change_time
  let rise_end = rise + edge
  let fall = rise + high_time
  let fall_end = fall + edge
  if path eq 0
    let start = rise
    alter @vclock[pwl] = [ 0 0 $&rise 0 $&rise_end $&on ]
  else
    let start = fall
    alter @vclock[pwl] = [ 0 0 $&rise 0 $&rise_end $&on $&fall $&on $&fall_end 0 ]
    alter @vshort[pwl] = [ 0 0 $&fall 0 $&fall_end $&level_short ]
  end
  let stop_time = start + window
  tran $&step $&stop_time 0 $&step
  set run = $curplot
  setplot $keep
  if path eq 0
    let sampled = {$run}.v(xcomparator.plate_p) - {$run}.v(xcomparator.plate_n)
  else
    let sampled = {$run}.v(xcomparator.plate_p) - {$run}.v(xcomparator.gate_p) - {$run}.v(xcomparator.plate_n) + {$run}.v(xcomparator.gate_n)
  end
  let away = (abs(sampled - final) gt 0.1m) and ({$run}.time ge start)
  let last_away = vecmax({$run}.time*away)
  let last = length({$run}.time) - 1
  let ended_away = away[last]
  let moved = vecmax(away)
  destroy $run
  let path_settle[path] = 1e9*(last_away - start)
  let path_valid[path] = (ended_away eq 0) and (moved eq 1)
  if path_valid[path] eq 0
    echo "comparator: FAILED, input path $&path did not settle to 0.1 mV within its window"
    let failures = failures + 1
  end
  let path = path + 1
end
let settle_pad_ns = path_settle[0]
let settle_outer_ns = path_settle[1]
let settle_outer_neg_ns = path_settle[2]
let settle_inner_ns = path_settle[3]
let settle_inner_neg_ns = path_settle[4]
let settle_short_ns = path_settle[5]
let settle_worst_ns = vecmax(path_settle)
let settle_valid = vecmin(path_valid)

* Figures
* A figure whose measurement failed is left out, and its row then fails.
echo "comparator: figures"
if job_valid[0]
  print offset_untrimmed_mv
end
print trim_code
if job_valid[2]
  print offset_code0_mv
end
if job_valid[3]
  print offset_code16_mv
  print offset_signed_mv
end
if job_valid[4]
  print offset_code31_mv
end
if job_valid[2] and job_valid[4]
  print trim_reach_mv
end
if job_valid[5]
  print trip_outer_low_mv
end
if job_valid[6]
  print trip_outer_high_mv
end
if job_valid[7]
  print trip_inner_low_mv
end
if job_valid[8]
  print trip_inner_high_mv
end
if job_valid[9]
  print trip_inner_neg_low_mv
end
if job_valid[10]
  print trip_inner_neg_high_mv
end
if job_valid[11]
  print trip_outer_neg_low_mv
end
if job_valid[12]
  print trip_outer_neg_high_mv
end
if trips_valid
  print offset_trimmed_mv
  echo "offset_single_state_mv, largest single-state distance, no row"
  print offset_single_state_mv
  print decision_errors
end
if gain_valid
  print common_mode_gain_per_v
end
if time_valid
  print decision_time_ns
end
if path_valid[0]
  print settle_pad_ns
end
if path_valid[1]
  print settle_outer_ns
end
if path_valid[2]
  print settle_outer_neg_ns
end
if path_valid[3]
  print settle_inner_ns
end
if path_valid[4]
  print settle_inner_neg_ns
end
if path_valid[5]
  print settle_short_ns
end
if settle_valid
  print settle_worst_ns
end
if failures gt 0
  echo "comparator: FAILED, $&failures measurements gave no figure"
  quit 1
end
echo "comparator: done"
.endc
.end
