Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan, working concrete cases by hand at the worst corner.
A second reading of the plan and the specification added case C1. Nothing in
either review was simulated. The first lane was then read as at a design review,
with short single-block simulations (rows D1 to D5), and the revised training
plan was reviewed by hand and by short arithmetic scripts (rows E1 to E6). The
table keeps each finding, what was done about it, and the test or run that
covers it now. "Open" names the part of the work that will cover it.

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
       it exceeds W. Logic-bench case slow_steps_half_wait_tt, which expects a
       mis-trim with half of W, is a listed miss: a lag that W settles to
       0.2 mV leaves under 0.4 mV at half of W on the one-code tracking steps,
       and the refinement absorbs it. Case slow_steps_half_wait_flagged_tt
       shows the model's settling flag with half of W.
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
     - The logic runs on CK250 itself. The lane delays the co-simulated
       outputs by 0.45 ns (ff), 0.8 ns (tt) or 1.4 ns (ss) after CK250 rises.
     - Bench lane at every corner with those delays (rows prbs_typical and
       prbs). Open: rows flow_setup_slack and flow_hold_slack with the output
       constraints, which wait for the flow.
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
       wake_upset_code_bit (full training) at all four corners; rows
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
       are averaged. A search whose trip lies outside 0 to 31 raises
       range_error, which ends training in FAULT.
     - Logic-bench cases state_offset_limit (TRAINED within one level step of
       the ideal) and state_offset_beyond (range_error) at all four corners,
       and dead_swap_tt (flagged); rows rlm and training_flags.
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
       impedance in every deck.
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
     - One more trial at a rail before range_error. Moving the comparator trim
       by a known number of steps for a tap, to pull in a larger state
       difference, and a flag for a difference that stays, were built and
       passed the logic bench on the logic before its restructuring for the
       flow, and are not merged (design failures, Training).
     - Logic-bench cases state_offset_limit and state_offset_beyond at each
       corner's absorbable limit.
   * - E4
     - Refining the MSB code alone hands the error to the inner level, and the
       trim time-out had no margin.
     - serious
     - The refinement moves the common code against the outer taps, then the
       LSB code. The trim time-out is 88 (W + 3) word clocks.
     - Logic-bench cases ratio_error_3pct_tt and ratio_error_8pct_tt; rows rlm
       and reset_to_trained.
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
       slow_steps_half_wait_tt (listed miss, see R3) and
       slow_steps_half_wait_flagged_tt.
