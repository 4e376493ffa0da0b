Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix that stands in the sources now.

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

An eye test sampled inside an edge
  A test with one symbol of ISI measured 0.178 V where 0.14 V was expected,
  because the chosen phase lay inside an edge where the mixed values partly
  cancel the ISI. The synthetic edges now end before a sampling phase.

An ASCII raw file cut inside its last number was read
  The reader now requires the newline that ngspice writes after every value.

Energy window past the last sample
  The last transient sample lies slightly before the stop time, which put the
  window outside the data. The test's window now ends at the last sample.
