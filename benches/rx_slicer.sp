* Receiver slicer thresholds, trim, decisions and sampling instant

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_slicer.spice
.include ../circuits/rx_vref.spice
.include ../circuits/rx_phase.spice
.include ../circuits/rx_clkbuf.spice
.param vdd=1.8
.param phase_code=0
.param table_only=0
.param link_targets=0
.param target_lower_low_mv=0 target_lower_high_mv=0
.param target_centre_low_mv=0 target_centre_high_mv=0
.param target_upper_low_mv=0 target_upper_high_mv=0

* Supply
vsupply vdd 0 {vdd}

* Receiver references
* 50 ohm stands for the output impedance of the reference buffer that feeds the ladder.
vtop top_source 0 1.025
vbot bot_source 0 0.775
rtop top_source top 50
rbot bot_source bot 50
xvref top bot tp tc tn 0 rx_vref

* Bench phases, 500 MHz from one time base, 50 ps edges through 50 ohm
vp0 p0_source 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vp90 p90_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vp180 p180_source 0 pulse(0 {vdd} 1.5n 50p 50p 0.95n 2n)
vp270 p270_source 0 pulse(0 {vdd} 2n 50p 50p 0.95n 2n)
rp0 p0_source p0 50
rp90 p90_source p90 50
rp180 p180_source p180 50
rp270 p270_source p270 50

* Phase code
.param code5 = {floor(phase_code/32) - 2*floor(phase_code/64)}
.param code4 = {floor(phase_code/16) - 2*floor(phase_code/32)}
.param code3 = {floor(phase_code/8) - 2*floor(phase_code/16)}
.param code2 = {floor(phase_code/4) - 2*floor(phase_code/8)}
.param code1 = {floor(phase_code/2) - 2*floor(phase_code/4)}
.param code0 = {phase_code - 2*floor(phase_code/2)}
vpc5 pc5_source 0 {vdd*code5}
vpc4 pc4_source 0 {vdd*code4}
vpc3 pc3_source 0 {vdd*code3}
vpc2 pc2_source 0 {vdd*code2}
vpc1 pc1_source 0 {vdd*code1}
vpc0 pc0_source 0 {vdd*code0}
rpc5 pc5_source pc5 50
rpc4 pc4_source pc4 50
rpc3 pc3_source pc3 50
rpc2 pc2_source pc2 50
rpc1 pc1_source pc1 50
rpc0 pc0_source pc0 50

* Phase interpolator and clock buffers
xphase p0 p90 p180 p270 pc5 pc4 pc3 pc2 pc1 pc0 q0 q90 q180 q270 vdd 0 rx_phase
xclkbuf0 q0 ck0 ckb0 vdd 0 rx_clkbuf
xclkbuf90 q90 ck90 ckb90 vdd 0 rx_clkbuf
xclkbuf180 q180 ck180 ckb180 vdd 0 rx_clkbuf
xclkbuf270 q270 ck270 ckb270 vdd 0 rx_clkbuf

* Clock loads
* ck0 carries the three slicers below and the demux's 5 fF. The other phases carry three
* slicers' clock inputs (about 19 fF each) and the demux's 5 fF as capacitors.
cdemux0 ck0 0 5f
cload90 ck90 0 62f
cload180 ck180 0 62f
cload270 ck270 0 62f

* Slicer inputs from the bench through 50 ohm, common mode 0.9 V
vlower_p lower_p_source 0 pwl(0 0.9 1 0.9)
vlower_n lower_n_source 0 pwl(0 0.9 1 0.9)
vcentre_p centre_p_source 0 pwl(0 0.9 1 0.9)
vcentre_n centre_n_source 0 pwl(0 0.9 1 0.9)
vupper_p upper_p_source 0 pwl(0 0.9 1 0.9)
vupper_n upper_n_source 0 pwl(0 0.9 1 0.9)
rlower_p lower_p_source lower_inp 50
rlower_n lower_n_source lower_inn 50
rcentre_p centre_p_source centre_inp 50
rcentre_n centre_n_source centre_inn 50
rupper_p upper_p_source upper_inp 50
rupper_n upper_n_source upper_inn 50

* Trim codes through 50 ohm
vlower_5 lower_5_source 0 pwl(0 0 1 0)
vlower_4 lower_4_source 0 pwl(0 0 1 0)
vlower_3 lower_3_source 0 pwl(0 0 1 0)
vlower_2 lower_2_source 0 pwl(0 0 1 0)
vlower_1 lower_1_source 0 pwl(0 0 1 0)
vlower_0 lower_0_source 0 pwl(0 0 1 0)
vcentre_5 centre_5_source 0 pwl(0 0 1 0)
vcentre_4 centre_4_source 0 pwl(0 0 1 0)
vcentre_3 centre_3_source 0 pwl(0 0 1 0)
vcentre_2 centre_2_source 0 pwl(0 0 1 0)
vcentre_1 centre_1_source 0 pwl(0 0 1 0)
vcentre_0 centre_0_source 0 pwl(0 0 1 0)
vupper_5 upper_5_source 0 pwl(0 0 1 0)
vupper_4 upper_4_source 0 pwl(0 0 1 0)
vupper_3 upper_3_source 0 pwl(0 0 1 0)
vupper_2 upper_2_source 0 pwl(0 0 1 0)
vupper_1 upper_1_source 0 pwl(0 0 1 0)
vupper_0 upper_0_source 0 pwl(0 0 1 0)
rlower_5 lower_5_source lower_5 50
rlower_4 lower_4_source lower_4 50
rlower_3 lower_3_source lower_3 50
rlower_2 lower_2_source lower_2 50
rlower_1 lower_1_source lower_1 50
rlower_0 lower_0_source lower_0 50
rcentre_5 centre_5_source centre_5 50
rcentre_4 centre_4_source centre_4 50
rcentre_3 centre_3_source centre_3 50
rcentre_2 centre_2_source centre_2 50
rcentre_1 centre_1_source centre_1 50
rcentre_0 centre_0_source centre_0 50
rupper_5 upper_5_source upper_5 50
rupper_4 upper_4_source upper_4 50
rupper_3 upper_3_source upper_3 50
rupper_2 upper_2_source upper_2 50
rupper_1 upper_1_source upper_1 50
rupper_0 upper_0_source upper_0 50

* Slicers of the three kinds on phase 0
xlower lower_inp lower_inn tn tp tc lower_5 lower_4 lower_3 lower_2 lower_1 lower_0 ck0 lower_q lower_qb vdd 0 rx_slicer
xcentre centre_inp centre_inn tc tc tc centre_5 centre_4 centre_3 centre_2 centre_1 centre_0 ck0 centre_q centre_qb vdd 0 rx_slicer
xupper upper_inp upper_inn tp tn tc upper_5 upper_4 upper_3 upper_2 upper_1 upper_0 ck0 upper_q upper_qb vdd 0 rx_slicer

* Demux inputs on q
xlower_load_n lower_load lower_q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlower_load_p lower_load lower_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcentre_load_n centre_load centre_q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcentre_load_p centre_load centre_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_load_n upper_load upper_q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupper_load_p upper_load upper_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_lower_q lower_q 0 10f
cwire_centre_q centre_q 0 10f
cwire_upper_q upper_q 0 10f

* Link program's part alone
* table_only leaves out the trim reach, the offset and the decisions, which the link program
* does not read.
.csparam table_only = {table_only}
.csparam link_targets = {link_targets}
.csparam target_lower_low = {target_lower_low_mv/1000}
.csparam target_lower_high = {target_lower_high_mv/1000}
.csparam target_centre_low = {target_centre_low_mv/1000}
.csparam target_centre_high = {target_centre_high_mv/1000}
.csparam target_upper_low = {target_upper_low_mv/1000}
.csparam target_upper_high = {target_upper_high_mv/1000}
.csparam phase_code = {phase_code}

* Mismatch sample
* On a mismatch sample the bench finds the centre slicer's threshold at code 32 alone, the
* one figure that a sampled row judges.
.csparam mismatch_sample = {MC_MM_SWITCH}

.control
save v(vdd) v(tp) v(tc) v(tn) v(p0) v(ck0) v(lower_q) v(centre_q) v(upper_q) v(centre_inp) v(centre_inn)

* Read the taps
op
set run = $curplot
setplot new
set keep = $curplot
let supply = {$run}.v(vdd)
let upper_target = {$run}.v(tp) - {$run}.v(tn)
destroy $run
let on = supply
let half = supply/2
let target = vector(3)*0
let target[0] = -upper_target
let target[2] = upper_target
let failures = 0

* Ranges whose codes are searched
* The bench searches about each kind's target, and the link program about the range of the
* eye middles that its slicers of that kind must reach, which it sets with link_targets.
let range_low = target
let range_high = target
if link_targets ne 0
  let range_low[0] = target_lower_low
  let range_high[0] = target_lower_high
  let range_low[1] = target_centre_low
  let range_high[1] = target_centre_high
  let range_low[2] = target_upper_low
  let range_high[2] = target_upper_high
end

* Timing
* Every run starts from the operating point, and the interpolator settles within two periods,
* so decisions start at the first ck0 edge after 4 ns and follow every 2 ns. Inputs and trim
* codes change 1 ns before their edge and q is read 50 ps before the next one.
let step = 50p
let edge = 50p
let period = 2n
let warm = 4n
let read = 1.95n

* Clock edges
* The p0 edge for the sampling instant is the first after 6 ns, and its ck0 edge the first one
* at least phase_code steps of 31.25 ps after that p0 edge, so the figure rises with the code.
* Search ck0 from the p0 edge found, not from 6 ns: a slow corner's ck0 edge of the p0 edge
* before falls between the two and would give the delay less one period.
echo "rx_slicer: clock edges"
let p0_start = 6n
tran $&step 12n 0 $&step
set run = $curplot
setplot $keep
let time_run = {$run}.time
let points = length(time_run)
let p0_high = {$run}.v(p0) gt half
let ck0_high = {$run}.v(ck0) gt half
let p0_wave = {$run}.v(p0)
let ck0_wave = {$run}.v(ck0)
destroy $run
let crossing = vector(3)
let crossing_from = vector(3)
let crossing_from[0] = p0_start
let crossing_from[1] = warm
let which = 0
while which lt 3
  if which eq 2
    let crossing_from[2] = crossing[0] + phase_code*31.25p
  end
  if which eq 0
    let high = p0_high
    let wave = p0_wave
  else
    let high = ck0_high
    let wave = ck0_wave
  end
  let after = time_run gt crossing_from[which]
  let low_time = vecmin(time_run*(after and not high) + 1*(1 - (after and not high)))
  let later = time_run gt low_time
  let index = mean(time_run le vecmin(time_run*(later and high) + 1*(1 - (later and high))))*points - 1
  if (low_time lt 1) and (index ge 1) and (index lt points)
    let before = index - 1
    let crossing[which] = time_run[before] + (half - wave[before])*(time_run[index] - time_run[before])/(wave[index] - wave[before])
  else
    echo "rx_slicer: FAILED, no rising clock crossing found"
    let failures = failures + 1
    let crossing[which] = 0
  end
  let which = which + 1
end
let p0_edge = crossing[0]
let first_edge = crossing[1]
let sampling_edge = crossing[2]
let clocks_valid = failures eq 0

* Searches
* A job bisects the differential input of one kind at one trim code. Anchors at codes 0, 16,
* 32, 48 and 63 search +-600 mV about the kind's target in 13 steps, so a slicer whose
* threshold pair is crossed still finds them at the far end of its trim. The other codes search +-8 mV about the line
* through their anchors in 6 steps, and again over +-64 mV in 9 steps if that ends at an edge,
* because the outer kinds' thresholds bend between anchors at the slow corners.
* Every search ends at 0.25 mV or finer, and one that ends at the edge of its last range gives
* no threshold. The bench searches the anchors and, for each kind, the codes whose line value
* lies within two and a half codes of its target, because its figures need no other code and
* every slot costs the interpolator's time. table_only searches every code, or with
* link_targets the codes about the given range of each kind.
let jobs = 192
let job_low = vector(jobs)*0
let job_high = vector(jobs)*0
let job_start_low = vector(jobs)*0
let job_start_high = vector(jobs)*0
let job_steps = vector(jobs)*0
let job_stage = vector(jobs)*0
let job_centre = vector(jobs)*0
let job_valid = vector(jobs)*0
let threshold = vector(jobs)*0
let slot_job = vector(jobs)*0
let anchors = vector(5)
let anchors[0] = 0
let anchors[1] = 16
let anchors[2] = 32
let anchors[3] = 48
let anchors[4] = 63
let stage = 0
if clocks_valid eq 0
  let stage = 3
end
while stage lt 3

  * Jobs of this stage
  let kind = 0
  while kind lt 3
    let code = 0
    while code lt 64
      let job = kind*64 + code
      let anchor = (code eq 0) or (code eq 16) or (code eq 32) or (code eq 48) or (code eq 63)
      let wanted = 1
      if mismatch_sample ne 0
        let wanted = (kind eq 1) and (code eq 32)
      end
      if (stage eq 0) and anchor and wanted
        let job_low[job] = target[kind] - 600m
        let job_high[job] = target[kind] + 600m
        let job_steps[job] = 13
        let job_stage[job] = 0
      end
      if (stage eq 1) and (anchor eq 0) and wanted
        let segment = floor(code/16)
        let code_below = 16*segment
        let code_above = 16*segment + 16
        if code_above gt 63
          let code_above = 63
        end
        let below_value = threshold[kind*64 + code_below]
        let above_value = threshold[kind*64 + code_above]
        let centre = below_value + (above_value - below_value)*(code - code_below)/(code_above - code_below)
        let slope = abs(above_value - below_value)/(code_above - code_below)
        if ((table_only eq 0) or (link_targets ne 0)) and ((centre lt range_low[kind] - 2.5*slope) or (centre gt range_high[kind] + 2.5*slope))
          let wanted = 0
        end
        let job_low[job] = centre - 8m
        let job_high[job] = centre + 8m
        let job_steps[job] = 6*wanted
        let job_stage[job] = wanted
        let job_centre[job] = centre
        let segment_valid = job_valid[kind*64 + code_below] and job_valid[kind*64 + code_above]
        if segment_valid eq 0
          let job_steps[job] = 0
        end
      end
      if (stage eq 2) and (job_stage[job] eq 1) and (job_valid[job] eq 0) and wanted
        let job_low[job] = job_centre[job] - 64m
        let job_high[job] = job_centre[job] + 64m
        let job_steps[job] = 9
        let job_stage[job] = 2
      end
      if job_steps[job] gt 0
        let job_start_low[job] = job_low[job]
        let job_start_high[job] = job_high[job]
      end
      let code = code + 1
    end
    let kind = kind + 1
  end

  * Batches, one bisection step of every open job in each
  let open = 1
  while open

    * Slots of each kind
    let slots = vector(3)*0
    let job = 0
    while job lt jobs
      if job_steps[job] gt 0
        let kind = floor(job/64)
        let slot_index = kind*64 + slots[kind]
        let slot_job[slot_index] = job
        let slots[kind] = slots[kind] + 1
      end
      let job = job + 1
    end
    let slot_count = vecmax(slots)
    if slot_count eq 0
      let open = 0
    else
      echo "rx_slicer: stage $&stage, batch of $&slot_count slots"

      * Sources of each kind, inputs first and then the six trim bits
      let length_pwl = 4*slot_count
      let stop_time = first_edge + slot_count*period
      let kind = 0
      while kind lt 3
        let wave_index = -1
        let weight = 0.5
        while wave_index lt 6
          let wave = vector(length_pwl)
          let slot = 0
          while slot lt slot_count
            let job = 0
            if slots[kind] gt 0
              let last_slot = slot
              if slot ge slots[kind]
                let last_slot = slots[kind] - 1
              end
              let job = slot_job[kind*64 + last_slot]
            end
            let value = (job_low[job] + job_high[job])/2
            let code = job - 64*floor(job/64)
            if slots[kind] eq 0
              let value = target[kind]
              let code = 32
            end
            let level = 0.9 + value/2
            if wave_index ge 0
              let level = on*(floor(code/weight) - 2*floor(code/(2*weight)))
            end
            let change = first_edge + slot*period - period/2
            let index = 4*slot - 2
            if slot eq 0
              let index = 0
              let change = 0
            end
            let wave[index] = change
            let wave[index + 1] = level
            if slot gt 0
              let wave[index + 1] = previous
              let wave[index + 2] = change + edge
              let wave[index + 3] = level
            end
            let previous = level
            let slot = slot + 1
          end
          let wave[length_pwl - 2] = stop_time + 1n
          let wave[length_pwl - 1] = wave[length_pwl - 3]
          if wave_index lt 0
            let wave_n = 1.8 - wave
            let wave_n[0] = 0
            let slot = 1
            while slot lt slot_count
              let wave_n[4*slot - 2] = wave[4*slot - 2]
              let wave_n[4*slot] = wave[4*slot]
              let slot = slot + 1
            end
            let wave_n[length_pwl - 2] = wave[length_pwl - 2]
          end
          if kind eq 0
            if wave_index eq -1
              alter @vlower_p[pwl] = wave
              alter @vlower_n[pwl] = wave_n
            end
            if wave_index eq 0
              alter @vlower_0[pwl] = wave
            end
            if wave_index eq 1
              alter @vlower_1[pwl] = wave
            end
            if wave_index eq 2
              alter @vlower_2[pwl] = wave
            end
            if wave_index eq 3
              alter @vlower_3[pwl] = wave
            end
            if wave_index eq 4
              alter @vlower_4[pwl] = wave
            end
            if wave_index eq 5
              alter @vlower_5[pwl] = wave
            end
          end
          if kind eq 1
            if wave_index eq -1
              alter @vcentre_p[pwl] = wave
              alter @vcentre_n[pwl] = wave_n
            end
            if wave_index eq 0
              alter @vcentre_0[pwl] = wave
            end
            if wave_index eq 1
              alter @vcentre_1[pwl] = wave
            end
            if wave_index eq 2
              alter @vcentre_2[pwl] = wave
            end
            if wave_index eq 3
              alter @vcentre_3[pwl] = wave
            end
            if wave_index eq 4
              alter @vcentre_4[pwl] = wave
            end
            if wave_index eq 5
              alter @vcentre_5[pwl] = wave
            end
          end
          if kind eq 2
            if wave_index eq -1
              alter @vupper_p[pwl] = wave
              alter @vupper_n[pwl] = wave_n
            end
            if wave_index eq 0
              alter @vupper_0[pwl] = wave
            end
            if wave_index eq 1
              alter @vupper_1[pwl] = wave
            end
            if wave_index eq 2
              alter @vupper_2[pwl] = wave
            end
            if wave_index eq 3
              alter @vupper_3[pwl] = wave
            end
            if wave_index eq 4
              alter @vupper_4[pwl] = wave
            end
            if wave_index eq 5
              alter @vupper_5[pwl] = wave
            end
          end
          let wave_index = wave_index + 1
          let weight = 2*weight
        end
        let kind = kind + 1
      end

      * Decisions
      tran $&step $&stop_time 0 $&step
      set run = $curplot
      setplot $keep
      let time_run = {$run}.time
      let points = length(time_run)
      let kind = 0
      while kind lt 3
        if kind eq 0
          let q_wave = {$run}.v(lower_q)
        end
        if kind eq 1
          let q_wave = {$run}.v(centre_q)
        end
        if kind eq 2
          let q_wave = {$run}.v(upper_q)
        end
        let slot = 0
        while slot lt slots[kind]
          let job = slot_job[kind*64 + slot]
          let read_time = first_edge + slot*period + read
          let index = mean(time_run lt read_time)*points
          let level = q_wave[index]
          let middle = (job_low[job] + job_high[job])/2
          if abs(level - half) lt 0.3*on
            echo "rx_slicer: FAILED, no clean decision in job $&job"
            let failures = failures + 1
            let job_steps[job] = 0
            let job_low[job] = job_start_low[job]
          else
            if level gt half
              let job_high[job] = middle
            else
              let job_low[job] = middle
            end
            let job_steps[job] = job_steps[job] - 1
            if job_steps[job] eq 0
              let threshold[job] = (job_low[job] + job_high[job])/2
              let job_valid[job] = (job_low[job] ne job_start_low[job]) and (job_high[job] ne job_start_high[job])
            end
          end
          let slot = slot + 1
        end
        let kind = kind + 1
      end
      destroy $run
    end
  end

  * Searches that ended at the edge of their full range
  let job = 0
  while job lt jobs
    if (job_stage[job] eq stage) and (stage ne 1) and (job_start_low[job] ne job_start_high[job]) and (job_valid[job] eq 0)
      echo "rx_slicer: FAILED, job $&job found no threshold inside its range"
      let failures = failures + 1
    end
    let job = job + 1
  end
  let stage = stage + 1
  if mismatch_sample ne 0
    let stage = 3
  end
end

* Trim figures
let centre_zero = threshold[64]
let centre_middle = threshold[96]
let centre_top = threshold[127]
let offset_signed_mv = 1000*centre_middle
let trim_reach_mv = 1000*min(abs(centre_zero - centre_middle), abs(centre_top - centre_middle))
let offset_valid = job_valid[96]
let reach_valid = job_valid[64] and job_valid[96] and job_valid[127]
* Searched jobs and reversals
* A bench run leaves most codes unsearched, so the table is whole when every searched job found
* its threshold, and reversals count backward steps between neighbouring searched codes.
let searched = job_start_low ne job_start_high
let table_valid = vecmin(job_valid + (1 - searched)) ge 1
let reversals = 0
let job = 1
while job lt jobs
  if (job - 64*floor(job/64)) gt 0
    if searched[job] and searched[job - 1]
      if threshold[job] lt threshold[job - 1]
        let reversals = reversals + 1
      end
    end
  end
  let job = job + 1
end

* Nearest codes
* Each kind's decisions and the sampling instant use the code whose threshold lies nearest
* that kind's target, among the codes whose threshold was found, so a table with gaps still
* gets its decisions judged.
let nearest = vector(3)*0
let kinds_found = 1
let kind = 0
while kind lt 3
  let best = 1
  let code = 0
  while code lt 64
    let distance = abs(threshold[kind*64 + code] - target[kind])
    if (distance lt best) and job_valid[kind*64 + code]
      let best = distance
      let nearest[kind] = code
    end
    let code = code + 1
  end
  if best eq 1
    let kinds_found = 0
  end
  if (nearest[kind] eq 0) or (nearest[kind] eq 63)
    echo "rx_slicer: kind $&kind has its nearest code at a rail, the trim cannot reach its target"
  end
  let kind = kind + 1
end

* Decisions 5 mV either side of each target
* Each kind decides -250 mV, target + 5 mV, +250 mV and target - 5 mV on four edges at its
* nearest code, so each 5 mV decision follows a full-scale decision of the other sign.
let decision_errors = 0
let decisions_valid = 0
let decision_time = vector(6)*0
if (table_only eq 0) and (mismatch_sample eq 0) and clocks_valid and kinds_found
  echo "rx_slicer: decisions 5 mV from each target"
  let slot_count = 4
  let length_pwl = 4*slot_count
  let stop_time = first_edge + slot_count*period
  let kind = 0
  while kind lt 3
    let sequence = vector(4)
    let sequence[0] = -250m
    let sequence[1] = target[kind] + 5m
    let sequence[2] = 250m
    let sequence[3] = target[kind] - 5m
    let wave = vector(length_pwl)
    let wave_n = vector(length_pwl)
    let slot = 0
    while slot lt slot_count
      let change = first_edge + slot*period - period/2
      let index = 4*slot - 2
      if slot eq 0
        let index = 0
        let change = 0
      end
      let level = 0.9 + sequence[slot]/2
      let wave[index] = change
      let wave[index + 1] = level
      if slot gt 0
        let wave[index + 1] = previous
        let wave[index + 2] = change + edge
        let wave[index + 3] = level
        let wave_n[index + 2] = change + edge
        let wave_n[index + 3] = 1.8 - level
      end
      let wave_n[index] = change
      let wave_n[index + 1] = 1.8 - wave[index + 1]
      let previous = level
      let slot = slot + 1
    end
    let wave[length_pwl - 2] = stop_time + 1n
    let wave[length_pwl - 1] = previous
    let wave_n[length_pwl - 2] = stop_time + 1n
    let wave_n[length_pwl - 1] = 1.8 - previous
    let code = nearest[kind]
    let levels = vector(6)
    let bit = 0
    let weight = 1
    while bit lt 6
      let levels[bit] = on*(floor(code/weight) - 2*floor(code/(2*weight)))
      let bit = bit + 1
      let weight = 2*weight
    end
    let level_0 = levels[0]
    let level_1 = levels[1]
    let level_2 = levels[2]
    let level_3 = levels[3]
    let level_4 = levels[4]
    let level_5 = levels[5]
    if kind eq 0
      alter @vlower_p[pwl] = wave
      alter @vlower_n[pwl] = wave_n
      alter @vlower_0[pwl] = [ 0 $&level_0 1 $&level_0 ]
      alter @vlower_1[pwl] = [ 0 $&level_1 1 $&level_1 ]
      alter @vlower_2[pwl] = [ 0 $&level_2 1 $&level_2 ]
      alter @vlower_3[pwl] = [ 0 $&level_3 1 $&level_3 ]
      alter @vlower_4[pwl] = [ 0 $&level_4 1 $&level_4 ]
      alter @vlower_5[pwl] = [ 0 $&level_5 1 $&level_5 ]
    end
    if kind eq 1
      alter @vcentre_p[pwl] = wave
      alter @vcentre_n[pwl] = wave_n
      alter @vcentre_0[pwl] = [ 0 $&level_0 1 $&level_0 ]
      alter @vcentre_1[pwl] = [ 0 $&level_1 1 $&level_1 ]
      alter @vcentre_2[pwl] = [ 0 $&level_2 1 $&level_2 ]
      alter @vcentre_3[pwl] = [ 0 $&level_3 1 $&level_3 ]
      alter @vcentre_4[pwl] = [ 0 $&level_4 1 $&level_4 ]
      alter @vcentre_5[pwl] = [ 0 $&level_5 1 $&level_5 ]
    end
    if kind eq 2
      alter @vupper_p[pwl] = wave
      alter @vupper_n[pwl] = wave_n
      alter @vupper_0[pwl] = [ 0 $&level_0 1 $&level_0 ]
      alter @vupper_1[pwl] = [ 0 $&level_1 1 $&level_1 ]
      alter @vupper_2[pwl] = [ 0 $&level_2 1 $&level_2 ]
      alter @vupper_3[pwl] = [ 0 $&level_3 1 $&level_3 ]
      alter @vupper_4[pwl] = [ 0 $&level_4 1 $&level_4 ]
      alter @vupper_5[pwl] = [ 0 $&level_5 1 $&level_5 ]
    end
    let kind = kind + 1
  end
  tran $&step $&stop_time 0 $&step
  set run = $curplot
  setplot $keep
  let time_run = {$run}.time
  let points = length(time_run)
  let ck0_wave = {$run}.v(ck0)
  let expected = vector(4)
  let expected[0] = 0
  let expected[1] = 1
  let expected[2] = 1
  let expected[3] = 0
  let decisions_valid = 1
  let kind = 0
  while kind lt 3
    if kind eq 0
      let q_wave = {$run}.v(lower_q)
    end
    if kind eq 1
      let q_wave = {$run}.v(centre_q)
    end
    if kind eq 2
      let q_wave = {$run}.v(upper_q)
    end
    let slot = 0
    while slot lt 4
      let edge_time = first_edge + slot*period
      let read_time = edge_time + read
      let index = mean(time_run lt read_time)*points
      let level = q_wave[index]
      if abs(level - half) lt 0.3*on
        echo "rx_slicer: FAILED, no clean decision of kind $&kind on edge $&slot"
        let failures = failures + 1
        let decisions_valid = 0
      end
      if (level gt half) ne expected[slot]
        let decision_errors = decision_errors + 1
      end

      * Decision time of the 5 mV decisions, ck0 to q at half the supply
      if (slot eq 1) or (slot eq 3)
        let after = time_run gt (edge_time - period/4)
        let clock_high = after and (ck0_wave gt half)
        let clock_index = mean(time_run le vecmin(time_run*clock_high + 1*(1 - clock_high)))*points - 1
        let clock_before = clock_index - 1
        let clock_time = time_run[clock_before] + (half - ck0_wave[clock_before])*(time_run[clock_index] - time_run[clock_before])/(ck0_wave[clock_index] - ck0_wave[clock_before])
        let moved = after and ((q_wave gt half) eq expected[slot])
        let q_index = mean(time_run le vecmin(time_run*moved + 1*(1 - moved)))*points - 1
        let q_before = q_index - 1
        let time_index = 2*kind + (slot - 1)/2
        let decision_time[time_index] = 1e12*period
        if (q_index ge 1) and (q_index lt points)
          let q_time = time_run[q_before] + (half - q_wave[q_before])*(time_run[q_index] - time_run[q_before])/(q_wave[q_index] - q_wave[q_before])
          let decision_time[time_index] = 1e12*(q_time - clock_time)
        end
      end
      let slot = slot + 1
    end
    let kind = kind + 1
  end
  destroy $run
end
let decision_time_lower_rise_ps = decision_time[0]
let decision_time_lower_fall_ps = decision_time[1]
let decision_time_centre_rise_ps = decision_time[2]
let decision_time_centre_fall_ps = decision_time[3]
let decision_time_upper_rise_ps = decision_time[4]
let decision_time_upper_fall_ps = decision_time[5]
let decision_time_ps = vecmax(decision_time)

* Sampling instant
* The centre slicer at its nearest code sees its input step from 67 mV below its threshold to
* 67 mV above, with a 50 ps edge. A step before the aperture is decided high at the sampling
* edge and one after it low, and a bisection of 10 steps over 1 ns finds the step time at
* which the decision flips. The figure is that time, taken where the pins cross the
* threshold, after the p0 edge.
let instant_valid = 0
if (mismatch_sample eq 0) and table_valid and clocks_valid
  echo "rx_slicer: sampling instant"
  let code = nearest[1]
  let centre_threshold = threshold[64 + code]
  let step_size = upper_target/2
  let below = 0.9 + (centre_threshold - step_size)/2
  let above = 0.9 + (centre_threshold + step_size)/2
  let below_n = 0.9 - (centre_threshold - step_size)/2
  let above_n = 0.9 - (centre_threshold + step_size)/2
  let bit = 0
  let weight = 1
  let levels = vector(6)
  while bit lt 6
    let levels[bit] = on*(floor(code/weight) - 2*floor(code/(2*weight)))
    let bit = bit + 1
    let weight = 2*weight
  end
  let level_0 = levels[0]
  let level_1 = levels[1]
  let level_2 = levels[2]
  let level_3 = levels[3]
  let level_4 = levels[4]
  let level_5 = levels[5]
  alter @vcentre_0[pwl] = [ 0 $&level_0 1 $&level_0 ]
  alter @vcentre_1[pwl] = [ 0 $&level_1 1 $&level_1 ]
  alter @vcentre_2[pwl] = [ 0 $&level_2 1 $&level_2 ]
  alter @vcentre_3[pwl] = [ 0 $&level_3 1 $&level_3 ]
  alter @vcentre_4[pwl] = [ 0 $&level_4 1 $&level_4 ]
  alter @vcentre_5[pwl] = [ 0 $&level_5 1 $&level_5 ]
  let early = sampling_edge - 0.6n
  let late = sampling_edge + 0.4n
  let stop_time = sampling_edge + read
  let lag = 0
  let lag_valid = 0
  let count = 0
  while count lt 10
    let middle = (early + late)/2
    let middle_end = middle + edge
    alter @vcentre_p[pwl] = [ 0 $&below $&middle $&below $&middle_end $&above ]
    alter @vcentre_n[pwl] = [ 0 $&below_n $&middle $&below_n $&middle_end $&above_n ]
    tran $&step $&stop_time 0 $&step
    set run = $curplot
    setplot $keep
    let time_run = {$run}.time
    let points = length(time_run)
    let q_wave = {$run}.v(centre_q)
    let difference = {$run}.v(centre_inp) - {$run}.v(centre_inn)
    destroy $run
    let level = q_wave[points - 1]
    if abs(level - half) lt 0.3*on
      echo "rx_slicer: FAILED, no clean decision in the sampling search"
      let failures = failures + 1
    end
    if level gt half
      let early = middle
    else
      let late = middle
    end

    * Pins' crossing after the step's start
    let crossed = difference gt centre_threshold
    let cross_index = mean(time_run le vecmin(time_run*crossed + 1*(1 - crossed)))*points - 1
    if (cross_index ge 1) and (cross_index lt points)
      let cross_before = cross_index - 1
      let cross_time = time_run[cross_before] + (centre_threshold - difference[cross_before])*(time_run[cross_index] - time_run[cross_before])/(difference[cross_index] - difference[cross_before])
      let lag = cross_time - middle
      let lag_valid = 1
    end
    let count = count + 1
  end
  let instant_valid = (early ne sampling_edge - 0.6n) and (late ne sampling_edge + 0.4n) and lag_valid
  if instant_valid eq 0
    echo "rx_slicer: FAILED, the sampling search ended at the edge of its range"
    let failures = failures + 1
  end
  let sampling_instant_ps = 1e12*((early + late)/2 + lag - p0_edge)
end

* Figures
* A figure whose measurement failed is left out, and its row then fails.
echo "rx_slicer: figures"
set suffix = "_mv"
if mismatch_sample eq 0
  echo "threshold resolution 0.25 mV"
  let kind = 0
  while kind lt 3
    let code = 0
    while code lt 64
      let job = kind*64 + code
      let value = 1000*threshold[job]
      if job_valid[job]
        if kind eq 0
          echo threshold_lower_code$&code$suffix = $&value
        end
        if kind eq 1
          echo threshold_centre_code$&code$suffix = $&value
        end
        if kind eq 2
          echo threshold_upper_code$&code$suffix = $&value
        end
      end
      let code = code + 1
    end
    let kind = kind + 1
  end
end
if instant_valid
  print sampling_instant_ps
end
if table_only eq 0
  if offset_valid
    print offset_signed_mv
  end
  if mismatch_sample eq 0
    if reach_valid
      print trim_reach_mv
    end
    if table_valid
      echo "reversals, threshold steps against the code, no row"
      print reversals
    end
    let nearest_lower_code = nearest[0]
    let nearest_centre_code = nearest[1]
    let nearest_upper_code = nearest[2]
    print nearest_lower_code
    print nearest_centre_code
    print nearest_upper_code
    if decisions_valid
      print decision_errors
      echo "decision times from 5 mV, no row"
      print decision_time_lower_rise_ps
      print decision_time_lower_fall_ps
      print decision_time_centre_rise_ps
      print decision_time_centre_fall_ps
      print decision_time_upper_rise_ps
      print decision_time_upper_fall_ps
      print decision_time_ps
    end
  end
end
if failures gt 0
  echo "rx_slicer: FAILED, $&failures measurements gave no figure"
  quit 1
end
echo "rx_slicer: done"
.endc
.end
