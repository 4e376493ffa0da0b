Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan, working concrete cases by hand at the worst corner.
A second reading of the plan and the specification added case C1. Nothing in
either review was simulated. The table keeps each finding, what was done about
it, and the test or run that covers it now. "Open" names the part of the work
that will cover it.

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
     - Each code stops after its second reversal, at most three passes, and the
       code whose level sits just above its tap is kept. The lane program's own
       search follows the same rule.
     - Bench train at every corner (the program's search). Open for the logic:
       the logic bench cases at four corners, noise 0 and 0.5 mV, residual
       offset 0, 0.3 and 0.65 mV, and rows reset_to_trained and
       training_flags, which wait for the logic and the model.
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
       waits W word clocks after each code change, W from a code-step
       transient, and the model adds that lag.
     - Open. The program's search takes each decision from the settled
       operating point at the trial code, so it does not exercise the lag. The
       code-step transient in bench train and the logic-bench case with half
       the wait come with the model and the logic.
   * - R4
     - The reference pair only ever sees positive taps, so the negative levels
       compare against the wrong sign and push the codes to a rail.
     - serious
     - A neg control crosses the reference pair alone. The search compares -3
       and -1 with neg set.
     - Row comparator_decisions at every corner (bench comparator): 2 mV
       either side of all four taps in both swap states. Open for the logic:
       the logic-bench case with V0 unequal to -V3.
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
     - No comparator check at wake. Held codes carry parity, and the lane is
       trained after a fixed wait that covers the wake bench's settling.
     - Open: logic-bench cases (wake with held codes, wake with a flipped code
       bit) and rows idle_to_trained and training_flags, which wait for the
       logic and the model.
   * - R9
     - With two trim bits swapped the search lands on nearly the same currents
       and every row still passes, so such a planted fault proves nothing.
     - serious
     - A fault is committed only once signoff shows its row failing. The model
       flags a level table that is not monotonic, and row training_flags holds
       its flags.
     - Open: the four faults come with the model, the logic and the drawn
       output stage.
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
     - Level table and CPU budget corrected, and the lane shortened to 100 ns.
     - Codes printed by bench train at ss_hot, and per-bench times in the CI
       log.
   * - C1
     - The model scales the whole comparator input by (1 + g dVcm), so its
       threshold never moves with common mode. With the pads 30 mV from tc the
       chip balances at about 445 mVppd at the far end while the model finds
       codes for 486.
     - serious
     - The model's decision applies the common-mode factor to the pad term
       only, sigma (Vpad (1 + g dVcm) - rho Vref), with g fitted to the
       comparator's common-mode sweep and dVcm from the driver at the same
       corner.
     - Not built yet: the rule stands in the model's pending entry. Row
       far_swing today comes from the transistor search, whose comparator
       sees the real common mode.
