ribtx4 datasheet
================

ribtx4 is a PAM4 transmitter lane for SKY130 that sends 4 Gb/s as 2 GBd from
a 32-bit word at 125 MHz, for the instrument links of a spacecraft payload
chip. It runs from 1.8 V ±5 % over -50 to 125 °C. A current-steering bridge
driver with common-mode feedback drives a 100 Ω back-terminated pad pair at a
0.9 V common mode, and the lane trims its own four levels on chip by
comparing each held level, in both input polarities, against a resistor
ladder. After a power-down the lane wakes with its held codes in 28 word
clocks (0.22 µs), and a full training from reset takes 840 word clocks
(6.7 µs) in the sign-off runs and at most about 1,650 with every trial at its
longest.

The IP is two parts: tx_logic, synthesisable SystemVerilog for the standard
cells of sky130_fd_sc_hd, and tx_lane, the transistor-level serializer,
predrivers, output stage, comparator, ladder and decoupling. Of tx_lane only
the output stage (tx_driver) is drawn; the other blocks are schematics, so
tx_lane is not yet a hard macro (see Known limits). tx_logic goes in the core,
and the two connect as in the pin tables.

Data path
---------

A word enters tx_logic on the edge of CK250 (250 MHz) where the word clock
(CK250 divided by two) rises. The logic maps each bit pair in Gray order onto
a most and a least significant stream, 8 bits of each every CK250 cycle.
Four 2:1 latch multiplexers on each stream, clocked by CK250, and one 4:1
multiplexer, clocked by four 500 MHz phases P0 to P270, serialise them to
2 GBd. CMOS predrivers drive the output stage, whose two bridges (3.6 and
1.8 mA nominal) sum into the 100 Ω back-termination and the line. The
bridge's PMOS sources are set by a five-transistor CMFB amplifier from the
termination's centre tap, against the ladder's centre tap (tc). Each bridge
tail and top source has a 5-bit trim over ±25 %.

Pins
----

tx_logic
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Function
   * - ck250
     - in
     - 250 MHz clock, the same as the latch muxes' CK250
   * - rst_n
     - in
     - asynchronous reset, active low, released inside through a two-register synchroniser
   * - link_en
     - in
     - lane wanted; low puts a trained lane into IDLE with its codes held
   * - prbs_en
     - in
     - PRBS7 (x^7 + x^6 + 1) in place of data
   * - data[31:0]
     - in
     - word, the first bit pair leaving first, the first bit of a pair the Gray MSB
   * - comp_out
     - in
     - comparator decision, synchronised by two registers
   * - word_clock
     - out
     - CK250 divided by two; a word is taken on the CK250 edge where it rises
   * - msb[7:0], lsb[7:0]
     - out
     - streams to the latch muxes; one held symbol during training
   * - driver_en
     - out
     - output stage enable
   * - trim_m[4:0], trim_l[4:0]
     - out
     - MSB and LSB bridge codes, I = I_nom (0.75 + 0.5 code/31)
   * - comp_en, comp_sel, comp_neg, comp_swap, comp_short
     - out
     - comparator enable, inner taps, negative reference, pads and reference crossed, inputs on the centre tap
   * - comp_trim[4:0]
     - out
     - comparator offset trim
   * - comp_clk
     - out
     - comparator clock, high for one word clock a decision
   * - trained
     - out
     - codes applied and data flowing
   * - cal_timeout, trim_timeout, range_error, swap_error
     - out
     - training flags, held until reset; swap_error marks a comparator whose
       two swap states stay more than 12 codes apart (a dead swap)
   * - state[3:0]
     - out
     - OFF 0, SETTLE 1, COMP_CAL 2, LEVEL_TRIM 3, TRAINED 4, IDLE 5, WAKE 6, FAULT 7

tx_lane
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Pin
     - Direction
     - Function
   * - dm0 to dm7, dl0 to dl7
     - in
     - msb[7:0] and lsb[7:0] of tx_logic
   * - ck250, p0, p90, p180, p270
     - in
     - 250 MHz clock and the four 500 MHz phases, 50 % duty, P0 rising with each CK250 edge
   * - trim_m4 to trim_m0, trim_l4 to trim_l0, en
     - in
     - bridge codes and enable from tx_logic
   * - comp_en, sel, neg, swap, short, ctrim4 to ctrim0, comp_clk
     - in
     - comparator controls from tx_logic
   * - comp_out
     - out
     - comparator decision to tx_logic
   * - iref
     - in
     - reference current into the output stage's bias, 96 µA R(tt, 27 °C)/R(corner, temperature) ±10 % on nominal devices (see Reference current)
   * - ref_top, ref_bot
     - in
     - ladder references, 1.025 and 0.775 V from a buffer of about 50 Ω, setting the 500 mVppd outer swing at the near-end pads and tc at 0.9 V
   * - padp, padn
     - out
     - line, 100 Ω differential, 0.9 V common mode
   * - vdd_ser, vss_ser
     - supply
     - 1.8 V and ground of the serializer, clock buffers and predrivers, at least one pin each
   * - vdd_drv, vss_drv
     - supply
     - 1.8 V and ground of the output stage (tails, top sources, CMFB and bias) and the ladder
   * - vdd_aux, vss_aux
     - supply
     - 1.8 V and ground of the comparator

Reference current
~~~~~~~~~~~~~~~~~

The output stage's currents are mirrored from iref, so the swing is iref times
the load. iref must follow the termination's resistor, a res_generic_po, as a
bandgap voltage across an on-chip res_generic_po gives it: 96 µA at tt and
27 °C, scaled by R(tt, 27 °C)/R(corner, temperature) of that resistor (75.8,
88.6, 96 and 117.7 µA at ss_hot, ss_cold, tt and ff_cold), within ±10 %. The
benches make it from a bench voltage over a res_generic_po of the
termination's own size (``benches/bench_iref.spice``). 96 µA rather than
100 µA centres the window: the far end's 100 Ω does not follow the resistor,
so the untrimmed swing still rises at ff_cold and falls at ss_hot. With the
reference at 90 and 110 % of its value the training must end without a flag
and hold the ratio and the far-end swing (rows training_flags_iref, rlm_iref
and far_swing_iref, bench train at ss_hot and ff_cold). This window is shown
on nominal devices. With mismatch, a reference 10 % low at ss_hot can leave
the outer level short of its tap at code 31, and training then ends in
range_error. In the CI run of the Performance table it trained to codes 27
(ss_hot, 90 %) down to 2 (ff_cold, 110 %), so ff_cold at 110 % sits two codes
from the rail, one closer than the three that the plan aims for.

The ladder references ref_top and ref_bot set the trimmed swing directly: an
error of 1 % in their difference moves the near-end outer swing by 1 %, and an
error in their mean moves tc and the common mode. The sign-off benches hold
them at 1.025 and 0.775 V through 50 Ω. They must come from the same bandgap,
within ±1 % of their difference, so that the far-end swing keeps its margin
over 450 mVppd.

Supplies and decoupling
~~~~~~~~~~~~~~~~~~~~~~~

The serializer's blocks, the output stage and the comparator each have a
supply and a ground of their own, so the predrivers' edges do not return
through the tails' ground. tx_lane carries its own decoupling (tx_decap),
nfet_01v8 MOS capacitors of 7 x 4 µm.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 30

   * - Array
     - Value
     - Resonance with 2 nH
     - Gate area
   * - vdd_ser to vss_ser
     - 1 nF
     - 113 MHz, Q about 3.5
     - 0.126 mm²
   * - vdd_drv to vss_drv
     - 200 pF
     - 252 MHz, Q about 8
     - 0.025 mm²
   * - vdd_aux to vss_aux
     - 200 pF
     - 252 MHz, Q about 8
     - 0.025 mm²
   * - vdd_ser to vss_drv, vdd_drv to vss_ser
     - 200 pF each
     - returns the predrivers' gate charge inside the IP
     - 0.025 mm² each

The arrays hold 0.23 mm² of gate, about 0.29 mm² drawn, seven times the output
stage's area. The sign-off benches feed each supply and ground pin through
1 nH and 0.2 Ω from the board, and the budget is a local supply (vdd - vss at
each domain) within 50 mV of its mean while toggling (row supply_ripple).

Operation
---------

Enable and training
~~~~~~~~~~~~~~~~~~~

With link_en high after reset, the sequencer enables the output stage
(SETTLE, 32 word clocks), calibrates the comparator's offset with its inputs
on the centre tap (COMP_CAL), and trims the levels (LEVEL_TRIM). The level
trim holds one symbol at the pads and finds one code for both bridges against
the outer taps by four successive approximations (positive and negative
level, each with the comparator's inputs straight and swapped), keeping the
rounded-up mean of the four trip codes. With that code held it finds the LSB
code's trips against the inner taps and against the outer taps, and keeps
round((3 x_i + x_o)/4) of the two mean trips, which sets the inner level to a
third of the outer level as it stands, so the level-mismatch ratio is trimmed
directly. Because the comparator's own offset moves the two swap states' trip
codes in opposite directions, it cancels in their mean. The logic waits
W = 10 word clocks after a driver code change and Wc = 2 after a comparator
control change before each decision. trained rises in TRAINED, and the data
(or PRBS7) flows from the next word.

Where a pair's trips lie beyond a rail, the comparator trim is moved by 8
steps for that tap and the pair runs again, at most four times. A calibration
whose offset lies beyond the trim range ends in cal_timeout, a search whose
trip stays outside codes 0 to 31 in range_error, two swap states that stay
more than 12 codes apart in swap_error, and a level trim longer than 1,715
word clocks (the count with every trial at its maximum plus 10 %) in
trim_timeout. Each flag holds the sequencer in FAULT until reset.

Idle and wake
~~~~~~~~~~~~~

link_en low in TRAINED puts the lane into IDLE with the output stage off and
the trained codes held. link_en high again wakes it (WAKE): with valid codes
they are applied with the enable and trained rises 25 word clocks later, 28
word clocks from link_en in all; otherwise the lane trains fully. link_en low
before TRAINED returns to OFF and clears the valid bit, so half-trained codes
are never woken.

A wake applies the codes of the last full training without comparing the
levels again. The far-end swing with held codes follows the die temperature,
because the far end's resistor does not follow the reference current, and
codes trained at -50 °C or at 27 °C and held at 125 °C leave it below
450 mVppd. After the die temperature has moved from that of the training,
reset the lane so that it trains again.

The held codes and the valid bit are one 22-bit SECDED word, checked on every
word-clock step in TRAINED and IDLE. A single upset, such as a single-event
upset in orbit, is corrected in place on the second step after it, so a
flipped bit reaches the trim outputs for at most 4 CK250 cycles and traffic
goes on. A double upset clears the valid bit in IDLE, so the next wake trains
fully, and starts a full training in TRAINED.

PRBS
~~~~

prbs_en high sends PRBS7 in place of data, 32 bits a word, bit 0 first,
mapped like data. The lane's sign-off runs use it at every corner.

Timing
------

Clocks
~~~~~~

You supply CK250 and the four phases from one time base. The 2:1 latch muxes
capture on CK250's falling and rising edges, and the 4:1 muxes pass input k
while P(k+90) is high and P(k+180) is low. The sign-off benches feed every
clock with 50 ps edges through 50 Ω.

tx_logic and the latch muxes must take CK250 from one balanced tree: the
logic's ports are timed from its registers' mean clock arrival, and the latch
muxes' clock buffer input must see the same arrival.

Logic
~~~~~

tx_logic goes through the stock OpenROAD flow on sky130hd (``make flow``,
``flow/tx_logic.sh``) with 5 % derates on cells and nets. sky130_fd_sc_hd's
Liberty covers 1.60 V at 100 and -40 °C and 1.95 V at -40 and 100 °C only. No
Liberty lies at the lane's lowest supply of 1.71 V and -50 °C, so the flow
repairs and judges both 1.60 V files, each of which bounds its end of the
temperature range at 1.71 V, and both 1.95 V files for the highest supply of
1.89 V at either end. The script's header gives the Liberty comparisons behind
this. The comparator's decision passes two synchroniser registers, and every
path from the second one to the registers that hold the decision is timed in
one cycle, so a decision that resolves as late as the comparator's slowest
(a 0.1 mV input at ss_cold) is still timed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Port group
     - Constraint, from the registers' mean CK250 arrival
   * - msb, lsb
     - change 0.2 to 1.7 ns after CK250 rises, loaded by 10 fF
   * - data, prbs_en
     - arrive 0.1 to 1.0 ns after CK250 rises
   * - analog controls, status and word_clock
     - settle by the next edge of the word clock
   * - rst_n, link_en, comp_out
     - asynchronous, into two-register synchronisers

The streams' window is the latch muxes' own, measured by the serializer bench
with the logic's delay forced (``make latch-window``): every bit came out in
its place with the streams changing 0.1 ns after CK250 at ff_cold and 1.8 ns
after it at ss_hot and ss_cold, while at 2.0 ns half of the latch muxes'
outputs changed outside their windows, because latch A's falling edge then
takes the next bit, and the bench gave no figure. The window keeps 100 ps
inside the runs that passed.

Performance
-----------

The figures below come from one whole run of ``.ci/run`` (``signoff run`` on
``signoff/ribtx4.toml`` and ``signoff/tx_driver.toml``, the run of the README's
Results) at the four corners:
tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C), ss_cold (1.71 V, -50 °C) and
ff_cold (1.89 V, -50 °C). The source column tells where each figure comes
from: the lane and level benches simulate every block as transistors with the
output stage from its extracted layout (extracted), the comparator and
serializer benches their schematics (schematic), the training runs the
Verilated logic on the model (model), and the logic's timing the routed block
(flow).

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 10 10 10 10

   * - Figure
     - Source
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - PRBS7 bit errors (bits compared)
     - extracted
     - 0
     - 0 (288)
     - 0 (288)
     - 0 (288)
     - 0 (290)
   * - Far-end eye height, smallest of three (mV)
     - extracted
     - 45
     - 90.7
     - 86.3
     - 92.6
     - 92.0
   * - Far-end eye width, open at some threshold (UI)
     - extracted
     - 0.35
     - 0.783
     - 0.747
     - 0.822
     - 0.813
   * - Far-end outer swing after trim (mVppd)
     - extracted
     - 450
     - 468
     - 472
     - 473
     - 469
   * - Level-mismatch ratio after trim (at code 16)
     - extracted
     - 0.98
     - 0.993 (0.993)
     - 0.988 (0.989)
     - 0.999 (0.999)
     - 1.000 (1.000)
   * - Common mode while toggling (V)
     - extracted
     - 0.84 to 0.96
     - 0.888 to 0.909
     - 0.888 to 0.911
     - 0.895 to 0.900
     - 0.890 to 0.908
   * - Local supply ripple, worst domain (mV)
     - extracted
     - 50
     - 9.3
     - 9.2
     - 8.4
     - 9.6
   * - Enable to common mode within 20 mV (ns)
     - extracted
     - 200
     - 28.4
     - 37.1
     - 59.9
     - 37.8
   * - CMFB phase margin with the channel (deg)
     - extracted
     - 45
     - 61.1
     - 65.3
     - 62.3
     - 56.0
   * - Energy per bit, through the package (pJ/bit)
     - extracted
     - 22 at tt
     - 4.86
     - 4.35
     - 4.30
     - 5.46
   * - Reset to trained (word clocks)
     - model
     - 2,000
     - 840
     - 840
     - 840
     - 840
   * - Idle to trained with held codes (word clocks)
     - model
     - 64
     - 28
     - 28
     - 28
     - 28
   * - Trained codes, MSB, LSB, comparator
     - model
     -
     - 12, 12, 15
     - 20, 20, 15
     - 15, 15, 15
     - 7, 7, 15
   * - Trained codes with iref at 90 and 110 %
     - model
     -
     -
     - 27, 27 and 14, 14
     -
     - 12, 12 and 2, 2
   * - Model's eye height against the lane's (error)
     - model
     - 20 %
     - 3.7 %
     - 5.9 %
     - 5.3 %
     - 0.2 %
   * - Comparator trim reach (mV)
     - schematic
     - 25
     - 33.75
     - 42.25
     - 28.25
     - 28.75
   * - Comparator offset after trim, mean of the swap states (mV)
     - schematic
     - 2
     - 0.31
     - 0.16
     - 0.47
     - 0.47
   * - Comparator slowest input path to 0.1 mV (ns)
     - schematic
     - 16
     - 3.8
     - 5.6
     - 6.5
     - 2.7
   * - Comparator decision from 1 mV (ns)
     - schematic
     - 2
     - 1.41
     - 1.87
     - 1.81
     - 1.08
   * - Serializer window margin (ps)
     - extracted
     - 100
     - 395
     - 360
     - 358
     - 419
   * - Logic's clock-to-output to the latch muxes (ns)
     - flow
     -
     - 0.58
     - 1.31
     - 1.36
     - 0.33

The routed tx_logic has a worst setup slack of 0.206 ns at ss_n40C_1v60 and
a worst hold slack of 0.126 ns at ff_n40C_1v95 over the four judged Liberty
corners with the derates, and no routing or antenna violation. On eight
mismatch samples at tt the trimmed ratio is 0.980 to 0.998 and the far-end
swing 461 to 471 mVppd. On sixteen comparator samples at tt the offset at
code 16 spreads with a sigma of 4.30 mV and the trimmed offset is 0.31 to
0.47 mV; on eight samples at each of ss_cold and ff_cold it is 0.47 to
0.63 mV. The output stage passes DRC and LVS and covers 40,446 µm².

The lane compares 288 to 290 bits at each corner, which shows no low error
rate: ngspice's devices are silent in a transient. The model's error rate is
an estimate, with 1 mV rms noise at the slicer and 2 ps rms random jitter
assumed. Its bathtub at tt, with the three slicers at their levels of the best
phase, opens 0.58 UI at 1e-12. The eye width of 0.78 UI is the phase range
over which some threshold still separates each eye's two symbol groups, so a
slicer at one fixed threshold sees a narrower eye.

Plots
~~~~~

.. image:: eye_tt.png

.. image:: eye_ss_hot.png

The far-end eyes of bench lane at tt and ss_hot, the corner with the smallest
eye (extracted output stage, through the package), from the same CI run.

.. image:: bathtub_tt.png

The model's bathtub at tt on the same run's block figures (``make bathtub``).

.. image:: training_tt.png

Training at tt, the Verilated logic on the model (bench train).

.. image:: channel_loss.png

The channel model's loss from its .ac run (``make channel-plot``).

.. image:: tx_driver_layout.png

The output stage's layout, 195.4 x 207.0 µm (``make layout-plot``).

Receiver slice
--------------

rx_lane is the receiver that the link bench puts at the far end in place of
the bench's 100 Ω. It terminates the pads with rx_term (2 × 50 Ω
res_generic_po, centre tap floating) and slices each symbol against three
thresholds at quarter rate: four phases at 500 MHz, three StrongARM slicers
a phase, each with a threshold pair fed from rx_vref and a 6-bit trim of its
own. rx_phase moves the four bench phases by a code, four rx_clkbuf drive the
slicers, and rx_demux takes each slicer's held decision in the middle of its
hold and brings the 24 decisions of each cycle into rck250 (ck0 divided by
two). rx_datapath, synthesisable SystemVerilog, decodes them to Gray and bits,
assembles 32-bit words and checks PRBS7. It is a first cut: every block is a
schematic with estimated wire loads, and the link bench runs outside CI
(Known limits).

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Pin of rx_lane
     - Direction
     - Function
   * - farp, farn
     - in
     - far-end pads, terminated inside by rx_term
   * - ref_top, ref_bot
     - in
     - references of rx_vref, 1.025 and 0.775 V from a buffer of about 50 Ω
   * - p0, p90, p180, p270
     - in
     - four 500 MHz phases from the transmitter's time base, after the board's
       skew
   * - pc5 to pc0
     - in
     - rx_phase code, MSB first, 0 to 63
   * - t<s>_5 to t<s>_0
     - in
     - trim of slicer s (s = 3p + j, p the phase, j 0 lower, 1 centre, 2
       upper), MSB first, code 32 the centre
   * - rck250
     - out
     - receiver word clock, ck0 divided by two
   * - d0 to d23
     - out
     - d[3k + j] is the thermometer bit of kind j of symbol k of the rck250
       cycle, k = 0 the earliest; d changes just after rck250 rises
   * - vdd_rx, vss_rx
     - supply
     - the receiver's own domain, with rx_decap (1 nF) inside

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port of rx_datapath
     - Function
   * - rck250, rst_n, d[23:0]
     - d taken on rck250's falling edge, reset low
   * - word[31:0], word_valid
     - 32-bit words of the recovered bits, in the transmitter's bit order, valid
       every second cycle
   * - locked
     - set after two cycles whose eight centre bits follow the PRBS7 recurrence
       from a state that is not zero, held until reset
   * - errors[11:0], compared[11:0]
     - bits in error and bits compared after lock, both bits of each symbol,
       saturating

Clocking. rx_phase covers the whole 2 ns period in 64 codes (31.25 ps a code
nominally), so any board skew between the transmitter's phases and the
receiver's is reached; the delay from the bench phase to ck0 runs from about
1.3 to 3.3 ns over the codes at tt. The slicers decide on ck's rising edge and
hold q for one period; the demux captures each decision 1 ns after its edge.

Thresholds. rx_vref's taps sit at 0.9663, 0.9 and 0.8337 V at tt (Vt = 132.6
mV differential), the upper slicers take (tp, tn), the lower the same taps
crossed and the centre (tc, tc). The threshold pair is the signal pair's copy,
so a slicer at code 32 sits on its tap difference to within 4 mV at every
corner. The trim is sign and magnitude about code 32: binary units on either
drain, each switched at its gate between the centre tap and vss, so a unit off
holds no charge from one decision to the next. It moves each slicer's own
threshold, so the link sets it at the middle of the received eye, not at the
ladder.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 10 10 10 10

   * - Receiver block figure
     - Limit
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rx_phase largest step (ps)
     - at most 47
     - schematic
     - 37.3
     - 40.5
     - 39.4
     - 42.7
   * - rx_phase reversals
     - 0
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - Buffered phases' duty (%)
     - 45 to 55
     - schematic
     - 50.9 to 51.7
     - 51.1 to 52.8
     - 49.7 to 50.9
     - 50.6 to 51.2
   * - rx_phase and clock buffers' power (mW)
     - printed
     - schematic
     - 3.62
     - 3.36
     - 3.05
     - 3.92
   * - Slicer trim reach from code 32 (mV)
     - at least 100
     - schematic
     - 181.5
     - 166.8
     - 66.8 (missed)
     - 192.2
   * - Slicer trim step at code 32, centre (mV)
     - printed
     - schematic
     - 11.1
     - 9.7
     - 4.8
     - 13.0
   * - Slicer wrong 5 mV decisions
     - 0
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - Slicer offset at code 32, nominal (mV)
     - printed
     - schematic
     - -0.1
     - -0.1
     - -0.1
     - -0.1
   * - Outer slicers at code 32 (mV)
     - printed
     - schematic
     - -+135.8
     - -+135.5
     - -+136.0
     - -136.4, +136.3
   * - Slicer decision from 5 mV (ps)
     - printed
     - schematic
     - 462
     - 560
     - 569
     - 358
   * - Sampling instant after bench p0 at phase code 0 (ps)
     - printed
     - schematic
     - 1,354
     - 1,703
     - 1,631
     - 1,081

The block figures come from single-bench runs of rx_phase and rx_slicer
(``signoff sim``, schematic) on this revision's decks, the same decks that CI
runs. The offset at code 32 spreads with a sigma of 4.70 mV over 16 mismatch
samples at tt (row rx_slicer_offset_sigma, at most 6). The nominal offset is
that of the bisection's last step, 0.25 mV. The trim's step is coarsest at
code 32 and shrinks with the code, and it follows the pairs' overdrive, so
it is 4.8 mV at ss_cold and 13.0 mV at ff_cold: the link's picks leave a
threshold at most half a step from its eye's middle. rx_phase with its four
clock buffers draws 3.62 mW at tt, against a plan of about 2.5: 2.39 mW in the
interpolator and 1.24 mW in the buffers, whose output stages were cut to 0.6
of their first size (4.24 mW before) for the receiver's energy.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 10 10 10 10

   * - Link figure (bench link)
     - Limit
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Receiver bit errors in 304 bits
     - 0
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - Smallest slicer margin (mV)
     - at least 20
     - schematic
     - 30.9
     - 24.4
     - 41.5
     - 30.7
   * - Receiver energy (pJ/bit)
     - at most 2 at tt
     - schematic
     - 1.63
     - 1.54
     - 1.39
     - 1.71
   * - Link energy (pJ/bit)
     - at most 6 at tt, stretch
     - schematic
     - 6.43
     - 5.62
     - 5.55
     - 7.39
   * - Eye at the receiver's pads (mV, UI)
     - printed
     - schematic
     - 93.2, 0.796
     - 82.9, 0.737
     - 92.8, 0.816
     - 94.1, 0.826

The link figures come from runs of bench link (``signoff sim`` of
link/link.toml, the bench of make link-corners) on this revision, schematic
receiver with the output stage extracted. The link runs outside CI, so its
rows stay in signoff/pending.


Comparison with the SiGe original
---------------------------------

The SiGe original is the LVDS driver of "A SiGe BiCMOS LVDS Driver for
Space-Borne Applications", a current-steering bridge with PFET top switches,
HBT bottom switches and common-mode feedback, designed for the same
temperature range as ribtx4's output stage. The table sets the two side by
side. The original's figures are taken from that document, in the section
given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 16 34 34 16

   * - Parameter
     - SiGe original
     - ribtx4
     - Original's section
   * - Process
     - 180 nm SiGe BiCMOS, 3.3 V CMOS devices and SiGe HBTs
     - SKY130, 1.8 V devices of sky130_fd_pr
     - 2.1.4, 3.1
   * - Supply
     - 3.3 V, simulated and tested from 3.0 to 3.6 V
     - 1.8 V ±5 % (1.71 to 1.89 V)
     - 3.3.3, 4.1
   * - Common mode
     - 1.25 V reference from a 3 kΩ and 1.85 kΩ divider of the supply
     - 0.9 V from the ladder's centre tap (tc)
     - 3.2.1, 3.2.3
   * - Top switches
     - PFET
     - pfet_01v8, 300 µm a slice, well on the top node
     - 3.2.2
   * - Bottom switches
     - npn HBT, with a switching helper that limits the base-emitter voltage
       to about 900 mV
     - nfet_01v8_lvt, 50 µm a slice
     - 3.2.2
   * - Termination and common-mode sense
     - 100 Ω across the outputs at the load, common mode sensed by two
       50 kΩ resistors, no back-termination described
     - 100 Ω back-termination (2 x 50 Ω res_generic_po) whose centre tap is
       the sense, and 100 Ω at the far end
     - 3.2.1, 3.3
   * - Tail current
     - 3.5 mA from a 50 µA reference through current mirrors
     - 3.6 mA (MSB) and 1.8 mA (LSB) from a 100 µA reference, each with a
       5-bit trim over ±25 %
     - 3.2.3
   * - Swing
     - ±350 mV across the 100 Ω termination (700 mVppd)
     - 500 mVppd outer swing at the near-end pads (ladder), at least
       450 mVppd at the far end after trim
     - 3.3
   * - Data rate and coding
     - two levels (LVDS), 80 to 250 MHz output frequency in simulation,
       117 kHz to 200 MHz measured
     - PAM4, Gray-coded, 2 GBd (4 Gb/s) through 15 cm of flex
     - 3.3.1, 4
   * - Temperature range
     - -50 to 125 °C in simulation, -55 to 125 °C measured
     - -50 to 125 °C
     - 3.3.2, 4.1

Four of these changes are argued below by simulation: MOS bottom switches,
the 0.9 V common mode, the back-termination and the raised tail current. Each
has its own bench in ``benches/compare_*.sp``. compare_npn and compare_open
hold this design's output stage and its variants side by side. The stages
share the supply and the data sources, and each has its own predrivers,
channel and reference current, so that they differ only in the change.
compare_cm and compare_current run one stage and change its reference voltage
or current between operating points. Every stage drives the driver bench's
load (flex_channel with 200 fF at each end and 100 Ω at the far end). The
variants' subcircuits are in ``compare/``. Every bench runs on the schematic,
baseline and variant alike, so its figures for this design differ a little
from the extracted figures in the README.

You run all four with ``make compare``, which calls ``signoff sim`` on
``compare/compare.toml`` with ``--schematic`` and no mismatch samples. The
configuration includes the sign-off configuration and adds the four benches,
and it is kept out of ``signoff/`` because CI runs every configuration there.
The runs are left under ``build/compare/``. The whole target takes about
17 minutes on two cores, most of it the transients of compare_npn (10 minutes)
and compare_open (6 minutes).

The transients hold the outer positive level, step to the outer negative
level at 10 ns and then send two periods of a de Bruijn sequence of order 3
(64 symbols, every three-symbol run once) at 2 GBd, through 50 Ω sources with
50 ps edges into the predrivers. ``ribtx4_compare_eye`` writes that pattern
(``compare/pattern.spice``) and measures the far-end eye on the second period
with the lane's own eye measurement, taking the latency in whole symbols that
opens the smallest eye most. Height and width are those of the smallest of the
three eyes. ngspice takes one time step for all the stages of a deck, so an
eye height moves by up to about 2 mV with the other stages in the same deck.

MOS bottom switches
~~~~~~~~~~~~~~~~~~~

The original put npn HBTs at the bottom of its bridge, and the variant
(``compare/npn_driver.spice``) puts SKY130's own vertical npn there in place
of the nfet_01v8_lvt switches: eight emitters of sky130_fd_pr__npn_05v5_W1p00L2p00
for each switch, each emitter at about a quarter of its knee current at
code 31. Everything else is the drawn stage. The bases are driven in three
ways: from the predrivers as they are (base at vdd), from the same predrivers
whose last pull-up sits on a 1.5 V base rail, and from that rail through base
drivers four times as wide. The rail is a bench source that stands in for a
clamp such as the original's switching helper. The bench runs at ss_cold
(1.71 V, -50 °C), where headroom is least, at code 31 on both bridges.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (ss_cold, code 31)
     - MOS, as drawn
     - npn, base at vdd
     - npn, 1.5 V rail
     - npn, 1.5 V rail, 4x base driver
   * - Bottom switch drop, VDS or VCE (mV)
     - 80
     - 173
     - 239
     - 226
   * - Collector-base forward bias (mV)
     -
     - 853
     - 736
     - 754
   * - Base current, share of the emitter current (%)
     -
     - 21.6
     - 5.1
     - 5.9
   * - Tail margin, VDS - VDSAT of the fixed part (mV)
     - 475
     - 422
     - 329
     - 343
   * - Near-end outer swing (mVppd)
     - 696
     - 541
     - 648
     - 643
   * - Far-end outer swing (mVppd)
     - 659
     - 512
     - 614
     - 609
   * - Far end within 2 % of a step (ns)
     - 5.9
     - 6.5
     - 6.2
     - 6.4
   * - Far-end eye height (mV)
     - 135.2
     - 111.6
     - 28.4
     - 126.4
   * - Far-end eye width, open at some threshold (UI)
     - 0.84
     - 0.48
     - 0.12
     - 0.67

The run is bench compare_npn at ss_cold, schematic (``make compare``). The
MSB and LSB tails give the same margin. The same bench sweeps the base rail of
the stage with the wide base drivers at its operating point.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - Base rail (V)
     - VCE (mV)
     - Collector-base bias (mV)
     - Tail margin (mV)
     - Far-end level, outer positive (mV)
     - Base current share (%)
   * - 1.10
     - 661
     - 299
     - -49
     - 232
     - 4.1
   * - 1.20
     - 529
     - 438
     - 52
     - 288
     - 4.2
   * - 1.30
     - 419
     - 550
     - 154
     - 302
     - 4.2
   * - 1.40
     - 314
     - 655
     - 255
     - 309
     - 4.2
   * - 1.50
     - 226
     - 754
     - 343
     - 308
     - 5.9
   * - 1.60
     - 184
     - 828
     - 401
     - 279
     - 15.6
   * - 1.71 (vdd)
     - 156
     - 891
     - 459
     - 223
     - 33.1

The MOS stage's far-end level at the outer positive level is 334 mV in the
same run. The npn's emitter sits a base-emitter voltage below its base, and
at -50 °C that voltage is 0.97 to 1.03 V (VCE plus the collector-base bias in
the table). With the low pad near 0.73 V, an npn held out of saturation, as
the original's helper holds its HBTs, would need its tail below 0 V. Every
rail in the sweep therefore leaves the collector-base junction forward biased
by about 0.3 V or more, and below about 1.2 V the tail falls out of saturation.
Between those limits the base current takes 4 to 33 % of the tail current
away from the line, and the far-end level stays at least 24 mV below the MOS
bridge's. With the predrivers sized for the nfet gates the npn's edges are
slow, and a 1.5 V rail makes them slower still. Base drivers four times as
wide recover most of the eye but still leave it 9 mV lower and 0.17 UI
narrower than the MOS bridge's, and they need a rail of their own.

Note that the kit's npn model has no reverse transit time (tr = 0), so the
charge stored by a saturated switch, which slowed the original's HBTs ("A
SiGe BiCMOS LVDS Driver for Space-Borne Applications", section 3.2.1), is not
simulated here, and the npn figures are if anything
optimistic. Each pad also carries 24 npn collectors, each with 31 fF of
collector-substrate capacitance at zero bias in the kit's model.

0.9 V common mode
~~~~~~~~~~~~~~~~~

The original held its outputs at 1.25 V from a 3.3 V supply. The variant is
the same stage with its common-mode reference (tc) at 1.25 V, at 1.71 V. Bench
compare_cm finds the operating point at both outer levels, at codes 16 and 31,
and the common-mode loop gain from the closed-loop tap response as the wake
bench does. The margins are those of the MSB bridge's fixed parts, at the
outer positive level.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (code 31 unless stated)
     - ss_cold, 0.9 V
     - ss_cold, 1.25 V
     - ss_hot, 0.9 V
     - ss_hot, 1.25 V
   * - Common mode (V)
     - 0.897
     - 1.245
     - 0.897
     - 1.241
   * - Common mode less tc (mV)
     - -3.2
     - -5.3
     - -3.4
     - -8.8
   * - Near-end outer swing (mVppd)
     - 688
     - 696
     - 736
     - 750
   * - Far-end outer swing (mVppd)
     - 667
     - 675
     - 714
     - 728
   * - Top source VSD (mV)
     - 489
     - 223
     - 543
     - 217
   * - Top source margin, VSD - VDSAT (mV)
     - 274
     - -28
     - 196
     - -215
   * - Top source margin at code 16 (mV)
     - 305
     - 19
     - 239
     - -153
   * - Top switch drop (mV)
     - 124
     - 40
     - 58
     - 35
   * - Bottom switch drop (mV)
     - 80
     - 323
     - 109
     - 287
   * - Tail margin, VDS - VDSAT (mV)
     - 475
     - 578
     - 313
     - 476
   * - pgate (V)
     - 0.865
     - 0.813
     - 1.093
     - 0.977
   * - Common-mode loop gain at 1 MHz (dB)
     - 32.7
     - 28.5
     - 28.7
     - 21.0
   * - Common-mode loop unity-gain frequency (MHz)
     - 39.9
     - 31.1
     - 25.8
     - 14.1
   * - Common-mode loop phase margin (deg)
     - 65.7
     - 71.0
     - 69.3
     - 80.9

The runs are bench compare_cm at ss_cold and at ss_hot, schematic
(``make compare``). At 1.25 V the top sources keep only 0.22 V, less than
their saturation voltage at code 31 at both corners and at code 16 at ss_hot,
so they work as resistors. The loop still holds the common mode within 9 mV
and the stage its swing, because the amplifier pulls pgate lower, but the loop
loses 4.2 dB of gain at ss_cold and 7.8 dB at ss_hot, where its unity-gain
frequency falls from 25.8 to 14.1 MHz. The bottom switches lose gate drive as
their sources rise, and their drop grows from 80 to 323 mV. At 0.9 V every
source and tail keeps at least 190 mV over its saturation voltage, so the
headroom is shared between the top and the bottom of the bridge.

Back-termination
~~~~~~~~~~~~~~~~

The original drove the line from its current sources alone, with two 50 kΩ
resistors to sense the common mode. The variant
(``compare/open_driver.spice``) replaces the 2 x 50 Ω back-termination by two
res_high_po resistors of about 50 kΩ, whose centre tap still feeds the
amplifier. Its Miller capacitor moves from the centre tap to the two top
nodes, one unit on each, because the 25 kΩ sense would otherwise part it from
the outputs and the loop would have no phase margin. Without the termination
the same current gives about twice the swing, so the variant is run twice:
with the same reference current (equal current) and with half of it, 50 µA,
which gives about the same far-end swing as the terminated stage (equal
swing). Half the reference also halves the amplifier's tail current. Bench
compare_open runs at tt, with code 16 on both bridges.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (tt, code 16)
     - Back-terminated, as drawn
     - None, equal current
     - None, equal swing
   * - Reference current (µA)
     - 100
     - 100
     - 50
   * - Near-end outer swing (mVppd)
     - 542
     - 1101
     - 564
   * - Far-end outer swing (mVppd)
     - 514
     - 1047
     - 536
   * - Far-end eye height (mV)
     - 104.8
     - 108.6
     - 71.3
   * - Eye height, share of the far-end swing (%)
     - 20.4
     - 10.4
     - 13.3
   * - Far-end eye width, open at some threshold (UI)
     - 0.84
     - 0.74
     - 0.75
   * - Near-end overshoot past the final level after a step (% of the step)
     - 5.0
     - 6.4
     - 7.1
   * - Near end within 2 % of a step (ns)
     - 5.5
     - 9.5
     - 8.5
   * - Far-end overshoot after a step (% of the step)
     - 0.14
     - 0.20
     - 0.02
   * - Far end within 2 % of a step (ns)
     - 6.0
     - 4.1
     - 3.4
   * - Common-mode loop unity-gain frequency (MHz)
     - 35.2
     - 29.2
     - 21.0
   * - Common-mode loop phase margin (deg)
     - 61.9
     - 46.4
     - 50.2

The run is bench compare_open at tt, schematic (``make compare``). The share
of the swing is the eye height over the far-end swing of the same run. Without
the back-termination, what the far-end pads and the connector reflect is
reflected again at the near end and reaches the far end a round trip later as
intersymbol interference. At equal current the variant doubles the far-end
swing but opens the eye only 4 % more, and 0.11 UI narrower. At equal swing its
eye is 32 % lower and 0.09 UI narrower, and the near end takes 3 ns longer to
settle. The far end alone
settles sooner after the single step without the termination, but the eye,
which holds every three-symbol history of the pattern, is the figure that the
link sees.

Tail current
~~~~~~~~~~~~

The original ran 3.5 mA through its bridge, and this design runs 3.6 mA in the
MSB bridge and 1.8 mA in the LSB bridge, 5.4 mA in all. The variant scales
both tails to 3.5 mA in all (2.33 and 1.17 mA) by setting the reference
current to 64.8 µA, so every tail finger carries 0.648 of its current and the
trim spans the same ±25 % about it. The amplifier's tail hangs on the same
bias line and scales too, and the loop still holds the common mode within
3 mV of tc at code 31. Bench compare_current steps one code on both bridges
from 0 to 31 and finds the static near-end and far-end outer swings. The
lowest code at which the near end reaches the ladder's 500 mVppd stands in for
the code that training would find.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure (mVppd unless stated)
     - tt, 5.4 mA
     - tt, 3.5 mA
     - ss_hot, 5.4 mA
     - ss_hot, 3.5 mA
     - ss_cold, 5.4 mA
     - ss_cold, 3.5 mA
   * - Near-end outer swing at code 31
     - 662
     - 434
     - 736
     - 485
     - 688
     - 451
   * - Far-end outer swing at code 31
     - 642
     - 421
     - 714
     - 471
     - 667
     - 437
   * - Near-end outer swing at code 16
     - 536
     - 351
     - 598
     - 393
     - 558
     - 365
   * - Far-end outer swing at code 16
     - 520
     - 341
     - 580
     - 382
     - 541
     - 354
   * - Lowest code reaching 500 mVppd at the near end
     - 12
     - none
     - 6
     - none
     - 10
     - none
   * - Far-end outer swing at that code
     - 487
     -
     - 489
     -
     - 490
     -

The runs are bench compare_current at tt, ss_hot and ss_cold, schematic
(``make compare``). At 3.5 mA no code reaches the ladder's 500 mVppd at any of
the three corners, so training would end at code 31 with range_error. Even at
code 31 the far end misses the specification's 450 mVppd at tt (421) and at
ss_cold (437), and meets it only at ss_hot (471). At 5.4 mA the near end
reaches 500 mVppd at codes 6 to 12, which leaves 19 codes or more of trim
above that code for mismatch and the other corners, and the far end then sits
at 487 to 490 mVppd.

What was not run
~~~~~~~~~~~~~~~~

Every figure above comes from the schematic at nominal devices. No variant is
drawn or extracted, and no mismatch sample was run. Each comparison ran only
at the corners named in its subsection, so ff_cold was run for none of them.
The npn comparison's base rail is an ideal bench source, the kit's npn model
has no reverse transit time, and no base driver beyond four times the
predriver's width was tried. The 1.25 V common mode was judged on operating
points and the loop's ac response alone, with no transient, no enable
settling and no eye, and the comparator and ladder, whose inputs are sized for
0.70 to 1.10 V, were not run at 1.25 V. The stage without back-termination was
run at tt alone, and its enable settling was not measured. The 3.5 mA
comparison is static, and its training code is the lowest code that reaches
500 mVppd with both bridges at one code, not a run of the logic on the model.
None of the variants was run in the lane, with training or through the
model. The comparisons ran with a constant 100 µA reference and ideal
supplies, before the tracking reference current, the package and the
decoupling were added, and were not run again after them.

Known limits
------------

- Only the output stage (tx_driver) is drawn and extracted. The serializer,
  clock buffers, predrivers, comparator, ladder and decoupling are schematics
  with estimated wire loads, and tx_lane is not yet a drawn macro.
- No ESD protection is built: the pads carry no diodes and no rail clamp, and
  no HBM target is set. The comparator's input switches have their wells on
  vdd, not on the pads.
- The reference current must follow the termination's resistor within ±10 % on
  nominal devices (Reference current). With mismatch, a reference 10 % low at
  ss_hot can leave the outer level short of its tap at code 31, and training
  then ends in range_error. The ladder references must hold their difference
  within ±1 %. With a constant reference current the window is not held.
- A wake applies the codes of the last full training without comparing the
  levels again. Codes trained at -50 °C or at 27 °C and held at 125 °C leave
  the far-end swing below 450 mVppd, because the far end's resistor does not
  follow the reference current, so reset the lane after the die temperature
  has moved from that of the training (Idle and wake).
- The trips of the level trim are whole codes, so the LSB code can end one
  code from the best pair, about 2.2 % of level-mismatch ratio (design
  failures, Training).
- A single upset of the held codes reaches the trim outputs for at most 4
  CK250 cycles before it is corrected.
- The lane's error count comes from 288 to 290 simulated bits a corner; any
  lower rate is the model's estimate with the noise and jitter it assumes.
- When the comparator's two swap states differ by more than the search and
  four comparator-trim pulls absorb (16.6 mV a state at ss_hot, 22.5 at
  ss_cold, 24.9 at tt and 27.8 at ff_cold on the logic bench's equation
  tables), training ends in range_error or swap_error.
- The streams' window (0.2 to 1.7 ns) needs the latch muxes to take CK250
  from the logic's balanced clock tree.
- The logic bench's listed misses (signoff/pending) train without a flag but
  not within half a code of their table's best pair.
- The receiver slice is a first cut of schematics. A slicer decides from 5 mV
  in 0.57 ns at ss_cold against the plan's 0.5, its trim reaches 66.8 mV at
  ss_cold against the specification's 100 mV, its trim step at code 32 runs
  from 4.8 mV at ss_cold to 13.0 mV at ff_cold, coarser than its offset sigma
  warrants, and rx_phase with its buffers draws 3.6 mW against 2.5.
- The link bench, which judges rx_prbs, rx_prbs_bits, rx_margin and
  rx_energy, runs outside CI (make link-corners), so those rows stay in
  signoff/pending, though its runs on this revision meet them. It costs
  about 50 CPU minutes of transistor link a corner besides its
  characterisation. The link's energy misses the stretch row link_energy.
- rx_datapath has passed lint, synthesis without latches and its co-simulation,
  but has not been through the flow, so nothing has timed it at 250 MHz.
