Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan, working concrete cases by hand at the worst corner.
A second reading of the plan and the specification added case C1. Nothing in
either review was simulated. The first lane was then read as at a design review,
with short single-block simulations (rows D1 to D5), and the revised training
plan was reviewed by hand and by short arithmetic scripts (rows E1 to E6). The
signed-off lane was read as at a tape-out review, with short block runs at
one corner (rows F1 to F12), and the plan for the margins and the receiver
slice was reviewed by hand and by short arithmetic models of the trim
searches (rows G1 to G7). The table keeps each finding, what was done about
it, and the test or run that covers it now. "Not built" names what no test
covers yet.

Logic-bench cases are named as the bench ``logic`` prints them
(``build/bin/ribtx4_logic_bench``, tables in ``tests/cases/logic``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Swap averaging leaves a dead band of only the residual offset, while one
       code moves a level by 1.5 to 3 mV, so a refinement that waits until no
       code moves runs into the trim time-out at most corners.
     - serious
     - Replaced by the chopped search (E4): each search runs in both swap
       states, the trip codes are averaged, and the refinement is one tracking
       pass of the common code and then the LSB code, at most four steps each.
     - Logic-bench cases noise_0_offset_0.3mV and 0.65mV and
       noise_0.5mV_offset_0, 0.3mV and 0.65mV at all four corners, each
       reaching TRAINED before its time-out; rows reset_to_trained and
       training_flags (bench train).
   * - R2
     - With one gate on top sources sized 2:1 the LSB code barely moves the
       inner level, both searches rail, and the far-end swing falls to
       439 mVppd with a level-mismatch ratio of 0.908.
     - serious
     - The PMOS top source of each bridge carries the same binary segments as
       its tail, switched by the same code. The search runs one common code
       against the outer levels, then the LSB code against the inner ones.
     - Bench train at every corner and 8 mismatch samples, printing the codes:
       rows far_swing, rlm and rlm_mismatch.
   * - R3
     - Half of a tail step appears at once and the rest at the CMFB's pace, so a
       decision taken inside one time constant is wrong.
     - serious
     - Matching top segments remove most of the common-mode kick. The logic
       waits W word clocks after each code change (WAIT_CODE in tx_logic), W
       covering the code-step transient of the slowest corner, and the model
       carries the lag of the level and of the common mode.
     - The code-step transient of bench train (benches/train_steps.sp) at every
       corner, printing the settling time against W, and the model's flag when
       it exceeds W. Logic-bench cases wait_one_time_constant_tt and
       wait_two_time_constant_tt, with W inside one and two time constants of
       the lag, must train to other codes than slow_steps_full_wait_tt with the
       full W on the same table, and the model flags the settling (F8).
   * - R4
     - The reference pair only ever sees positive taps, so the negative levels
       compare against the wrong sign and push the codes to a rail.
     - serious
     - A neg control crosses the reference pair alone. The searches compare -3
       and -1 with neg set.
     - Row comparator_decisions at every corner (bench comparator): 2 mV
       either side of all four taps, averaged over both swap states.
       Logic-bench cases negative_levels_strong_tt and negative_levels_weak_tt
       with V0 unequal to -V3.
   * - R5
     - Retiming input 0 of the 4:1 mux sends the halves of a word out of order,
       and about half of the PRBS bits fail.
     - serious
     - Windows start 0.5 (k + 1) ns after P0 rises, inputs 2 and 3 are retimed
       on P180 and P270, and one bit-order table serves the data path, the
       serializer bench and the lane's bit checker.
     - Row serializer_order at every corner and stretch row serializer_margin
       (bench serializer), then rows prbs_typical and prbs (bench lane).
   * - R6
     - The logic's clock-to-output at the slow corner, about 1.4 ns, exceeds the
       planned 1 ns clock offset, and a co-simulation without delay hides it.
     - serious
     - The logic runs on CK250 itself, and its outputs are held against CK250
       by the flow's SDC. The lane delays the co-simulated outputs by the
       routed block's clock-to-output at each corner, which the flow writes to
       flow/tx_logic_delays.spice (0.583 ns at tt, 1.307 at ss_hot, 1.357 at
       ss_cold, 0.326 at ff_cold).
     - Rows flow_setup_slack and flow_hold_slack with the output constraints
       (bench flow), and bench lane at every corner with the flow's delays
       (rows prbs_typical and prbs).
   * - R7
     - The floating far end puts about 35 pF of even-mode capacitance on the
       common-mode node, leaving the CMFB about 10 degrees of phase margin.
     - serious
     - Miller compensation by a kit MIM from the top sources' gate to the
       centre tap.
     - Rows cmfb_phase_margin and cm_settle at every corner (bench wake, with
       the channel).
   * - R8
     - At the trained codes the averaged decision is undetermined by
       construction, so a comparator check at wake cannot tell good codes from
       bad.
     - serious
     - No comparator check at wake. Held codes carry a valid bit and parity,
       and the lane is trained after a fixed wait of 25 word clocks that must
       cover the enable settling.
     - Logic-bench cases wake_held_codes (TRAINED within 32 word clocks) and
       upset_two_bits_IDLE (valid cleared, full training) at all four corners; rows
       idle_to_trained and training_flags (bench train), where the model flags
       an enable settling longer than the wait.
   * - R9
     - With two trim bits swapped the search lands on nearly the same currents
       and every row still passes, so such a planted fault proves nothing.
     - serious
     - A fault is committed only once signoff shows its row failing. The model
       flags a level table that is not monotonic, and row training_flags holds
       its flags.
     - Faults gray_as_binary (row logic_failures), msb_segment_open (row
       training_flags) and cmfb_inputs_swapped (row cm_settle) in
       signoff/ribtx4.toml, and centre_tap_contact (LVS) in
       signoff/tx_driver.toml.
   * - R10
     - With one gate net per bridge side, both gates sit at mid-rail during each
       transition at ss_cold, neither switch conducts, and both current
       sources collapse.
     - serious
     - Separate P and N gate drives in tx_predriver, P gates crossing low and N
       gates crossing high.
     - Stretch row switch_excursion at every corner (bench wake), and rows
       eye_height and eye_width (bench lane).
   * - R11
     - res_generic_po's temperature coefficient makes the trim need -19 % at
       ss_hot, and the CPU budget was half the real one.
     - minor
     - Level table and CPU budget corrected, and the lane shortened to 100 ns,
       then to 86 ns (288 to 290 bits compared).
     - Codes printed by bench train at ss_hot, and per-bench times in the CI
       log.
   * - C1
     - The model scales the whole comparator input by (1 + g dVcm), so its
       threshold never moves with common mode. With the pads 30 mV from tc the
       chip balances at about 445 mVppd at the far end while the model finds
       codes for 486.
     - serious
     - The model's decision applies the common-mode factor to the pad term
       only, sigma (Vpad (1 + g dVcm) - rho Vref), with g from the comparator
       bench's common-mode figure and dVcm from the driver's level tables at the
       same corner.
     - The model's unit tests (tests/test_model.cpp), and row far_swing at
       every corner, where the transistor levels are simulated at the codes that
       the logic found on the model.
   * - D1
     - The comparator's input transmission gates nearly stop conducting near
       1 V at ss_cold (19.4 kOhm at 1.00 V behind 1 pF), so after a swap the
       gate still holds the pad, both swap states decide alike and training
       rails.
     - serious
     - Input switching redesigned so that every path settles to 0.1 mV within
       the logic's Wc at every corner over 0.70 to 1.10 V.
     - The comparator bench prints each path's settling time at every corner;
       rows comparator_decisions and comparator_offset_trimmed; the model's
       flag when the settling exceeds Wc.
   * - D2
     - The eye width search wrapped from phase 0 to the end of the same symbol,
       so an eye that straddled the analysis window's start was cut and the
       width depended on the latency.
     - serious
     - The eye's phase runs continuously into the neighbouring symbols.
     - Measurement test with the same eye centred at 0, 0.25, 0.5 and 0.75 of
       the window giving one width (tests/test_measure.cpp); rows eye_height and
       eye_width at every corner.
   * - D3
     - Counting an undecided level as above rails the codes once the two swap
       states disagree by more than a code step.
     - serious
     - Chopped search: each search runs in each swap state and the trip codes
       are averaged. A search whose trip stays outside 0 to 31 raises
       range_error, and two swap states that stay more than 12 codes apart
       raise swap_error (F10); either ends training in FAULT.
     - Logic-bench cases state_offset_limit (TRAINED within half a step of the
       best pair) and state_offset_beyond at all four corners, and dead_swap_tt
       and dead_swap_ss_cold (swap_error, not range_error); rows rlm and
       training_flags.
   * - D4
     - The comparator bench reported its search limits as offsets and stopped
       on a missed measure.
     - serious
     - Bisection over the whole plus or minus 40 mV range, a search ending at
       its edge fails, every measure is guarded, a step of 10 ps or less, and
       the per-state and averaged offsets are printed apart.
     - Rows comparator_offset_trimmed (16 samples) and comparator_decisions,
       each with a figure at every corner.
   * - D5
     - The swap-to-decision wait was a fixed 1.5 ns, and the outer taps were
       ideal bench sources, so no bench saw kickback there.
     - moderate
     - Wc is a constant of the logic that covers the slowest corner's settling,
       and the bench references reach the ladder through a stated source
       impedance (50 Ohm) in the comparator bench and the lane, train, level,
       step and window decks. The wake bench, which reads the CMFB's loop gain
       through the references, drives them directly.
     - The comparator bench's settling print against Wc; rows
       comparator_decisions and rlm.
   * - E1
     - A single-state trimmed offset fails the 2 mV row by construction, since
       the device pairs' gain mismatch stays in each state.
     - serious
     - offset_trimmed_mv is the largest distance of the two states' mean trip
       point from its tap, with the largest single-state distance printed
       beside it.
     - Rows comparator_offset_trimmed (16 samples) and comparator_decisions.
   * - E2
     - A one-decision bracket check raises a false cal_timeout on an offset that
       sits on a trim code.
     - serious
     - An offset beyond the trim range is told by a majority of three
       decisions at the rail and at the code beside it.
     - Logic-bench cases offset_on_trim_code_50_seeds_tt (no flag on any of 50
       seeds) and comparator_offset_beyond_trim_tt (cal_timeout).
   * - E3
     - The chopped search absorbs only a small per-state offset where the codes
       sit near a rail.
     - serious
     - One more trial at a rail before range_error, and a pull of the
       comparator trim by 8 steps for a tap whose trips lie beyond a rail, at
       most four pulls, which moves the two states' trips toward each other
       and still cancels in the mean (F10).
     - Logic-bench cases state_offset_limit, state_offset_pulled,
       state_offset_pull_limit and state_offset_beyond at each corner.
   * - E4
     - Refining the MSB code alone hands the error to the inner level, and the
       trim time-out had no margin.
     - serious
     - Replaced by the ratio choice of G2: the LSB code is chosen for the ratio
       with the common code held, and no refinement follows. The trim time-out
       is the full count plus 10 % (G3).
     - Logic-bench cases ratio_error_3pct_tt and ratio_error_8pct_tt (listed
       misses: the ratio is kept at 0.999, the outer level not); rows rlm and
       reset_to_trained.
   * - E5
     - Parity alone lets half-trained codes wake.
     - serious
     - A valid bit set only on entering TRAINED and cleared on reset and on
       entry to SETTLE; link_en low before TRAINED goes to OFF.
     - Logic-bench cases link_drop_SETTLE, link_drop_COMP_CAL and
       link_drop_LEVEL_TRIM at all four corners, each woken afterwards.
   * - E6
     - A wait taken from the differential level alone misses the common mode's
       slower settling.
     - moderate
     - W covers the settling of Vpad (1 + g dVcm), and the model's lag carries
       the common mode too.
     - The code-step transient of bench train; logic-bench cases
       wait_one_time_constant_tt and wait_two_time_constant_tt (see R3).
   * - F1
     - The comparator's trim reached only about 18 mV at ss_cold against an
       offset sigma of 8.4 mV, so about 1 % of parts would end calibration in
       cal_timeout there, and mismatch ran at tt only.
     - serious
     - A larger preamplifier pair (nfet_01v8 w=20 l=0.5), larger sampling
       capacitors and a wider trim sink; mismatch samples also at ss_cold and
       ff_cold.
     - Rows comparator_trim_reach (every corner), comparator_offset_sigma
       (16 samples), comparator_offset_trimmed_cold (8 samples at ss_cold and
       ff_cold) and training_flags_mismatch (bench train, 8 samples).
   * - F2
     - With a constant 100 uA reference the codes sat at 5 and 4 at ss_hot,
       and about 111 uA left no code, while no document stated a tolerance.
     - serious
     - iref follows the termination's resistor, 96 uA R(tt, 27 C)/R(corner,
       temperature) within 10 %, from a bench voltage over a res_generic_po
       of the termination's size in every bench; the datasheet states it with
       the ladder references' accuracy.
     - Rows training_flags_iref, rlm_iref and far_swing_iref (bench train at
       ss_hot and ff_cold, iref at 90 and 110 %).
   * - F3
     - The trained codes lost to code 16, because the common and LSB codes'
       quantisation errors added in the ratio (0.979 at ff_cold).
     - serious
     - The LSB code is chosen for the ratio (G2); logic-bench cases are judged
       at half a code step of their table's best pair.
     - Rows rlm_98_every_corner and rlm_98_mismatch (bench train); logic-bench
       cases nominal, noise_0_32_seeds and noise_0.5mV_32_seeds at every
       corner, with the seeds that end a code off as listed misses.
   * - F4
     - The registers that hold a comparator decision were timed over two
       cycles, though a small input resolves late.
     - serious
     - Every path from comp_out's second synchroniser stage to the registers
       that hold the decision is a single-cycle path in flow/tx_logic.sdc,
       which stops when it finds no such register.
     - Rows flow_setup_slack and flow_hold_slack (bench flow); logic-bench
       cases late_decision_1.9ns and late_decision_3.9ns at every corner
       (same codes as without delay) and late_decision_4.1ns_tt (past the
       synchroniser, trains to other codes).
   * - F5
     - The cold slow Liberty was argued, not timed, and showed -1.324 ns on a
       timer wider than its time-out.
     - serious
     - Both 1.60 V files are repaired and judged; every timer is sized to its
       time-out and each time-out compare is taken a step ahead.
     - Rows flow_setup_slack and flow_hold_slack over ss_100C_1v60,
       ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 (bench flow).
   * - F6
     - Every bench had ideal supplies and the IP no decoupling; with 1 nH and
       0.2 Ohm a pin the output stage's supply swung from 1.33 to 2.10 V at
       ss_cold.
     - serious
     - tx_decap on each domain (1 nF on the serializer's, 200 pF on the output
       stage's and on the comparator's, 200 pF across the domains), the
       serializer, the output stage and the comparator on supplies and grounds
       of their own, and every bench with the output stage or the serializer
       fed through the package.
     - Row supply_ripple (bench lane, every corner), and every lane, wake,
       serializer and driver row with the package in place.
   * - F7
     - The pads carry no ESD, and the comparator's input switches had their
       wells on the pads.
     - serious
     - The input switches' wells are on vdd (and the NMOS bodies on vss). ESD
       diodes, a rail clamp and a stated HBM target are not built.
     - Not built: ESD and the strike campaign at the pads (signoff/pending).
   * - F8
     - The half-wait case could not see a short wait, because a case could
       miss by a whole code.
     - moderate
     - Wait cases sized by the lag's time constant and judged against the
       codes of the full W on the same table.
     - Logic-bench cases wait_one_time_constant_tt and
       wait_two_time_constant_tt against slow_steps_full_wait_tt.
   * - F9
     - A flipped held code waited for the next wake, and a strike at a pad
       costs symbols.
     - moderate
     - The held codes carry SECDED, checked in TRAINED and IDLE (G6). The
       strike campaign is not built.
     - Logic-bench cases upset_one_bit and upset_two_bits in TRAINED and IDLE
       at every corner. Not built: strikes (signoff/pending).
   * - F10
     - The state-difference flag and the comparator-trim pull were not in the
       logic, so a dead swap ended in range_error.
     - serious
     - swap_error and the pull of 8 comparator-trim steps a tap, at most four,
       within the 2,000 word clocks.
     - Logic-bench cases dead_swap_tt and dead_swap_ss_cold (swap_error),
       state_offset_pulled and state_offset_pull_limit at every corner.
   * - F11
     - The documents overstated or disagreed with their runs: where tx_lane is
       placed, CI times, the flow's time, crossed corners' drawn blocks, R6's
       planned delays, D5's source impedances, an absolute tool path in
       CMakeLists.txt and a fixed folder of the logic bench.
     - minor
     - Each record corrected against the run that made it; CMakeLists.txt
       asks Verilator for its root, and the logic's tests write into folders
       they create.
     - Read again for this table; the README and datasheet figures name the
       CI run that made them.
   * - F12
     - make lane overwrote a committed plot.
     - minor
     - make lane writes its eye plot under build/lane.
     - make lane in a fresh clone of this revision ran to the end (0 errors in
       288 bits at tt, plot in build/lane) and left git status clean.
   * - G1
     - A constant reference current cannot hold plus or minus 10 % at ss_hot.
     - serious
     - iref follows the termination's resistor (F2).
     - Rows training_flags_iref, rlm_iref and far_swing_iref.
   * - G2
     - Rounding the LSB code up and repeating the refinement does not reach
       0.98 with opposite tail errors.
     - serious
     - With the common code held, the LSB code's trips are found against the
       inner and the outer taps and round((3 x_i + x_o)/4) is kept, with no
       common move after it. The trips are whole codes, so the kept code can
       still be one from the best (design failures, Training).
     - Rows rlm_98_every_corner and rlm_98_mismatch; logic-bench cases
       tail_errors at every corner, noise 0 and 0.5 mV over 32 seeds.
   * - G3
     - The training count and the trim time-out were not redone.
     - serious
     - W = 10; the count with every trial at its maximum is 1,559 word clocks
       after calibration and the trim time-out 1,715, inside the 2,000 from
       reset.
     - Rows reset_to_trained and training_flags; logic-bench cases
       state_offset_pull_limit at every corner (the most pulls).
   * - G4
     - The link would train the transmitter and pick the receiver's codes for
       the wrong far end.
     - serious
     - The link bench trains the transmitter on the model with rx_term in
       place (rx_far_end.spice in the transient decks, rx_term alone in the
       DC decks), picks each slicer's trim and the phase code from its own
       level steps and serializer windows, and measures the sampling
       instant end to end in the rx_slicer bench (bench phase, rx_phase,
       rx_clkbuf and the slicer's aperture). The slicer's threshold pair is
       the signal pair's copy, so its code 32 sits on the ladder's taps, and
       its reach is 66.8 to 192.2 mV from code 32 over the corners.
     - Bench link (make link-corners, outside CI) with rows rx_prbs,
       rx_prbs_bits and rx_margin; bench rx_slicer with rows
       rx_slicer_trim_reach and rx_slicer_decisions at every corner, and
       the planted fault slicer_threshold_crossed.
   * - G5
     - Decoupling sized for one edge's charge resonates with the package near
       500 MHz.
     - serious
     - 1 nF on the serializer's domain (113 MHz, Q about 3.5) and 200 pF on the
       others (252 MHz, Q about 8), each stated in tx_decap.
     - Row supply_ripple (bench lane, every corner).
   * - G6
     - Parity checked in IDLE and TRAINED drops traffic or clashes with
       link_en, and misses double upsets.
     - moderate
     - SECDED on the held codes: a single upset corrected in place, a double
       one clearing valid in IDLE and retraining in TRAINED.
     - Logic-bench cases upset_one_bit_TRAINED, upset_one_bit_IDLE,
       upset_two_bits_TRAINED and upset_two_bits_IDLE at every corner.
   * - G7
     - The link bench's CPU time is not in the budget.
     - moderate
     - The link bench costs about 29 to 37 CPU s a simulated ns (120 ns a
       corner, 7.3 to 9.1 CPU s a compared bit) besides its characterisation,
       so it runs outside CI as make link-corners, and its rows stay in
       signoff/pending until it fits.
       CI's time with the receiver's block benches is recorded against the
       30-minute aim in the README.
     - CI's recorded time; bench link's link_cpu_seconds_per_bit.
