Crossed corners
===============

The four sign-off corners move process, supply, temperature and passives
together: slow devices at low supply with resistors and capacitors high, fast
devices at high supply with them low. The specification's ranges (1.71 to
1.89 V, -50 to 125 °C, processes tt, ss and ff, passives high or low) also
allow crossings, where one of these works against the others. A block that
depends on a balance between two of them, such as a latch window against a
logic delay or a loop pole on a resistor against a transistor's
transconductance, can fail at a crossing while it passes every sign-off
corner. Before the corners are closed, the shortest bench of each block is
run once at the six crossings below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 18 36

   * - Corner
     - Process
     - Supply (V)
     - Temp (°C)
     - Passives
     - Crossing
   * - x1
     - ss
     - 1.89
     - -50
     - high
     - slow and cold at high supply
   * - x2
     - ff
     - 1.71
     - 125
     - low
     - fast and hot at low supply
   * - x3
     - ss
     - 1.71
     - -50
     - low
     - slow devices, low passives
   * - x4
     - ff
     - 1.89
     - -50
     - high
     - fast devices, high passives
   * - x5
     - ss
     - 1.71
     - 125
     - low
     - slow and hot, low passives
   * - x6
     - ff
     - 1.71
     - 125
     - high
     - fast and hot at low supply, high passives

"Passives" sets the kit's resistor and capacitor corners together (res and
cap both high or both low).

Running the corners
-------------------

You run them with ``make crossed-corners``. The target calls ``signoff sim``
on ``corners/crossed.toml``, which includes the project's sign-off
configuration and adds the six corners, so every bench, cell and row is the
one that sign-off judges. The configuration is kept out of ``signoff/``
because CI runs every configuration there, and the locked corners are not
touched. The target runs the serializer, wake and comparator benches. Each
bench runs once at each corner at nominal devices (no mismatch samples), two
runs at a time, with its runs under ``build/crossed/spec/``.
With serializer and wake alone the target took about 9 minutes (17 CPU
minutes), and the comparator adds about 16 CPU minutes. It ends with an
error when a binding row is missed.

Results
-------

Every figure below comes from one run of ``make crossed-corners`` on the
schematic, made before the output stage was drawn, so no extracted netlist
was simulated, and before the package, the decoupling, the tracking reference
current and the comparator's redesign were added. The target was not run
again after them. Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 9 9 9 9 9 9

   * - Row (bench)
     - Unit
     - Limit
     - x1
     - x2
     - x3
     - x4
     - x5
     - x6
   * - serializer_order (serializer)
     - bits
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - serializer_margin (serializer)
     - ps
     - at least 100 (stretch)
     - 390
     - 396
     - 360
     - 421
     - 361
     - 396
   * - cm_settle (wake)
     - ns
     - at most 200
     - 51.2
     - 28.6
     - 51.2
     - 38.9
     - 27.9
     - 20.6
   * - cmfb_phase_margin (wake)
     - deg
     - at least 45
     - 62.6
     - 62.7
     - 56.7
     - 62.1
     - 61.3
     - 69.9
   * - switch_excursion (wake)
     - mV
     - at most 150 (stretch)
     - 130
     - 90
     - 91
     - 115
     - 53
     - 106
   * - comparator_decisions (comparator)
     - decisions
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - offset_trimmed_mv (comparator), nominal devices
     - mV
     - at most 2 (row on samples at tt)
     - 0.16
     - 0.16
     - 0
     - 0.16
     - 0
     - 0.16
   * - settle_worst_ns (comparator)
     - ns
     - within Wc, 16 ns
     - 5.4
     - 4.1
     - 5.8
     - 5.2
     - 4.9
     - 5.8
   * - decision_time_ns (comparator)
     - ns
     - 2 (plan)
     - 1.44
     - 1.41
     - 1.91
     - 1.09
     - 1.89
     - 1.41

The comparator figures come from ``signoff sim`` of the comparator bench at
the same six corners through a scratch configuration of the same form, on
the comparator as committed, before its comments were last edited; the
serializer and wake figures from the run of ``make crossed-corners`` before
the comparator joined the target.

Every row holds at every crossing. The least margins are these:

- The tail and top-source excursion reaches 130 mV at x1, the largest of the
  six. Both top nodes dip from their held 1.153 V to 1.023 V while the
  data toggle, and the tails move by 49 mV.
- The CMFB phase margin is lowest at x3 (56.7°), with the loop's unity gain
  at 43.7 MHz.
- The common mode settles slowest at x1 and x3 (51.2 ns), both slow and cold.
- The comparator decides from 1 mV in 1.91 ns at x3 and 1.89 ns at x5, close
  to the plan's 2 ns, and its slowest input path settles in 5.8 ns, well
  within the logic's wait of 16 ns.

The serializer bench cannot see the corner's name, so it picks the logic's
output delay from the supply. In these runs, made before the logic went
through the flow, the delays were estimates: 0.45 ns at 1.89 V (x1, x4) and
1.4 ns at 1.71 V (x2, x3, x5, x6). The bench now reads the flow's delays. At x1 the slow latch muxes therefore take the earliest data,
which tests their hold against a slow clock path. The logic's own delay at a
crossing was not simulated, because the standard cells have no Liberty at
these corners.

Not run
-------

- Benches train and lane were not run at the crossed corners, so the trained
  codes, levels, eyes and bit errors are known at the four sign-off corners
  only.
- No mismatch sample was run at a crossed corner.
- No figure comes from an extracted layout.
