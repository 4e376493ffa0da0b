Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix that stands in the sources now. Figures in these notes come from
single-corner runs on the schematic, of the block's own bench or of a scratch
deck, made while the block was designed; those runs are not kept.

Output stage
------------

PMOS switch too narrow at 500 um
  pfet_01v8's threshold is about 1.0 V at ss_cold, so a 500 um switch carried
  only 1.8 mA at 0.1 V. The MSB switch is now 600 um with its well tied to the
  top node, and drops 0.13 V.

Top switches with their wells at vdd
  The body effect left a 300 um slice unable to carry 1.6 mA at ss_cold, with a
  drop of 0.83 V. The switch wells are tied to the top node.

Predriver skewed too far
  With the P gates crossing at 0.03 V and the N gates at 1.75 V, the switches'
  channel charge dumped into the top node, which dipped 287 mV. The skew is now
  milder, with crossings near 0.7 V and 1.6 V.

N gate chain skewed too little
  With the N gates crossing at 1.23 V at ss_cold, both NMOS switches were nearly
  off during a transition and the tail dipped 176 mV. The N chain's skew is
  stronger.

Top sources left the amplifier no range
  pfet_01v8 top sources at L 0.15 needed their gate at 0.57 V at ss_cold, on the
  amplifier's output floor, and the common mode took 124 ns to settle. The top
  sources are now lvt at L 0.35 with matched lvt amplifier loads, which puts the
  gate at 0.86 V.

Common mode slew-limited by the Miller capacitor
  With 5 pF and 116 uA the common mode rose only about 23 mV/ns. The capacitor
  is now 3.7 pF and the amplifier tail 150 uA, and ss_cold settles in 54 ns.

Amplifier tail in triode at ss_cold
  The tail's drain sat at 0.156 V. The input pair is widened from 10 to 20 um.

Wake bench started enabled
  ngspice takes a pulse source's dc value for the transient operating point, so
  the stage began enabled. The enable source has dc 0, and is altered to vdd
  before the loop-gain run.

Loop gain read wrong at low frequency
  Finite common-mode rejection puts the closed-loop tap response slightly above
  one at low frequency, so the phase of H/(1 - H) started at -180 degrees. The
  bench takes the wrapped phase at the crossover, which a direct loop break at
  the amplifier's input confirmed within 3.4 degrees.

Settling measured at a rail
  With the amplifier's inputs swapped (run on a copy of the schematic at tt,
  bench driver), the loop has the wrong sign and the common mode runs to 1.59 V,
  where it stays, so a settling time taken against the final value read 43 ns
  and passed. The wake and driver benches now give the settling time only when
  the final common mode lies within 60 mV of the reference tc, and otherwise
  print why there is no figure, which fails the row.

Output stage layout
-------------------

Figures in this section come from signoff's checks of the drawn sub-cells and
of tx_driver, and from single-corner runs of the extracted output stage.

Miller capacitor larger than the kit's MIM
  Magic's generator draws a cap_mim_m3_1 of at most 30 x 30 um, and the
  Miller capacitor was one 43 x 43 um device (3.7 pF). It is now two 30 x 30
  um units in parallel, 3.64 pF.

Dummy fingers left in the comparison
  The tail array's end dummies first had their gates on nbias. signoff's
  comparison drops only a dummy whose gate, source and drain share one net,
  so LVS saw 14 devices against 12. Every dummy now has all three on tail.

Tail straps over their current at code 31
  The tail cell's straps had been sized for the nominal tail current, but at
  code 31 a tail carries up to 2.22 mA. The tail bus then carried 0.74 mA/µm,
  the source buses of the fixed part and of the two largest segments 0.76 to
  0.78 mA/µm, the drain rail that two fixed switch rows share 1.48 mA/µm
  (0.89 mA in 0.6 µm of met1) and the vss rails that two rows share
  1.1 mA/µm. The tail bus is now doubled in met1 with a via array over its
  height, and the three source buses are 2.1, 0.75 and 0.4 µm wide and 0.2 µm
  apart. The drain rails of the fixed part and of the largest segment and
  every vss rail are strapped in met2, and the fixed tracks and tail rails are
  taller. With the bias drawn at 1 µm fingers a tail carries 2.15 to 2.16 mA
  at code 31, and no strap of the cell carries more than 0.62 mA/µm at any
  corner. The cell keeps its 30.3 x 33.7 µm.

Termination join narrow for the data current
  The met1 joining the termination's two inner heads was 2.0 µm tall and
  carried the data current, 2.7 mA at the nominal current (1.35 mA/µm) and up
  to 3.7 mA with the data held at code 31 (ss_hot). The common head's met1
  now reaches down over the resistor ends and up toward the en line, 5.77 µm
  in all, which gives 0.64 mA/µm at code 31 and 0.47 mA/µm at 2.7 mA. It
  stays in met1, because a met2 strap would join the head to ctap's met2
  beside the centre-tap via.

Bias fingers off the grid
  6.89 µm over 7 fingers is off the 5 nm grid, so the diode and its switch
  were first drawn with 0.98 µm fingers, and the mirror's current density
  differed from that of the tails' 1 µm fingers by about 2 %. Both devices
  are now seven 1 µm fingers in the schematic and in the layout, so a tail
  finger mirrors 100/7 µA (14.3 µA) by the finger count alone. The tail
  current is 1.6 % under the former schematic's and about 2 % under the
  former layout's, and the trim takes it up. On the train bench at tt the
  trained codes are 11 and 11 (9 and 8 before), with a far-end swing of
  479 mVppd and a level-mismatch ratio of 0.993. At code 31 a tail carries
  2.15 to 2.16 mA over the four corners, against 2.17 to 2.21 mA before.

Raw extraction too slow for the lane
  Magic writes every finger as a device of its own, 2,395 in place of the
  schematic's 159, and ngspice evaluates an nf instance once. On
  tx_driver_top alone a 100 ns transient took 74 s on the raw netlist against
  1.6 s with its fingers merged, and the average supply currents agreed within
  2 nA. The benches simulate Magic's extraction with the fingers of each
  device merged back into one nf instance and every capacitor kept
  (ribtx4_merge_fingers), which signoff checks against the schematic.

Centre-tap probe lost in the extraction
  The first extracted netlist named the centre-tap net by a generated name.
  signoff writes the wake bench's probe v(xdut.xcmfb.ctap) as xcmfb_ctap for a
  flattened layout, so the loop-gain run found no vector and gave no figure.
  The CMFB cell labels ctap, and the merge writes a sub-cell net's dot or
  slash as an underscore.

Via arrays sized by the pin labels
  The top level drops its vias inside the sub-cells' port labels, so a small
  label gave 4 via2 cuts for a bridge slice's 2.25 mA at full code, 0.56 mA a
  cut against the technology LEF's 0.48 mA at 90 C. The labels now cover the
  strap ends, and every via array on a current path carries at most a quarter
  of the LEF's figure (0.072 mA a via1 cut, 0.12 mA a via2 or via3 cut), as
  the straps do, to leave room for 125 C.

Serializer
----------

4:1 window delay depended on the window
  A four-high NAND merge gave UI widths of 372 to 487 ps at tt, because a window
  on a lower input had to charge the stack's inner nodes. The merge is now
  two-input NAND pairs and a NOR, each split into two half stacks with their
  inputs in opposite order, and the windows agree within 1 ps.

Rising and falling windows differed
  An odd stage count from the clock ports to the output made the opening and
  closing paths use different pull-ups and pull-downs, and UI widths ran from
  431 to 568 ps. An extra inverter makes the count even, and resized pull-ups
  and pull-downs hold the widths at 490 to 510 ps at every corner.

True and complement outputs 26 ps apart
  The pass gate in the complement path was undersized and fed from a slow node.
  It is now driven after the restoring inverter, with weak cross-coupled
  inverters on the middle nodes, and the skew is 9 ps or less.

Clock complement off by up to 34 ps
  The pass gate standing in for an inverter delay in tx_clkbuf was not scaled
  with its stages. It now is, and ck and ckb agree within 5 ps.

Latch-mux output late at ss
  The output was valid 264 ps after CK250 at ss, over the 250 ps budget,
  because the clock buffer was too weak for eight latch muxes. The buffer,
  select and output stages are larger, and the delay is 230 ps.

Serializer bench rejected a right order at ss_hot
  The first check required the 4:1 mux latency to be under one UI, but it is
  530 ps at ss_hot. The latency is now taken from the first bit's pulse centre.

Bench transient capped at 1 ps
  ``tran 1p`` also capped the internal step at 1 ps, and one corner took seven
  minutes. The bench gives a separate maximum step of 20 ps.

Comparator
----------

Comparator bench step too coarse
  The first comparator bench's 100 ps maximum step moved the comparator's
  balance point by up to 5 mV, which voided its runs at ss_cold and ff_cold and
  counted wrong decisions at tt and ss_hot. The bench now steps at 10 ps or
  less.

Transmission gates stopped near 1 V at ss_cold
  The input transmission gates measured 19.4 kOhm at 1.00 V at 1.71 V and
  -50 C behind 1 pF, so after a swap the gate still held the pad and both swap
  states decided alike. The input switching is rebuilt around 53 fF sampling
  capacitors with lvt PMOS switches, and every path settles to 0.1 mV within
  7.5 ns at ss_cold.

Inner taps too slow to recover
  With 10 pF on each inner tap the inner path took 34 ns to come within 0.1 mV
  at ss_cold, set by the ladder's 1.33 kOhm and the decoupling itself. The
  inner taps carry 0.5 pF, and the path settles in 7.5 ns.

Latch kick through unequal plate paths
  The latch's kick reached the input gates through plate paths of unequal
  resistance (the 1.025 V and 0.775 V taps), and a +5 mV input decided wrong.
  A preamplifier now stands between the plates and the latch.

Output latch remembered the last decision
  A NAND latch driven straight from the latch nodes loaded them unequally by
  its own state. Two-inverter buffers isolate it.

Unequal stage-node capacitance
  2 fF more on one preamplifier node turned a 3 mV input into the wrong
  decision. The trim sinks sit under the cascodes, with a dummy on the other
  side.

Mean offset from the swap timing
  Opening the tap switch just before the latch fired, with swap set, left a
  mean offset of about 1.7 mV at the outer taps. The reference is always
  tracked and the pads sampled, and swap crosses both pairs.

Charge split in the top-plate switch
  A PMOS in the top-plate switch moved the mean trip point by about 1 mV,
  because its charge split followed each plate's path resistance. The switch is
  an NMOS alone with a half-size dummy.

Trim search past its range on mismatch samples
  Two trim-table searches ran past plus or minus 40 mV on mismatch samples and
  gave no figure. The shorted-input search spans plus or minus 64 mV.

Preamplifier not recovered before firing
  The preamplifier was still recovering from the switching transient when the
  latch fired. An equalizer across the stage is released before the fire, and
  the clock-to-switch path is shorter.

Trim span narrow at ss_cold
  The offset at code 16 spreads with a sigma of about 8.4 mV on the mismatch
  samples at tt, while the trim spans about plus or minus 18 mV at ss_cold
  (24 mV at tt). A part beyond about two sigma would end calibration in
  cal_timeout at ss_cold, and mismatch samples ran at tt only, so no row saw
  it. Rows comparator_trim_reach, comparator_offset_sigma and
  comparator_offset_trimmed_cold now hold the reach at every corner and the
  samples at the cold corners.

  The preamplifier pair is now nfet_01v8 w=20 l=0.5 (10 um2 a device, a
  Pelgrom figure of about 1.5 mV for the pair), behind 102 fF sampling
  capacitors, with the StrongARM pair at w=6 l=0.2 and a trim sink of w=0.9
  l=2. The shorted-input offsets at codes 0 and 31 reach 28.25 mV at ss_cold,
  and the offset at code 16 spreads with a sigma of 3.57 mV on the 16 samples
  at tt (3.09 on 8 at ss_cold, 3.84 on 8 at ff_cold).

Trim too wide at three bias units
  A trim sink of three bias units with 7.1 by 7.1 um sampling capacitors
  reached 53.75 and 51.25 mV at tt, and a sink of w=1.25 reached 63.75 mV at
  ss_hot, the edge of the shorted-input search's plus or minus 64 mV, so the
  bench gave no figure. The sink is w=0.9 l=2, 28 to 42 mV over the corners.

Sampling capacitors too large for the pad path
  With 150 fF sampling capacitors and 6 um plate-switch PMOS the pad path had
  not settled when the latch fired at ss_cold: the mean trip was 1.41 mV off at
  every tap and the common-mode gain -0.179/V. The capacitors are 102 fF and the
  plate-switch PMOS 12 um, since its well moved from the pad side to vdd and
  its body effect grew.

Release switch too small for the larger gate node
  With 102 fF sampling capacitors the 4 um release switch left the reference
  paths unsettled in the bench's 9 ns window at ss_cold. It is 12 um with a
  6 um dummy, and the window is 12 ns against a 10 ns wait.

Inner taps slower than half of Wc
  With the larger sampling capacitors the inner path took 8.39 ns at ss_cold
  to come within 0.1 mV, more than half of Wc (16 ns). Wider tap switches
  (w=64) gave 8.56 ns, and a pulse joining the plates to the centre tap after
  each clock gave 8.49 ns for the inner path but slowed the outer one to 5.97,
  so neither is kept. The ladder's units are now 0.5 kOhm (w=2.82 l=3.2), which
  halves each tap's recovery time constant: 6.5 ns at ss_cold and 5.6 ns at
  ss_hot.

Comparator control-block comparison
  A ``>`` inside a control-block ``let`` is output redirection in ngspice, so
  the bench compares with ``gt``.

Comparator trim disturbed the reset level
  Static trim current lowered the drain's reset level by 10 mV a unit, with a
  13 mV jump from code 15 to 16. The trim node is fed from vdd in reset and
  joined to the drain only while evaluating.

Trim switches loaded the drain by code
  Switches on the drain changed its load with the code, about 30 mV for 1 fF.
  The trim devices switch at their gates instead, with pass switches scaled to
  each bit's weight so that the drain cannot pump the trim gates.

Pair gain mismatch at the outer taps
  With swap crossing both pairs, a gain mismatch between the signal pair and
  the reference pair put each swap state 4 to 6 mV off at the outer taps. Swap
  now exchanges the pad pair and the reference pair between the two device
  pairs, so the gain mismatch cancels in the averaged decision.

Lane program
------------

Slow operating points in the level sweeps
  Every operating point of the code sweeps fell back to gmin stepping, at about
  200 Newton iterations a point, because the node between an off trim-segment
  switch and its mirror device is held only by leakage. With the channel and
  the comparator in the deck (about 2,700 equations) a point took 1.5 s instead
  of 0.3 s. The sweeps (benches/train_levels.sp) put the channel's measured DC
  line resistance in place of the channel and leave the comparator out, both
  exact at DC, while benches/static_levels.sp still runs both whole.

Numerical ringing read as slow settling
  Trapezoidal integration at 1 to 2 ns steps put 0.1 to 0.3 mV of ringing on
  the levels of the code-step transient, which read as 148 ns of settling
  instead of 22 ns. benches/train_steps.sp integrates with Gear at 1 ns, which
  agrees with a trapezoidal run at 0.5 ns.

Deck parameters written as zero
  std::to_string wrote tco and stop as 0.000000, so the lane transient ran to
  0 s. Parameters are written with every significant digit.

Lane bench longer than its share of CI
  Run one deck after another, the lane's characterisation took about 550 CPU
  seconds before its 100 ns transient could start. The characterisation decks
  and the eye decks now run side by side with the decks that do not need
  their results, each ngspice on one thread, so the lane waits only for the
  comparator bench.

Whole CI run over its aim
  The CI run of the first trained lane took 2,288 s on 8 cores, over the
  30-minute aim, because each lane bench took 29 to 34 minutes by itself. Its
  100 ns transient costs 997 to 1,290 CPU seconds (2.5 to 3.2 CPU seconds a
  bit, against 1.5 to 2.0 in the first lane's CI run), and the comparator
  bench, about 190 to 250 CPU seconds under that load, runs again inside
  every train and lane run. Why the transient is slower than in the first
  lane was not found: a 12 ns run of the same deck with the earlier
  comparator took 82 CPU seconds against 69 with the present one. The decks
  now solve with KLU, the lane is 86 ns long and starts as soon as training
  gives the codes, the lane program runs only the comparator's model part, the
  level sweep converges with rshunt, and the train bench's decks run at a lower
  priority. The CI run on the extracted output stage took 1,723 s.

  With the logic's flow as a bench the CI run took 2,148 s. signoff started
  the flow only after the comparator's samples, though it is listed first in
  the configuration, so it began 1,155 s into the sign-off and ran its last
  313 s alone on four threads, and the planted faults took 285 s after it. The flow itself was cut from 1,027 s to 522 s (Logic flow). No further
  cut was made.

  With the margins (16 comparator samples at the cold corners, four train
  runs with the reference current moved, the package in every deck that holds
  the output stage or the serializer) the CI run took 2,578 s and then, with
  the ladder's units split into strips, 2,299 s. The package raised the lane's
  CPU seconds a simulated bit from 1.43 to 1.97 to 1.93 to 2.40. The
  comparator's mismatch samples now leave out the figures that no sampled row
  judges (46 to 94 s a sample in single runs, against 132 to 173 s), and the flow takes 747 s
  now that its timing repair no longer churns. No further cut was made.

Decks on the Sparse solver
  The run logs show that ngspice solved every deck with Sparse 1.3 unless the
  deck sets .option klu. On a 20 ns run of the lane deck at tt, KLU took 36 %
  less time with identical waveforms, and device bypass 30 % less again with
  the far end within 0.6 mV. The co-simulation's code models hold trtol at 1,
  and raising it to 7 moved far-end edges by up to 11 ps, so it stays at 1.

False operating point with device bypass
  In the CI run on the extracted output stage the lane at ff_cold lost 21 bits
  and its lowest symbol's common mode read 0.656 V. Its operating point had
  needed true gmin stepping, which with device bypass ended at padp = padn =
  0.345 V, a point that is no solution: the same deck's operating point without
  bypass, with KLU or with Sparse, is 0.776 and 1.022 V, and the transient
  spent its first 40 ns climbing back. The lane and window decks now use KLU
  without bypass.

Model eye above the lane at ff_cold
  On the extracted output stage at ff_cold the model's smallest eye was 73.8 mV
  against the transistor lane's 94.0 mV on the same 145 symbols, 21.5 % apart
  (10.6 % on the schematic). The model's three eyes were 103.6, 87.9 and 73.8
  mV against 95.3, 104.8 and 94.0 mV. Sampled at the lane's phase, the model's
  waveform sat 21.4 mV above the lane's on average, by 16.9 to 24.2 mV at the
  four levels. It was not a DC error, because both settle to the same static
  levels and the step deck starts exactly on the static outer level. A first
  attempt spaced the step deck's edges 20 ns apart instead of 10, so that each
  step starts from a settled far end. The model's eye fell to 69.0 mV, so the
  difference between the rising and falling steps is the stage's own, and the
  spacing stays at 10 ns.

  The offset came from the tails of the falling steps. With the falling shape
  kept for the first nanosecond after each edge and the rising shape after it,
  the model's mean offset is 1.2 mV and its eye 98.3 mV. With the rising shape
  for the first nanosecond and the falling shape after it, the offset stays at
  21.4 mV and the eye at 73.6 mV, and 15 mV of the offset comes from beyond 3
  ns. The deck steps each bridge with the other bridge low, so its falling
  steps end on an outer level and its rising steps on an inner one. With the
  other bridge high a step up ends on an outer level and is the mirror image
  of the deck's falling step. The model gave every step down the falling shape
  and every step up the rising one, so the slower tails all fell on steps down
  and lifted the waveform.

Step shape chosen by the level it ends on
  The model now gives a bridge step the deck's falling shape when it ends on
  an outer level (0 or 3) and the rising shape when it ends on an inner level,
  whatever its sign. Sampled at the lane's phase, the model's mean offset from
  the lane is 1.4 mV at ff_cold, 0.9 mV at tt, 1.6 mV at ss_cold and 0.5 mV at
  ss_hot, against 21.4, 13.1, 9.3 and 12.1 mV before. On the extracted output
  stage the model's eye is 93.2 mV against the lane's 94.0 mV at ff_cold (0.9
  %, was 21.5 %), 93.7 mV against 89.3 mV at tt (4.9 %, was 11.1 %) and 99.4
  mV against 93.2 mV at ss_cold (6.6 %, was 0.6 %). The widths are 1.3 %, 2.4
  % and 0.9 % apart. At ss_hot, with the model's arithmetic applied to the
  files of the signoff run before the change, whose lane and steps the change
  does not touch, the eye is 92.4 mV against 85.7 mV (7.8 %, was 2.5 %).

Step table of every transition
  The step deck was lengthened to 100 ns with a second part that steps each
  bridge with the other bridge high (1 to 3, 3 to 2, 2 to 3 and 3 to 1 at 60,
  70, 80 and 90 ns, after an LSB rise at 50 ns), and the model took each
  step's shape from its own transition. The table bears out the mirror image.
  At ff_cold, 1.5 ns after their edges the steps that end on an outer level
  had reached 0.854 to 0.874 of their value at 9.5 ns, and those that end on
  an inner level 0.885 to 0.896. In a lane run at ff_cold the model's eye was
  96.8 mV (3.0 %, width 2.9 %). With the lengthened deck run alone at the
  other corners on the lanes of the signoff run before the change, it was
  101.8 mV at tt (14.0 %), 104.4 mV at ss_cold (12.0 %) and 97.4 mV at ss_hot
  (13.7 %). Every corner was met, but the model was further from the lane at
  every corner than with the shape chosen by the level a step ends on, and
  the deck took 54.6 CPU s instead of 39.3 at ff_cold. Each step but the
  first starts 10 ns after the previous edge, 1.5 to 9.3 mV from its static
  level at ff_cold, and carries that tail. Why the measured table does worse
  than the mirror image of the first four steps was not found. The table was
  reverted.

Level sweep stopped on a floating node
  With the most significant segment drawn open (the planted fault), its source
  node floats, and the level sweep at ff_cold stopped at one point with
  "timestep too small" after KLU's gmin stepping failed, so the fault's run
  gave no figure and was not counted as caught. Without the fault the same
  sweep's dynamic gmin stepping failed at 48 of 257 points, and it took 416
  CPU s. With
  1 Tohm from every node to ground (.option rshunt) every point converges in
  dynamic gmin stepping: 110 CPU s at ff_cold and 62 at tt, with the levels,
  codes and ratios unchanged to the last printed digit, and the fault's sweep
  completes.

Comparator clocked too soon after swap
  The search first clocked the comparator 0.3 ns after swap changed, with a
  0.45 ns reset phase. The swap-high decision repeated the swap-low one and
  every level read as on its tap. The decisions now keep the comparator's 2 ns
  reset phase and leave 1.5 ns between the swap change and the next decision.
  Which of the two mattered was not separated.

Swap-high decisions stuck after a comparator revision
  A revision of tx_comparator that put a 3 kOhm and 2 pF filter (about 7 ns)
  behind each input gate, against mismatch, made the swap-high decision in the
  training fixture repeat the swap-low one for levels 13 mV from their tap,
  because the fixture clocks the comparator 1.5 ns after swap changes. Every
  level read as on its tap and the search railed at codes 0 and 31 at tt. The
  comparator and ladder went back to the version without filters, which keeps
  1 pF holding capacitors on the gates and settles in about 0.4 ns. The
  filtered version needed a wait of about 40 ns after each swap, sel or neg
  change, which the fixture did not give.

Training trials capped at 5 ps steps
  A print step of 5 ps also capped the internal step, and one decision took 18
  s. The trials use a 50 ps step, with the same decisions, in 4.7 s.

Supplies and package
--------------------

Figures in this section come from single-corner runs of the wake, serializer
and lane benches with the package in place (1 nH and 0.2 Ohm a pin), the
output stage extracted.

Each domain bounced whole against the board
  With 1 nF on the serializer's domain and 1 nF on the output stage's, and
  nothing between them, each local supply held (7.3 and 0.14 mV) but each
  domain moved as a whole against the board at ss_cold: vss_ser -167 to
  +147 mV and vss_drv 96 mV, the tail excursion 144.5 mV and the pads' common
  mode 0.752 to 1.001 V. The predrivers' gate charge enters the output stage
  and returns through both domains' pins, about 1 nH against the switches'
  gates, ringing near 5 GHz. 200 pF arrays from each domain's supply to the
  other's ground cut the bounce to 41 mV, the excursion to 108 mV and the
  common mode to 0.814 to 0.948 V. The output stage's own array was then cut
  to 200 pF (excursion 103.8 mV).

Comparator domain ringing on every pad edge
  Without decoupling on the comparator's domain the lane at tt gave a supply
  ripple of 43.3 mV, that idle domain ringing at about 5 GHz on every pad
  edge. A 200 pF array brings it to 0.06 mV and the lane's figure to 9.28 mV.

Serializer deck stopped on the comparator's array
  With the comparator's array alone on its package pins the serializer deck
  (KLU) stopped at its first step at ss_hot and ss_cold (timestep too small,
  singular at that array's drain). rshunt cured ss_hot only, and tying the
  array to the board's source failed too. In that bench alone, which holds no
  comparator, the array sits on the output stage's pins.

Lane deck stopped at ff_cold
  With the package the lane deck stopped at ff_cold with a timestep too small
  at 0.107 ns. It holds every node to ground through 1 TOhm (rshunt), as the
  level sweep does, and at tt gave the same eye within 1 uV.

Reference current
-----------------

No code for a reference 10 % high at ff_cold
  With iref at 100 uA R(tt, 27 C)/R(corner, temperature), the resistor being
  the termination's own res_generic_po, bench train trained to codes 5 and 5
  at ff_cold, and with iref 10 % high it ended in range_error at codes 1 and 0
  (far-end swing 472.8 mVppd, ratio 0.971), while ss_hot with iref 10 % low
  trained to 25 and 24. The far end's 100 Ohm does not follow the resistor, so
  the untrimmed swing still rises about 10 % at ff_cold and falls about 11 % at
  ss_hot, and 100 uA sat about two codes low in the window. The stated value is
  96 uA R(tt, 27 C)/R(corner, temperature): with it ff_cold at 110 % trained to
  3 and 3 and ss_hot at 90 % to 28 and 28, each 3 codes from a rail. These
  were single train runs on the logic with W = 10 before the package was
  added.

Training
--------

Outer level low after training with noise
  On the model's tables from equations at ss_cold with 0.5 mV of noise (seed
  1) the logic kept codes 7 and 5 against the nearest pair 8 and 8, with the
  outer level 7.7 mV low and a level-mismatch ratio of 0.950. Each trip code
  is the lower code of the pair between which the decision flips, and there is
  one refinement pass, after which the LSB retrim moves the outer level by a
  third of a step a code. No fix was made then, because a second pass
  changes the training plan and its time-out budget. The order with the LSB
  code chosen for the ratio (below) replaced it, and the logic bench now
  judges every case at half a step of its table's best pair.

Half of W does not mis-trim
  The plan expects training with half of the wait W to mis-trim. On every lag
  table that the full W covers (78 tried at the four corners) a one-code
  tracking step settles to within 0.4 mV by half of W, and the refinement
  absorbs it. That case was a listed miss until the wait cases were sized by
  the lag's time constant: with W inside one time constant the logic now
  trains to 8 and 8 against the full W's 10 and 10 on the same table, inside
  two to 9 and 9, and the model flags the settling in both.

Per-state offset cases sized without the logic's rounding
  The first cases at each corner's absorbable limit raised range_error,
  because they ignored the integer trip codes. The case generator follows the
  logic's trip convention, and the limits are 14.25 mV at tt, 5.91 at ss_hot,
  11.81 at ss_cold and 17.63 at ff_cold.

Swap-state flag and trim pull not merged
  One attempt built the design review's D3 flag and E3 pull in the logic: a
  status output state_error when a tap's two swap states still disagree about
  a rail, and a single move of the comparator trim by 8 steps (about 10 mV in
  each state) for such a tap, with the trim time-out lengthened by 12 (W + 3)
  word clocks a pulled tap. On the logic bench, with 8 new cases, all 71 cases
  passed and the listed miss stayed. The pull raised the largest per-state
  difference that still trains from 14.25 to 24.57 mV at tt, 5.91 to 16.23 at
  ss_hot, 11.81 to 22.13 at ss_cold and 17.63 to 29.32 at ff_cold, a dead
  swap raised state_error in place of range_error, and a training at the new
  limits took 2,002 to 2,068 word clocks from reset, above the 2,000 of row
  reset_to_trained. It was written on the level trim and the sequencer as
  they stood before their restructuring for the flow (Logic flow). A port
  onto an intermediate form of that restructuring kept all 71 cases, with
  the pull worked out for both decisions in the candidates, but on its
  routed block the time-out compare against a limit that grows with the
  pulls missed ss_n40C_1v60 by 0.47 ns and the decision's fan-out grew by
  21 candidate bits. The logic was restructured further before sign-off,
  and the port was not carried onto it then. Both now stand in the logic as
  swap_error and a pull of 8 comparator-trim steps a tap, at most four, paid
  for by W = 10 and a trim time-out set from the full count.

Trained codes lost to code 16
  Each search kept the lower code of its trip pair, so the common code left
  the outer level below its tap and the LSB code left the inner level above
  its tap, and the two errors added in the ratio: ff_cold trained 17 and 16
  for 0.979 where code 16 gave 1.000 (release CI run). The LSB code is now
  chosen for the ratio with the common code held, from its trips against both
  taps, with no common move after it, and W is 10. On the logic bench's
  nominal tables every corner trains to its best pair at noise 0, tt with
  +0.9 and -0.9 % tail errors to 0.9998 (0.976 before) and ss_hot with +1.2
  and -1.3 % to 0.9933 (0.967 before).

  The trips are whole codes, so round((3 x_i + x_o)/4) can still land one
  LSB code from the best, about 2.2 % of ratio, when the four trips of a
  position agree. On the model's tables from the train bench's first run on
  this logic, ss_cold with no noise trained 15 and 16 for 0.978 against 15
  and 15 for 0.999, and tt mismatch sample 3 trained 13 and 12 for 0.979 on
  its seed against 13 and 13 for 0.998 (12 of 32 noise seeds within half a
  step). 0.5 mV of noise moves a trip by a code on 1 to 3 of 32 seeds on the
  equation tables. Averaging twice the searches for finer trips costs about
  520 word clocks with every trial at its maximum, over the 2,000 from reset,
  and was not built.

Dithered ratio search not kept
  One attempt moved the comparator trim one step off its calibrated code for
  the negative pair's searches, in the direction a pull would take, so that
  the two swap states' trips straddle the crossing while the trim still
  cancels in the four-trip sum, at no cost in word clocks. On the train
  bench's tables it trained ss_cold to 15 and 15 (0.999) at noise 0, but tt
  mismatch sample 3 stayed at 11 of 32 seeds within half a step (worst
  0.979), and on the logic bench four noise cases at tt and ss_cold failed on
  one seed each (worst 0.976) while six listed misses passed. Fixed
  directions, a dither of two steps and a dither of the common search alone
  did no better, and rounding the common code's tie up failed 40 cases. Most
  of the misses were the common code one below the best pair, because four
  agreeing trips put the estimate exactly on a half code, and a mean trip
  shift of the comparator of about -0.47 mV that survives both the sign and
  the swap sums pulls every estimate low. On the mismatch samples the taps'
  own ratio (3 inner over outer) was 1.008 to 1.011, which puts the ratio's
  best LSB code 0.4 to 0.5 code from what the taps can show, so no dither
  reaches it there. The change was not kept.

Ladder taps off their 3 to 1 ratio on mismatch samples
  The first whole CI run on this logic trained every corner to a ratio of
  0.988 or more, but mismatch samples 3 and 6 at tt to 0.979 and 0.974
  (row rlm_98_mismatch). The training copies the ratio of the ladder's taps,
  and one res_high_po strip a unit left 3 inner/outer of the taps 0.8 to
  1.1 % off on the samples, most of it from the strips' heads (6.3 %/sqrt(w)
  in the kit's models). Each unit is now four strips of w=2.82 l=16.6 in
  parallel, the same 0.5 kOhm, about 0.2 % a unit. A train run of the eight
  samples at tt then gave 0.980 to 0.998 (sample 3 0.998, sample 6 0.9805),
  and the comparator's inner path at ss_cold still settled in 6.5 ns.

Reference training stopped the logic bench
  Under the planted Gray-map fault no training finishes, and the cases whose
  codes are judged against a reference training on the same table threw, so
  the logic bench exited as a bench that cannot run and signoff saw no figure
  for logic_failures. A reference that does not train now fails its case.

Outer level left by the ratio choice
  With the LSB code chosen for the ratio and no common move after it, a
  ratio error between the bridges leaves the outer level three quarters of
  the gap between the inner and outer LSB trips off its tap: 9.1 mV low at an
  8 % ratio error and 4.5 mV low at ff_cold with -1 and +1 % tail errors,
  while the ratio stays at 0.999 and 0.995. One more common search after a
  ratio estimate would remove it and costs about 2,180 word clocks with every
  trial at its maximum, over 2,000, so it was not built. Those cases are
  listed misses.

Combinational loop in the first trial step
  Verilator reported a loop (UNOPTFLAT) where the trip and the sums that
  depend on it sat in one block. The trip is worked out in a block of its
  own.

Wait parameters hidden by Verilator
  Public parameters kept tx_logic from being inlined, so the model could not
  read W and Wc where it looked. The logic is verilated with --flatten.

Data path
---------

Unknown outputs before the first clock
  With rst_n low from time zero, Icarus sees no falling edge of the
  asynchronous reset, so the outputs stay unknown until the first CK250 edge
  in reset. The reset test counts unknown outputs from the first clock edge in
  reset on.

Reset released next to a clock edge
  The co-simulation check released rst_n 25 ps before a CK250 rising edge and
  passed only because Icarus has no setup time. Reset is now released in the
  middle of a low phase, and the lane releases it 1 ns before an edge.

Icarus rejects constant selects in always blocks
  The 32-step PRBS advance was written as a loop inside an always block, which
  Icarus refused. The advance is now an automatic function.

XSPICE delays of 1 ns
  Bridges, d_buffer and d_cosim default to 1 ns of delay, which shifted the
  stream by 111 bits and made the edges late. Every delay is now set, and the
  data-path test checks that each edge lands between tco and tco + 30 ps.

Logic flow
----------

Figures in this section come from runs of ``flow/tx_logic.sh`` (the stock
OpenROAD flow on sky130hd) and from OpenSTA on the databases those runs left,
with the SDC's 5 % derates.

Level trim past 10 ns at the slow corner
  The first run found the level trim's step, from the comparator's decision
  through the trip code, the rounded mean of four trips, the next codes and
  the drive-change compare into the wait timer, 15 ns long at ss_100C_1v60
  against the 4 ns of ck250, with the platform's adder map building ripple
  chains of full adders. With ABC's adders it was still 12 ns. The next trial
  is now worked out for both decisions (tx_level_trim_trial), registered as
  two candidates on every edge, and the held decision only selects one. The
  paths into the candidates are timed over four cycles, which holds because
  the search state changes only at a decision or a start and the next
  decision comes at least eight cycles later. The logic bench gave the same
  output, line for line.

Reset release to every register in 1.5 ns
  rst_n went from its port to the asynchronous reset of about 500 registers,
  and its release had to reach them between its input delay after the
  falling edge and the next rising edge. The recovery checks failed by up to
  7 ns before the net was buffered. tx_logic now releases its reset through
  a two-register synchroniser, which still clears every register at once.
  Every training takes one word clock more from reset.

Parity check in the sequencer's cycle
  The held codes' parity tree ran into the sequencer's next state and its
  timer in one cycle. parity_ok is now registered in tx_regs.

Control paths timed in one cycle
  The sequencer, the calibration and the level trim load only on steps,
  every second ck250 edge, but were timed in one cycle and missed it by up
  to 1.4 ns at ss_n40C_1v60. Three attempts were made.

  The first registered the sequencer's timer compares and next count on the
  edge between two steps. It kept the logic bench's output but left the rest
  of each block's cone in one cycle.

  The second clocked the three blocks through a clock gate, a step clock of
  8 ns. The count-ahead registers then lost their middle edge and the timer
  ran at half rate (idle to trained 52 word clocks, 31 logic-bench failures),
  so they were taken out. The gated tree then sat 1.1 ns later than ck250's,
  and the paths between the two trees failed setup by 1.4 ns and hold by
  0.06 ns after repair, with the tree builder's balanced levels too. The gate
  was dropped.

  The third, kept, leaves the blocks on ck250 and times the paths between
  registers that load only on steps over two cycles. What the sequencer reads
  from registers that change on any edge, link_en's synchroniser and the held
  codes' check, is first taken on a step (one word clock more from reset and
  from wake), the sequencer registers its decoded controls with its state,
  each block's next values are worked out apart from the step enable, and
  the calibration reads a registered decision as the level trim does.

Stream window of the plan
  The plan holds each stream between 0.45 and 1.4 ns after ck250 rises at
  every corner with 5 % derates, a ratio of 3.1 between the latest and the
  earliest change, or 2.8 once the derates are taken off. sky130_fd_sc_hd's
  delays grow 3.2 to 3.6 times from ff_n40C_1v95 to the slow Liberty for a
  flip-flop's clock-to-output and 2.5 to 2.7 times for buffers, so a path
  that changes late enough at the fast corner changes too late at the slow
  one. On a routed block the streams changed 0.33 ns after the registers'
  mean clock arrival at ff_n40C_1v95 and up to 1.29 ns at ss_n40C_1v60, and
  the flow's hold repair stopped against setup. The serializer bench with the
  delay forced (``make latch-window``) put every bit in place at 0.1 ns at
  ff_cold and at 1.8 ns at ss_hot and ss_cold, and at 2.0 ns found half of
  the latch muxes' outputs changing outside their windows, so the SDC now
  holds the streams between 0.2 and 1.7 ns.

Port budgets from the clock's port
  With the port delays counted from ck250's port, the clock tree's 1 ns at
  the slow corner came on top of every output, and the streams changed up to
  2.3 ns after ck250. The ports are now timed from the registers' mean clock
  arrival (signoff's helper in the SDC, read again in ``flow/post_cts.tcl``
  once the tree is built), because the latch muxes and the payload's
  registers take ck250 from the same balanced tree, and the datasheet states
  that as an integration requirement.

Detailed routing past 13 minutes
  At 35 % core utilisation and a placement density of 0.55 the detailed
  router started from 1,278 violations and needed 25 iterations, 796 s of
  the flow's 1,027 s on four threads, for one last violation. At 30 % and
  0.40 it needed five, and the flow took 522 s. Two runs from different
  folders gave the same databases at every step and the same delays.

Cold slow Liberty judged
  The flow judged ss_100C_1v60 alone and printed ss_n40C_1v60, where the
  routed block showed -1.324 ns of setup slack. No Liberty lies at 1.71 V and
  -50 C, so both 1.60 V files are now repaired and judged. The first run that
  judged both, on the logic as it then stood and with every register loaded
  from the decision held to one cycle, missed by 1.226 ns at ss_n40C_1v60 (a
  16-bit sequencer timer whose time-outs need 11 bits) and 0.190 ns at
  ss_100C_1v60 (the calibration's held decision into its trim), and took 23
  minutes, most of it repair churning on paths it could not fix.

Step enable folded into the next values
  Applying the step enable last in each block did not survive synthesis: the
  mapper merged it into the next-value logic, and the one-cycle path from
  word_clock crossed about eight gates (-0.94 ns at placement). Every control
  block now loads through a kept 2:1 hold-or-load cell (tx_step_load), and
  the step comes from a register of its own instead of word_clock's fan-out of
  about 300 enables. As a set flop that register took 1.81 ns from clock to
  output at ss_n40C_1v60, so it is a reset flop holding the inverse.

Held-code check in one cycle
  The error-correcting check of the held codes ran on every edge, and its
  syndrome to the corrected word missed by 2.54 ns at placement, and by
  0.90 ns after the re-encoding was worked out ahead. The syndrome now loads
  on a step, and a single upset is corrected on the second step after it (at
  most 4 CK250 cycles on the trim outputs). Written on every step, the word
  then overwrote the upsets that the Icarus test forces on a clock edge, so it
  is written only when it changes.

Time-out flags behind the state compare
  With the time-out compares taken a step ahead, ss_n40C_1v60 still missed by
  0.272 ns, because each flag depended on the state-change compare, which the
  mapper put first in a chain of three or4 cells of 1.33 to 1.53 ns each. The
  flags now come from the timer alone and one register that marks a state
  change. The final run met 0.206 ns at ss_n40C_1v60 and took 11.5 minutes,
  because repair no longer churns.

Global routing stopped by a crash
  The first run crashed (signal 11) in the detailed router's pin access
  during global routing, after timing repair had worked through paths 12 ns
  over their cycle. It has not recurred since the paths were shortened.

Channel
-------

A spaced expression in .param keeps only its first term
  ``.param a = 1 - x`` silently became 1, and the first ladder was 60 ps slow.
  Every expression is now in braces.

Thirty plain sections cut off at 10 GHz
  A ladder of 30 sections lost 0.55 dB too much at 4 GHz. Each 5 mm cell now
  has four LC sections with its loss branches lumped once.

Stopband near 16 GHz
  Lumping the loss every 5 mm adds about 6 dB of loss around 16 GHz. Halving
  the spacing removes it but costs 52 s per 100 ns of lane, so the model is
  used below 10 GHz, as its file says.

Measurements
------------

Eye width cut at the analysis window's edge
  The width search wrapped from phase 0 to the end of the same symbol instead
  of moving into the neighbouring symbol, so an eye that straddled the
  window's start was cut and the width followed the latency. The phase now
  runs from -1 to 2 UI into the neighbouring symbols, and a width still open at
  the end of the sweep fails.

An eye test sampled inside an edge
  A test with one symbol of ISI measured 0.178 V where 0.14 V was expected,
  because the chosen phase lay inside an edge where the mixed values partly
  cancel the ISI. The synthetic edges now end before a sampling phase.

An ASCII raw file cut inside its last number was read
  The reader now requires the newline that ngspice writes after every value.

Energy window past the last sample
  The last transient sample lies slightly before the stop time, which put the
  window outside the data. The test's window now ends at the last sample.

Receiver slice
--------------

Figures in this section come from single-corner runs of the receiver's block
benches, of scratch decks and of the link at tt, on the schematic with the
output stage extracted, made while the receiver was built.

Phase interpolator of slew-limited inverters
  Sixteen binary-weighted tri-state inverters on one node, fed by slew-limited
  multiplexers, stepped 102 ps from code 15 to 16 at tt, and 105 ps with slower
  edges, because the inverter units switched as comparators rather than summing,
  and the mixer's load moved its input edges by 70 ps with the code. rx_phase
  now mixes through resistor groups onto a 2 ns pole and compares mixer m with
  mixer m+2, its complement, so no threshold or duty error moves the crossing.

Interpolator comparators without headroom
  A self-biased sense inverter had not recovered from its start-up kick after
  14 ns, a self-biased complementary comparator swung only 0.82 to 1.05 V, and
  an NMOS-pair amplifier let some codes give no clock at ss_cold with the mixer
  nodes at 0.72 V. The comparators are a low-threshold PMOS pair with an NMOS
  mirror.

Code changes that took 1.4 ns
  Minimum-size drivers on the eight-unit enable lines took 1.4 ns and pushed the
  mixer nodes by 0.3 V, which gave one reversal at tt and ss_cold. Each driver is
  sized to the units it switches, and a step from code 63 to 0 settles to 2 ps
  in 4 ns.

Quadrant steps stretch an edge
  Switching a quadrant's multiplexer from one phase to the next stretches one
  edge pulse by up to 0.5 ns, which gave 143.5 ps and two reversals at ss_cold
  when every code was held 6 ns. The bench holds codes 0, 16, 32 and 48 for
  14 ns. In the link the code is set once, before the run.

Interpolator bias drifting over 100 ns
  1 pF of comparator tail gates on a 5 uA diode drifted the quadrant spans by
  about 24 ps over the first 100 ns. The bias diode is four units at 20 uA and
  settles in 7 ns.

Slicer trim steered onto the drains
  A PMOS R-2R ladder steering trim current onto the StrongARM's drains moved the
  threshold the wrong way (+179, +166 and -137 mV at codes 0, 32 and 63), because
  the ladder's capacitance switched between the drains outweighed the current.
  The trim devices now switch in the sources of fixed devices on fixed drains.

Slicer trim devices added offset
  Offset-binary source-switched trim devices added about 4 mV of their own
  mismatch at code 32, for a sigma of 6.8 mV over 16 samples. The trim is
  sign-magnitude, so at code 32 no trim device conducts.

Long trim devices reversed the threshold
  Trim devices 1 to 4 um long for the low bits reversed the threshold about
  code 32, because the channel charge they drew when switched on outweighed
  their current. Every trim device is 0.5 um long.

Slicer decision slower than its budget
  With the latch at L 0.3 the slicer decided from 5 mV in 820 ps at ss_cold, at
  L 0.15 in 645 ps, and with a larger buffer and NOR latch in 603 to 607 ps,
  still over the plan's 0.5 ns. The demux captures each decision 1 ns after its
  edge, so 400 to 500 ps of setup remain at ss_cold.

Slicer thresholds that depend on the clocking
  Continuously clocked decisions put the centre slicer's threshold at code 32
  at -10.9 mV against +2.4 mV for single decisions, and its reach at 122 against
  91 mV. Kickback of the threshold pair onto rx_vref's taps moved tc by about
  20 mV within a cycle with three slicers. The bench measures every threshold
  clocked at 500 MHz, as the link uses them, and the cause is not yet removed.

Threshold pair stronger than the signal pair
  The threshold pair had the signal pair's W/L at four times its area (L 0.72
  against 0.36), so its gain differed: the lower slicer sat at -178 mV at code
  32 for taps 133 mV apart at tt, and at ss_cold codes 63 and 0 reached only
  -157.7 and +169.6 mV against -+132 mV, so the outer slicers' nearest codes
  were rails and two 5 mV decisions went wrong. The threshold pair is now the
  signal pair's copy (W 8, L 0.5), so the sides balance where the pins equal
  the taps: at code 32 the outer slicers sit at -+135.6 to 136.4 mV for taps
  132.6 mV apart at every corner (bench rx_slicer, schematic).

Trim units that kept charge between decisions
  Source-switched trim units leave a node between device and switch floating
  while off, and it keeps charge from the decisions before. Two forms were
  run. Units of two stacked devices behind a sign switch and a bit switch
  jumped 13 mV from code 31 to 32 on the upper slicer at tt, where the
  floating nodes change from one side to the other. Stacked units behind one
  decoded switch a side gave a trim reach of 36.9 mV at ss_hot and 32.4 at
  ss_cold, with code 0 at -36 mV in the bench against -60 mV in a slow-ramp
  deck at ss_hot, so the threshold depended on the decisions before it. The
  earlier 19 mV step at code 48 at ss_hot is likely the same cause. The units
  are now switched at the gate (the centre tap or vss) with their sources on
  the pairs' sources, so a unit off holds no charge.

Trim units gated from the slicer's own taps
  Gate-switched units that took thp on both sides matched their halves but
  gave the lower slicer (thp = tn) a reach of about 5 mV at ss_cold and the
  upper one steps of up to 8 mV at tt, and the centre slicer's reach was 29 mV
  at ss_cold with units at L 0.5. Every slicer's units now take the centre tap
  through the new pin trim_tap, at L 0.25, which gives 67 mV at ss_cold.

Sampling instant a period early
  The slicer bench printed -350 ps for the sampling instant at ss_cold (and
  -283 ps at ss_hot), because it searched the ck0 edge from 6 ns, before the
  p0 edge at 6.5 ns, and at the slow corners found the ck0 edge of the p0 edge
  before. It searches from the p0 edge found: 1,661.5 ps at ss_cold and
  1,728 ps at ss_hot.

Receiver energy over its row
  The first whole link run at tt drew 2.07 pJ/bit in the receiver against
  rx_energy's 2 (bench link, schematic): rx_phase and its four clock buffers
  drew 4.24 mW, and rx_lane counted each ck spine's 25 fF of wire on top of
  the 15 fF inside rx_clkbuf. The buffers' stages are 0.6 of their first size,
  with edges of about 70 ps beside the 500 ps UI, and the spines are counted
  once, which brings rx_phase and the buffers to 3.62 mW at tt (bench
  rx_phase) with the steps and duty within their limits.

Slicer fault that stopped the bench
  With the wider trim, the crossed threshold pair put the outer slicers'
  anchors at codes 0 and 63 outside the bench's +-400 mV search, so the bench
  failed without a figure, which signoff cannot count as a catch. The anchors
  search +-600 mV in 13 steps, and the fault gives 2 wrong decisions at tt.

Slicer bench past its time-out
  Bisecting all 64 codes of three kinds with rx_phase in every transient ran
  past 30 minutes at tt. The bench searches the anchors 0, 16, 32, 48 and 63 and
  the codes about each kind's target, and the link program asks for the codes
  about the range of its eye middles.

Demux load stage short of hold
  rck250 rose 309 ps after q0 while the second half's capture clocks rose 111 ps
  after their phase, which left the load stage 876 to 904 ps of hold. With the
  clock buffers resized and the first half captured on the complement clocks,
  every stage has at least 1,066 ps of setup and hold at every corner.

Two co-simulations in one run
  A second Icarus model stopped the link with "This VVP simulation has already
  run", because libvvp is one instance a process, and two d_cosim models on the
  same irreversible place crashed ngspice 45. The receiver's data path is a
  Verilated library built by vlnggen, with irreversible=2.

Slicers slowed the direct-current decks
  Twelve slicers' latches at the far end made each gmin-stepped point of a DC
  sweep about seventy times slower, for the same result. The DC decks take
  rx_term alone (benches/rx_far_end_dc.spice).

Receiver references settled too slowly
  rx_vref with one strip a unit (53 kohm) left the taps 20 mV low 20 ns into the
  link. Eight strips a unit put tp - tn within 1 mV after 14 ns.

Phase code 0 gave no lock
  With the slicers clocked at phase code 0 the sampling instant fell in the
  data's transitions and the checker never locked. The link program picks the
  phase code from the far end's eye.

Reset test read the wrong edge
  The receiver's reset test first counted 58 unknown outputs, because it
  checked the falling edge at which the logic first resets. Its clock starts
  high, so the first edge is the one the logic acts on.

Node names read as errors
  The initial-solution listing printed errors0 to errors11, which the test's
  error search read as ngspice errors. The decks set .options noinit.
