* Serializer walking-one bench

.include ../circuits/tx_serializer.spice

* Logic output delay after CK250 rises
* The routed logic's delays come from flow/tx_logic.sh. A deck has no corner name, so
* the supply picks the delay: the later of the two slow corners' at 1.71 V, the fast
* corner's at 1.89 V and the typical one at 1.8 V.
* A positive tco_forced replaces it, for the latch muxes' window (make latch-window).
.include ../flow/tx_logic_delays.spice
.param tco_forced = 0
.param tco_flow = {vdd < 1.75 ? max(tco_ss_hot, tco_ss_cold) : (vdd > 1.85 ? tco_ff_cold : tco_tt)}
.param tco = {tco_forced > 0 ? tco_forced : tco_flow}

* Time base
* The first CK250 rising edge starts at t_edge. Every clock has 50 ps edges and 50 % duty
* at mid-swing.
.param t_edge = 1n
.param t_data = {t_edge + tco - 25p}

* Board supplies, package and the IP's decoupling
* vser and vdrv are the board's ideal sources. The serializer and predrivers reach theirs
* through one pair of supply and ground pins, the output stage through another, and tx_decap
* decouples them as in tx_lane.
* No comparator sits on the third array here, so it joins the output stage's domain. Alone on
* its package, or tied to the board's source, it stopped KLU at the first time steps at ss_hot
* and ss_cold.
vser board_ser 0 {vdd}
vdrv board_drv 0 {vdd}
.include package.spice
xpackage_ser board_ser 0 vdd_ser vss_ser bench_package
xpackage_drv board_drv 0 vdd_drv vss_drv bench_package
xdecap vdd_ser vss_ser vdd_drv vss_drv vdd_drv vss_drv tx_decap

* Clocks through 50 ohm
vck250 ck250_src 0 pulse(0 {vdd} {t_edge} 50p 50p {2n - 50p} 4n)
vp0 p0_src 0 pulse(0 {vdd} {t_edge} 50p 50p {1n - 50p} 2n)
vp90 p90_src 0 pulse(0 {vdd} {t_edge + 0.5n} 50p 50p {1n - 50p} 2n)
vp180 p180_src 0 pulse(0 {vdd} {t_edge + 1n} 50p 50p {1n - 50p} 2n)
vp270 p270_src 0 pulse(0 {vdd} {t_edge + 1.5n} 50p 50p {1n - 50p} 2n)
rck250 ck250_src ck250 50
rp0 p0_src p0 50
rp90 p90_src p90 50
rp180 p180_src p180 50
rp270 p270_src p270 50

* Walking one
* Input i is high for CK250 cycle i + 2 alone, so cycles 0 and 1 flush the latches and
* cycles 18 and 19 send zeros.
vdm0 dm0_src 0 pulse(0 {vdd} {t_data + 8n} 100p 100p {4n - 100p} 1)
vdm1 dm1_src 0 pulse(0 {vdd} {t_data + 12n} 100p 100p {4n - 100p} 1)
vdm2 dm2_src 0 pulse(0 {vdd} {t_data + 16n} 100p 100p {4n - 100p} 1)
vdm3 dm3_src 0 pulse(0 {vdd} {t_data + 20n} 100p 100p {4n - 100p} 1)
vdm4 dm4_src 0 pulse(0 {vdd} {t_data + 24n} 100p 100p {4n - 100p} 1)
vdm5 dm5_src 0 pulse(0 {vdd} {t_data + 28n} 100p 100p {4n - 100p} 1)
vdm6 dm6_src 0 pulse(0 {vdd} {t_data + 32n} 100p 100p {4n - 100p} 1)
vdm7 dm7_src 0 pulse(0 {vdd} {t_data + 36n} 100p 100p {4n - 100p} 1)
vdl0 dl0_src 0 pulse(0 {vdd} {t_data + 40n} 100p 100p {4n - 100p} 1)
vdl1 dl1_src 0 pulse(0 {vdd} {t_data + 44n} 100p 100p {4n - 100p} 1)
vdl2 dl2_src 0 pulse(0 {vdd} {t_data + 48n} 100p 100p {4n - 100p} 1)
vdl3 dl3_src 0 pulse(0 {vdd} {t_data + 52n} 100p 100p {4n - 100p} 1)
vdl4 dl4_src 0 pulse(0 {vdd} {t_data + 56n} 100p 100p {4n - 100p} 1)
vdl5 dl5_src 0 pulse(0 {vdd} {t_data + 60n} 100p 100p {4n - 100p} 1)
vdl6 dl6_src 0 pulse(0 {vdd} {t_data + 64n} 100p 100p {4n - 100p} 1)
vdl7 dl7_src 0 pulse(0 {vdd} {t_data + 68n} 100p 100p {4n - 100p} 1)

* Flop output resistance
rdm0 dm0_src dm0 1k
rdm1 dm1_src dm1 1k
rdm2 dm2_src dm2 1k
rdm3 dm3_src dm3 1k
rdm4 dm4_src dm4 1k
rdm5 dm5_src dm5 1k
rdm6 dm6_src dm6 1k
rdm7 dm7_src dm7 1k
rdl0 dl0_src dl0 1k
rdl1 dl1_src dl1 1k
rdl2 dl2_src dl2 1k
rdl3 dl3_src dl3 1k
rdl4 dl4_src dl4 1k
rdl5 dl5_src dl5 1k
rdl6 dl6_src dl6 1k
rdl7 dl7_src dl7 1k

* Serializer
xser dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ ck250 p0 p90 p180 p270 qm qmb ql qlb vdd_ser vss_ser tx_serializer

* Predrivers, two in parallel on the MSB bridge
xpre_m0 qm qmb pa_m pb_m na_m nb_m vdd_ser vss_ser tx_predriver
xpre_m1 qm qmb pa_m pb_m na_m nb_m vdd_ser vss_ser tx_predriver
xpre_l ql qlb pa_l pb_l na_l nb_l vdd_ser vss_ser tx_predriver

* Output stage at trim code 16, enabled
xdrv pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
+ vdd_drv vss_drv vss_drv vss_drv vss_drv vdd_drv vss_drv vss_drv vss_drv vss_drv
+ vdd_drv iref tc padp padn vdd_drv vss_drv tx_driver
.include bench_iref.spice
xiref iref vdd_drv bench_iref
vtc tc 0 0.9

* Pads and differential load
cpadp padp 0 200f
cpadn padn 0 200f
rload padp padn 100

* KLU takes a quarter off the run with the same figures
.option klu

.control
echo "walking one through 16 inputs, 82 ns"
tran 1p 82n 0 20p

* Resample on a 1 ps grid
linearize v(padp) v(padn) v(vdd_ser) v(vss_ser) v(vdd_drv) v(vss_drv) v(ck250) v(ck250_src)
+ v(xser.ck) v(xser.ckb) v(xser.p0_buf) v(xser.p90_buf) v(xser.p180_buf) v(xser.p270_buf)
+ v(xser.sm0) v(xser.sm1) v(xser.sm2) v(xser.sm3) v(xser.sl0) v(xser.sl1) v(xser.sl2) v(xser.sl3)
+ v(xser.xmux_m.r2) v(xser.xmux_m.r3) v(xser.xmux_l.r2) v(xser.xmux_l.r3)
+ v(qm) v(qmb) v(ql) v(qlb)
let dt = time[1] - time[0]
let t_start = time[0]
let half = v(vdd_ser)[0] / 2
let low = 0.1 * v(vdd_ser)[0]
let high = 0.9 * v(vdd_ser)[0]
let diff = v(padp) - v(padn)

* Find the time base at the bench source
let ia = 0
let ib = floor(3e-9 / dt)
let seg = v(ck250_src)[$&ia,$&ib]
let t_base = t_start + mean(seg lt half) * length(seg) * dt
echo "time base: first CK250 edge at $&t_base s"

* Outer negative level from cycle 1, which sends zeros
* A level too small to read counts every bit read as out of place.
let ia = floor((t_base + 8.5e-9 - t_start) / dt)
let v_outer = diff[$&ia]
echo "outer level: $&v_outer V"
let order_errors = 0
if v_outer gt -0.05
  echo "error: outer level too small to read"
  let order_errors = 288
end

* Latency of the first one bit, MSB bit 0 in UI 16
* The centre of its pulse sets the fixed latency and every other bit is read against it, so
* only a shift of all 16 bits together can pass as latency.
let t_window = t_base + 2.5e-9 + 0.5e-9 * 16
let ia = floor((t_window - 0.2e-9 - t_start) / dt)
let ib = floor((t_window + 1.8e-9 - t_start) / dt)
let seg_time = time[$&ia,$&ib]
let above = v(qm)[$&ia,$&ib] gt half
let latency_mux = mean(seg_time * above) / (mean(above) + 1e-12) - t_window - 0.25e-9
let above = diff[$&ia,$&ib] gt (v_outer / 3)
let latency_pad = mean(seg_time * above) / (mean(above) + 1e-12) - t_window - 0.25e-9
let latency_mux_ps = latency_mux * 1e12
let latency_pad_ps = latency_pad * 1e12
echo "latency_mux_ps = $&latency_mux_ps"
echo "latency_pad_ps = $&latency_pad_ps"

* Read every UI of cycles 1 to 18 at its centre
echo "reading 144 UIs at the pads"
let read_margin = 1
let thr_low = 2 * v_outer / 3
let thr_high = -2 * v_outer / 3
let ui = 8
while ui lt 152
  let cycle = floor(ui / 8)
  let bit = ui - 8 * cycle
  let input = cycle - 2
  let want_msb = (input eq bit)
  let want_lsb = (input eq bit + 8)
  let t_read = t_base + 2.5e-9 + 0.5e-9 * ui + 0.25e-9 + latency_pad
  let ia = floor((t_read - t_start) / dt + 0.5)
  let sample = diff[$&ia]
  let level = (sample gt thr_low) + (sample gt 0) + (sample gt thr_high)
  let distance = abs(sample - thr_low)
  if abs(sample) lt distance
    let distance = abs(sample)
  end
  if abs(sample - thr_high) lt distance
    let distance = abs(sample - thr_high)
  end
  if distance lt read_margin
    let read_margin = distance
  end
  let got_msb = (level ge 2)
  let got_lsb = (level eq 1) + (level eq 3)
  let wrong = (got_msb ne want_msb) + (got_lsb ne want_lsb)
  if wrong gt 0
    echo "UI $&ui: level $&level, expected MSB $&want_msb LSB $&want_lsb"
  end
  let order_errors = order_errors + wrong
  let ui = ui + 1
end
echo "order_errors = $&order_errors"
let read_margin_mv = read_margin * 1e3
echo "read_margin_mv = $&read_margin_mv"

* Window margins of both 4:1 muxes
* Window k opens when P(k+90) rises and closes when P(k) falls. Each input may change only
* in the gap between two of its windows, and the walking one changes each input 4 times.
echo "measuring window margins"
let margin = 1e-6
let changes = 0
let k = 0
while k lt 4
  set open = xser.p90_buf
  set close = xser.p0_buf
  if k eq 1
    set open = xser.p180_buf
    set close = xser.p90_buf
  end
  if k eq 2
    set open = xser.p270_buf
    set close = xser.p180_buf
  end
  if k eq 3
    set open = xser.p0_buf
    set close = xser.p270_buf
  end
  set node_m = xser.sm0
  set node_l = xser.sl0
  if k eq 1
    set node_m = xser.sm1
    set node_l = xser.sl1
  end
  if k eq 2
    set node_m = xser.xmux_m.r2
    set node_l = xser.xmux_l.r2
  end
  if k eq 3
    set node_m = xser.xmux_m.r3
    set node_l = xser.xmux_l.r3
  end
  let t_close_last = 0
  let n = 2
  while n lt 39
    let t_nominal = t_base + 0.5e-9 * (k + 1) + 2e-9 * n
    let ia = floor((t_nominal - 0.2e-9 - t_start) / dt)
    let ib = floor((t_nominal + 0.6e-9 - t_start) / dt)
    let t_open = t_nominal - 0.2e-9 + mean(v($open)[$&ia,$&ib] lt half) * (ib - ia + 1) * dt
    let ia = floor((t_nominal + 0.3e-9 - t_start) / dt)
    let ib = floor((t_nominal + 1.1e-9 - t_start) / dt)
    let t_close = t_nominal + 0.3e-9 + mean(v($close)[$&ia,$&ib] gt half) * (ib - ia + 1) * dt
    foreach node $node_m $node_l
      if n gt 2
        let ia = floor((t_close_last - t_start) / dt)
        let ib = floor((t_open - t_start) / dt)
        let state_a = v($node)[$&ia] gt half
        let state_b = v($node)[$&ib] gt half
        if state_a ne state_b
          let seg = v($node)[$&ia,$&ib] gt half
          let t_change = t_close_last + mean(seg eq state_a) * (ib - ia + 1) * dt
          let before = t_open - t_change
          let after = t_change - t_close_last
          if before lt margin
            let margin = before
          end
          if after lt margin
            let margin = after
          end
          let changes = changes + 1
        end
      end
      let ia = floor((t_open - t_start) / dt)
      let ib = floor((t_close - t_start) / dt)
      let state_a = v($node)[$&ia] gt half
      let seg = v($node)[$&ia,$&ib] gt half
      let inside = mean(seg ne state_a) * (ib - ia + 1) * dt
      if inside gt 0
        echo "input $&k of $node changes inside window $&n"
        let t_change = t_close - inside
        let violation = -1 * (t_change - t_open)
        if (t_close - t_change) lt (t_change - t_open)
          let violation = -1 * (t_close - t_change)
        end
        if violation lt margin
          let margin = violation
        end
        let changes = changes + 1
      end
    end
    let t_close_last = t_close
    let n = n + 1
  end
  let k = k + 1
end
if changes ne 32
  echo "error: expected 32 input changes, found $&changes"
  let margin = -0.5e-9
end
let window_margin_ps = margin * 1e12
echo "window_margin_ps = $&window_margin_ps"

* Latch mux delay from the CK250 edge at the serializer input
echo "measuring latch mux delay and clock edges"
let latch_delay = 0
let m = 4
while m lt 39
  let t_nominal = t_base + 2e-9 * m
  let ia = floor((t_nominal - 0.2e-9 - t_start) / dt)
  let ib = floor((t_nominal + 0.3e-9 - t_start) / dt)
  let seg = v(ck250)[$&ia,$&ib] gt half
  let state_a = v(ck250)[$&ia] gt half
  let t_edge = t_nominal - 0.2e-9 + mean(seg eq state_a) * (ib - ia + 1) * dt
  let ia = floor((t_edge - t_start) / dt)
  let ib = floor((t_edge + 1.5e-9 - t_start) / dt)
  foreach node xser.sm0 xser.sm1 xser.sm2 xser.sm3 xser.sl0 xser.sl1 xser.sl2 xser.sl3
    let state_a = v($node)[$&ia] gt half
    let state_b = v($node)[$&ib] gt half
    if state_a ne state_b
      let seg = v($node)[$&ia,$&ib] gt half
      let delay = mean(seg eq state_a) * (ib - ia + 1) * dt
      if delay gt latch_delay
        let latch_delay = delay
      end
    end
  end
  let m = m + 1
end
let latch_delay_ps = latch_delay * 1e12
echo "latch_delay_ps = $&latch_delay_ps"

* Clock buffer edges, 10 to 90 %, late in the run
let clock_edge = 0
let index = 0
foreach node xser.ck xser.ckb xser.p0_buf xser.p90_buf xser.p180_buf xser.p270_buf
  let t_first = t_base + 72e-9
  let t_second = t_first + 2e-9
  if index ge 2
    let t_first = t_base + 72e-9 + 0.5e-9 * (index - 2)
    let t_second = t_first + 1e-9
  end
  let ia = floor((t_first - 0.1e-9 - t_start) / dt)
  let ib = floor((t_first + 0.6e-9 - t_start) / dt)
  let seg = v($node)[$&ia,$&ib]
  let edge = mean((seg gt low) * (seg lt high)) * (ib - ia + 1) * dt
  if edge gt clock_edge
    let clock_edge = edge
  end
  let ia = floor((t_second - 0.1e-9 - t_start) / dt)
  let ib = floor((t_second + 0.6e-9 - t_start) / dt)
  let seg = v($node)[$&ia,$&ib]
  let edge = mean((seg gt low) * (seg lt high)) * (ib - ia + 1) * dt
  if edge gt clock_edge
    let clock_edge = edge
  end
  let index = index + 1
end
let clock_edge_ps = clock_edge * 1e12
echo "clock_edge_ps = $&clock_edge_ps"

* Output pulses at the 4:1 muxes, width and true to complement skew
echo "measuring 4:1 output pulses"
let width_min = 1
let width_max = 0
let skew = 0
let input = 0
while input lt 16
  let ui = 8 * (input + 2) + input - 8 * floor(input / 8)
  let t_rise_nominal = t_base + 2.5e-9 + 0.5e-9 * ui + latency_mux
  set true = qm
  set comp = qmb
  if input ge 8
    set true = ql
    set comp = qlb
  end
  let ia = floor((t_rise_nominal - 0.2e-9 - t_start) / dt)
  let ib = floor((t_rise_nominal + 0.2e-9 - t_start) / dt)
  let t_rise = mean(v($true)[$&ia,$&ib] lt half) * (ib - ia + 1) * dt
  let t_rise_comp = mean(v($comp)[$&ia,$&ib] gt half) * (ib - ia + 1) * dt
  let ia = floor((t_rise_nominal + 0.3e-9 - t_start) / dt)
  let ib = floor((t_rise_nominal + 0.7e-9 - t_start) / dt)
  let t_fall = 0.5e-9 + mean(v($true)[$&ia,$&ib] gt half) * (ib - ia + 1) * dt
  let t_fall_comp = 0.5e-9 + mean(v($comp)[$&ia,$&ib] lt half) * (ib - ia + 1) * dt
  let width = t_fall - t_rise
  if width lt width_min
    let width_min = width
  end
  if width gt width_max
    let width_max = width
  end
  if abs(t_rise - t_rise_comp) gt skew
    let skew = abs(t_rise - t_rise_comp)
  end
  if abs(t_fall - t_fall_comp) gt skew
    let skew = abs(t_fall - t_fall_comp)
  end
  let input = input + 1
end
let pulse_width_min_ps = width_min * 1e12
let pulse_width_max_ps = width_max * 1e12
let output_skew_ps = skew * 1e12
echo "pulse_width_min_ps = $&pulse_width_min_ps"
echo "pulse_width_max_ps = $&pulse_width_max_ps"
echo "output_skew_ps = $&output_skew_ps"

* Local supplies inside the package, from the first data bit on
let ia = floor((t_base + 8e-9 - t_start) / dt)
let ib = length(time) - 1
foreach domain ser drv
  let local = v(vdd_$domain)[$&ia,$&ib] - v(vss_$domain)[$&ia,$&ib]
  let local_mean = mean(local)
  let ripple = max(vecmax(local) - local_mean, local_mean - vecmin(local)) * 1e3
  echo "supply ripple of domain $domain: $&ripple mV"
end
.endc

.end
