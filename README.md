# ribtx4

ribtx4 is a PAM4 transmitter lane for SKY130 that sends 4 Gb/s as 2 GBd from a 32-bit word at 125 MHz, for the instrument links of a spacecraft payload chip. It runs from 1.8 V ±5 % over -50 to 125 °C. A current-steering bridge driver with common-mode feedback drives a 100 Ω back-terminated pad pair, and a comparator trims the four levels on chip against a resistor ladder, comparing each level in both input polarities so that its own offset cancels. The trim runs in the logic (tx_logic), and a bit-by-bit C++ model around the Verilated logic trains it in every bench from block figures simulated at the same corner. The output stage is drawn in Magic, and every bench that holds it simulates its extracted layout. Every bench that holds the output stage or the serializer feeds it through a stated package (1 nH and 0.2 Ω a pin) with the IP's own decoupling, and its reference current follows the termination's resistor. The logic goes through the stock OpenROAD flow, and the lane takes its clock-to-output delays from the routed block. A first-cut receiver slice (rx_lane and rx_datapath) slices the far end at quarter rate against three trimmed thresholds and checks PRBS7, and the link bench runs from the transmitter's word to the receiver's bits; it runs outside CI for now (`make link-corners`).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, modes, timing, the figures over corners, and the SiGe original set beside this design with the four changes argued by simulation.

```
 data[31:0] --> tx_datapath: Gray map, PRBS7, gearbox --8 MSB--> 4 x tx_latch_mux2 --> tx_mux4 --> 2 x tx_predriver --+
                                                     --8 LSB--> 4 x tx_latch_mux2 --> tx_mux4 --> 1 x tx_predriver --+
                  CK250, P0..P270 --> tx_clkbuf (local buffers)                                                     |
                                                                                                                   v
 bench references --> tx_ladder --taps, tc--> tx_comparator <--pads-- tx_driver: MSB bridge 3.6 mA, LSB bridge 1.8 mA,
                                                   |                     5-bit trim in each tail and top source,
                                                   v                     2 x 50 ohm termination, CMFB
                                               trim search                 |
                                                        padp/padn (200 fF) --> 15 cm flex + connector --> 200 fF, 100 ohm

 tx_decap: 1 nF on vdd_ser/vss_ser, 200 pF on vdd_drv/vss_drv and on vdd_aux/vss_aux, 200 pF across the domains
 iref: 96 uA R(tt, 27 C)/R(corner, temperature), +-10 % on nominal devices
```

The receiver slice (rx_lane) takes the far-end pads in place of the bench's 100 Ω in the link bench:

```
 farp/farn (200 fF) --> rx_term (2 x 50 ohm, floating) --+--> 12 x rx_slicer (4 phases x 3 thresholds) --> rx_demux --24 bits/rck250--> rx_datapath
 ref_top/ref_bot --> rx_vref (tp, tc, tn: +-66 mV about 0.9 V) --+      ^ 6-bit trim each      ^ ck0..ck270    |     Gray to bits, PRBS7
 bench P0..P270 (transmitter's time base + board skew) --> rx_phase (64 codes) --> 4 x rx_clkbuf --+--> rck250 (ck0 / 2)
 rx_decap: 1 nF on vdd_rx/vss_rx
```

## Results

Every figure below comes from one whole run of `.ci/run` in a fresh clone with an empty HOME (`signoff run` on `signoff/ribtx4.toml` and `signoff/tx_driver.toml` side by side, 2,299 s on 8 cores), at the four corners of the locked limits: tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C), ss_cold (1.71 V, -50 °C) and ff_cold (1.89 V, -50 °C). In every bench that holds the output stage (wake, serializer, train and lane, and driver) it is simulated from its extracted layout, with the other blocks as schematics, the supplies through the package and the reference current following the termination's resistor; signoff's own tables call such a run "schematic" because not every block is drawn. Figures marked (model) come from the model with the Verilated logic on block figures that the same bench had just simulated, the comparator's from its schematic, and the logic's slacks from the routed block of the flow. Eye, energy and codes at corners without a row are printed by the lane program and gate nothing. `signoff/tx_driver.toml` ends SIGNOFF PASS and `signoff/ribtx4.toml` SIGNOFF OPEN: every transmitter row is met, and `signoff/pending` holds the receiver slice's rows and parts (not built yet), ESD and the strike campaign (not built yet), and the logic bench's listed misses.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bit errors (bits compared) | 0 (at least 254) | 0 (288) | 0 (288) | 0 (288) | 0 (290) |
| Far-end eye height, smallest of three (mV) | at least 45 at ss | 90.7 | 86.3 | 92.6 | 92.0 |
| Far-end eye width, open at some threshold (UI) | at least 0.35 at ss | 0.783 | 0.747 | 0.822 | 0.813 |
| Model's eye height and its error (model) | within 20 % | 94.0, 3.7 % | 91.3, 5.9 % | 97.5, 5.3 % | 92.2, 0.2 % |
| Model's eye width and its error (model) | within 20 % | 0.802, 2.5 % | 0.753, 0.8 % | 0.827, 0.6 % | 0.831, 2.3 % |
| Common mode while toggling, lowest symbol (V) | at least 0.84 | 0.888 | 0.888 | 0.895 | 0.890 |
| Common mode while toggling, highest symbol (V) | at most 0.96 | 0.909 | 0.911 | 0.900 | 0.908 |
| Energy per bit, through the package (pJ/bit) | at most 22 at tt | 4.86 | 4.35 | 4.30 | 5.46 |
| Local supply ripple while toggling, worst domain (mV) | at most 50 | 9.3 | 9.2 | 8.4 | 9.6 |
| Trained codes, MSB, LSB and comparator (model) | | 12, 12, 15 | 20, 20, 15 | 15, 15, 15 | 7, 7, 15 |
| Reset to trained (word clocks, model) | at most 2,000 | 840 | 840 | 840 | 840 |
| Idle to trained with held codes (word clocks, model) | at most 64 (stretch 32) | 28 | 28 | 28 | 28 |
| Training flags left (model) | 0 | 0 | 0 | 0 | 0 |
| Far-end outer swing after trim (mVppd) | at least 450 | 468 | 472 | 473 | 469 |
| Level-mismatch ratio after trim | at least 0.98 | 0.993 | 0.988 | 0.999 | 1.000 |
| Level-mismatch ratio at code 16 | printed | 0.993 | 0.989 | 0.999 | 1.000 |
| Code-step settling, Vpad (1 + g dVcm) to 0.2 mV (ns) | within W, 80 ns | 20.2 | 37.5 | 19.4 | 24.7 |
| Enable settling, train bench (ns) | within the wake wait, 200 ns | 33.0 | 35.9 | 65.7 | 36.8 |
| Enable to common mode within 20 mV, wake bench (ns) | at most 200 | 28.4 | 37.1 | 59.9 | 37.8 |
| CMFB phase margin with the channel (deg) | at least 45 | 61.1 | 65.3 | 62.3 | 56.0 |
| Tail and top-source excursion, against the board's ground (mV) | at most 150 (stretch) | 78 | 61 | 102 | 89 |
| Serializer bits out of place | 0 | 0 | 0 | 0 | 0 |
| Serializer window margin (ps) | at least 100 (stretch) | 395 | 360 | 358 | 419 |
| Logic's clock-to-output to the latch muxes (ns, flow) | | 0.58 | 1.31 | 1.36 | 0.33 |
| Comparator wrong averaged decisions | 0 | 0 | 0 | 0 | 0 |
| Comparator trim reach, smaller of codes 0 and 31 (mV) | at least 25 | 33.75 | 42.25 | 28.25 | 28.75 |
| Comparator offset after trim, mean of the swap states (mV) | at most 2 | 0.31 | 0.16 | 0.47 | 0.47 |
| Comparator largest single-state offset (mV) | printed | 2.66 | 2.97 | 2.34 | 2.34 |
| Comparator slowest input path to 0.1 mV (ns) | within Wc, 16 ns | 3.8 | 5.6 | 6.5 | 2.7 |
| Comparator decision from 1 mV (ns) | 2 | 1.41 | 1.87 | 1.81 | 1.08 |
| Lane CPU seconds per simulated bit | | 2.08 | 1.93 | 2.00 | 2.40 |

With the reference current 10 % low and high (bench train, row training_flags_iref, rlm_iref and far_swing_iref), the logic trained without a flag to codes 27 and 27 (0.9) and 14 and 14 (1.1) at ss_hot, with ratios of 0.988 and 0.989 and far-end swings of 470 and 471 mVppd, and to codes 12 and 12 (0.9) and 2 and 2 (1.1) at ff_cold, with ratios of 1.000 and far-end swings of 462 and 467 mVppd. ff_cold at 110 % sits two codes from the rail, one closer than the plan's window of three.

The bench flow routed tx_logic with no violation left by the router and no net in antenna violation, with a worst setup slack of 0.206 ns (ss_n40C_1v60) and a worst hold slack of 0.126 ns (ff_n40C_1v95) over the four judged Liberty corners, 5 % derates included. The output stage's own configuration passed DRC (the kit's KLayout deck and Magic's full rules, antennas not run), LVS (Magic and Netgen), the extraction check and its driver bench at the four corners; its area is 40,446 µm².

On the eight mismatch samples at tt the logic's codes give a trimmed level-mismatch ratio of 0.980 to 0.998 (0.985 to 0.996 at code 16) and a far-end swing of 461 to 471 mVppd, with no flag and 840 word clocks from reset to trained. On the sixteen comparator samples at tt the offset at code 16 spreads with a sigma of 4.30 mV (row comparator_offset_sigma, at most 5), and the averaged offset after trim is 0.31 to 0.47 mV; on the eight samples at each of ss_cold and ff_cold it is 0.47 to 0.63 mV. The bisections resolve 0.16 mV. The logic bench ran 128 cases with no failure and ten listed misses (in `signoff/pending`), and the Icarus reset test found no unknown output. All four planted faults were caught: the Gray map written as binary failed logic_failures, the open trim segment left training flags, the swapped CMFB inputs left the common mode at a rail and gave no settling time, and the missing centre-tap contact failed LVS.

The lane compares 288 to 290 bits at each corner. That count shows no low error rate: ngspice's devices are silent in a transient, so a clean run says only that no bit was lost in the window. The model's bit-error rate is an estimate, printed as 0 at every corner with 1 mV rms noise and 2 ps rms random jitter assumed at the far end; its bathtub at tt (`make bathtub`, 0.58 UI open at 1e-12) is in the datasheet.

| Bench | Runs | Wall time of one run (s) |
|---|---|---|
| lane | 4 corners | 1,304 to 1,480 |
| train | 4 corners, 8 samples, 4 iref runs | 512 to 1,728 |
| comparator | 4 corners, 16 samples at tt, 8 at each of ss_cold and ff_cold | 58 to 254 |
| serializer | 4 corners | 289 to 384 |
| wake | 4 corners | 63 to 69 |
| driver | 4 corners | in `signoff/tx_driver.toml` |
| flow | once | 911 |
| logic | once | 21 |
| rx_slicer | 4 corners, 16 samples at tt | 770 to 1,486 a corner, 197 to 267 a sample |
| rx_phase | 4 corners | 295 to 374 |
| link | outside CI (`make link-corners`) | 5,479 to 7,415 CPU s a corner, 3,482 to 4,387 of them in the 120 ns link |

These times are the run folders' file times of the CI run of this revision (commit "Receiver clock buffers at 0.6 of their size"). That run shared the 8 cores with four link runs for its first 70 minutes, so every bench took longer than on an idle machine (the previous revision's lane took 977 to 1,185 s), and the whole run took 6,911 s (115 minutes), against the 30-minute aim. Its faults took 2,046 s after the benches, most of it the slicer's planted fault, which runs rx_slicer at four corners on a patched copy. It ended SIGNOFF OPEN on `signoff/ribtx4.toml` (43 of 47 spec items, the four link rows in `signoff/pending`, faults 4 of 4) and SIGNOFF PASS on `signoff/tx_driver.toml`. The link is not in CI: a corner costs about an hour of CPU, and the receiver's 1,714 MOSFETs (12 slicers of 111, demux 580, interpolator 333) and the slicer table in its characterisation are where a cut would come from.

![Far-end eye at tt](doc/eye_tt.png)

![Far-end eye at ss_hot](doc/eye_ss_hot.png)

![Training at tt](doc/training_tt.png)

The plots come from that run (`make plots`): the far-end eyes of bench lane at tt and at ss_hot, the corner with the smallest eye (extracted output stage, through the package), and the training trace of bench train at tt (model). The model's bathtub at tt (`doc/bathtub_tt.png`, `make bathtub`) is drawn from that run's lane at tt. The channel's loss, from the channel test's .ac run of the channel model alone, is 1.87 dB at 0.5 GHz, 2.50 dB at 1 GHz, 3.74 dB at 2 GHz and 6.16 dB at 4 GHz (`doc/channel_loss.png`).

### Receiver slice and link

The receiver's block benches run in CI at every corner (schematic); the link bench runs outside it.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| rx_phase largest step between codes (ps) | at most 47 | 37.3 | 40.5 | 39.4 | 42.7 |
| rx_phase reversals | 0 | 0 | 0 | 0 | 0 |
| Slicer trim reach from code 32 (mV) | at least 100 | 181.5 | 166.8 | 66.8 (missed) | 192.2 |
| Slicer wrong 5 mV decisions | 0 | 0 | 0 | 0 | 0 |
| Slicer offset sigma, 16 samples (mV) | at most 6 | 4.70 | | | |

The figures come from single-bench runs of rx_phase and rx_slicer (`signoff sim` of `signoff/ribtx4.toml`, schematic) on this revision's decks and cells, 16 samples at tt for the sigma, and CI's run of this revision gave the same figures. The slicer's threshold pair is the signal pair's copy, so at code 32 the outer slicers sit at ±135.5 to 136.4 mV for the ladder's 132.6 mV at every corner and the centre slicer's nominal offset is within the bisection's 0.25 mV. Its trim reaches 66.8 mV at ss_cold against the specification's 100 mV, so rx_slicer_trim_reach stands in `signoff/pending`. Its trim step at code 32 is 4.8 mV at ss_cold and 13.0 mV at ff_cold, coarse beside the offset's sigma, and its sampling instant at phase code 0 lies 1,354 ps after the bench's p0 edge at tt (1,631 to 1,703 ps at the slow corners). rx_phase with its four clock buffers draws 3.62 mW at tt (bench rx_phase), against the plan's 2.5. The planted fault with the slicer's threshold pair crossed gave 2 wrong decisions at tt on a patched copy (`signoff sim`, schematic); CI runs it at every corner.

The link bench's runs (`signoff sim` of `link/link.toml`, schematic receiver, extracted output stage) are recorded here, met and missed; its rows stay in `signoff/pending` because CI does not run it.

| Link run | Corner | rx_bit_errors | rx_bits_compared | rx_margin_mv | rx_energy_pj_per_bit | energy_pj_per_bit (stretch) |
|---|---|---|---|---|---|---|
| Limit | | 0 | at least 254 | at least 20 | at most 2, tt | at most 6, tt |
| First slicer and clock buffers (commit "README: CI time of the receiver's revision") | tt | 0 | 304 | 33.2 | 2.07 | 6.87 |
| This revision | tt | 0 | 304 | 30.9 | 1.63 | 6.43 |
| This revision | ss_hot | 0 | 304 | 24.4 | 1.54 | 5.62 |
| This revision | ss_cold | 0 | 304 | 41.5 | 1.39 | 5.55 |
| This revision | ff_cold | 0 | 304 | 30.7 | 1.71 | 7.39 |

The first run picked phase code 35 and trims 49, 30, 10, 50, 29, 7, 52, 34, 13, 51, 30 and 10 at tt, its eye at the receiver's pads was 94.4 mV high and 0.802 UI wide, and it cost 5,037 CPU s, 2,970 of them in the 120 ns transistor link (6.19 CPU s a compared bit). It missed rx_energy: rx_phase and its clock buffers drew 4.24 mW, and rx_lane counted each ck spine's wire twice. A run on the new slicer with the first clock buffers was stopped after its characterisation at the four corners, to run this revision's cells.

This revision's runs went at tt alone and at the other three corners together, while CI ran on the same 8 cores. With the slicer's threshold pair a copy of the signal pair, every trim the link picked lies within four codes of 32 (30 to 36), and the phase codes were 36 (tt), 31 (ss_hot and ss_cold) and 24 (ff_cold). Every corner locked and compared 304 bits with no error, the smallest margin is 24.4 mV at ss_hot, and the receiver's energy at tt is 1.63 pJ/bit. The link's energy, 6.43 pJ/bit at tt, misses the stretch row link_energy (6). The eyes at the receiver's pads are 93.2 mV and 0.796 UI at tt, 82.9 mV and 0.737 UI at ss_hot, 92.8 mV and 0.816 UI at ss_cold and 94.1 mV and 0.826 UI at ff_cold. A corner cost 5,479 to 7,415 CPU s, 3,482 to 4,387 of them in the transistor link (7.3 to 9.1 CPU s a compared bit), on the loaded machine.

![Receiver eye at tt](doc/rx_eye_tt.png)

The receiver eye (`make rx-plot`) is the far end at the receiver's pads at tt, folded at the slicers' ck instants, with the twelve slicers' thresholds at their picked codes, from this revision's run at tt.

## Using it

You need the sign-off command `signoff`, ngspice 45 with its XSPICE code models, Icarus Verilog 13, Verilator 5, Magic 8.3 and Netgen 1.5, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, `$PYTHON_EXE` with the klayout module (for the layout picture only), and Debian's packages cmake, g++, pkg-config, catch2, libfftw3-dev, nlohmann-json3-dev and gnuplot-nox. `signoff` is the project's sign-off, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | checks the tools (and installs gnuplot where it can), trains the logic on the model at the typical corner, runs the transistor lane with PRBS7 through the channel while showing the lane program's progress, prints the figures and writes its eye plot to `build/lane/eye_tt.png`; rows are judged by `make check` |
| `make check` | builds everything, runs the C++ tests, then `signoff run` on each configuration in `signoff/` (CI runs this) |
| `make layout extract` | draws tx_driver in Magic into `build/layout/tx_driver.gds`, and extracts it with its fingers merged into `build/layout/tx_driver_extracted.spice` (`make check` does both) |
| `make layout-plot` | draws `doc/tx_driver_layout.png` from the GDS |
| `make logic-bench` | the logic bench alone: training cases around the model and the Icarus reset test |
| `make flow` | tx_logic through the stock flow, rewriting `flow/tx_logic_delays.spice` (about 12 minutes on 4 threads) |
| `make compare` | the four comparisons with the SiGe original, outside CI (about 17 minutes on two cores) |
| `make bathtub` | the model's bathtub at tt from a whole `signoff run`, into `doc/bathtub_tt.png` |
| `make latch-window` | the serializer bench with the logic's delay forced late and early, outside CI |
| `make plots` | the eye plots at tt and ss_cold and the training trace, from a whole `signoff run` left in `build/signoff/ribtx4` |
| `make crossed-corners` | serializer and wake at six crossed corners outside CI (results in `doc/crossed_corners.rst`) |
| `make link-corners` | the link bench at the four corners outside CI, into `build/link` (about an hour and a quarter a corner, three cores at most each) |

The C++ tests need ngspice on the path: they simulate small decks of their own (an RC for the raw-file reader, the channel's .ac and pulse runs, and the co-simulated data path). CI (`.ci/run`) installs the Debian packages, checks that the other tools (Magic, Netgen, OpenROAD, Yosys and the flow among them) are present, runs `make check` and prints `signoff/pending`.

## Logic

tx_logic (rtl/) holds the data path, the sequencer, the register block, the comparator calibration and the level-trim loop. It runs on CK250 and advances its control once a word clock (CK250 divided by two, 8 ns), on the edges where step is high. Every output is registered, and rst_n is released inside through a two-register synchroniser.

| Port | Direction | Function |
|---|---|---|
| ck250 | in | 250 MHz clock |
| rst_n | in | asynchronous reset, active low, released through a synchroniser |
| link_en | in | lane wanted; low puts a trained lane into IDLE with its codes held |
| prbs_en | in | PRBS7 (x^7 + x^6 + 1) in place of data |
| data[31:0] | in | word, the first bit pair leaving first, the first bit of a pair the Gray MSB |
| comp_out | in | comparator decision, synchronised by two flip-flops |
| word_clock | out | CK250 divided by two |
| msb[7:0], lsb[7:0] | out | streams to the latch muxes; one held symbol during training |
| driver_en | out | tx_driver enable |
| trim_m[4:0], trim_l[4:0] | out | MSB and LSB bridge codes, I = I_nom (0.75 + 0.5 code/31) |
| comp_en, comp_sel, comp_neg, comp_swap, comp_short | out | comparator input switching, inner taps, negative reference, pads and reference crossed, inputs on the centre tap |
| comp_trim[4:0] | out | comparator offset trim |
| comp_clk | out | comparator clock, high for one word clock a decision |
| trained | out | codes applied and data flowing |
| cal_timeout, trim_timeout, range_error, swap_error | out | training flags, held until reset (swap_error: the two swap states' trips stay more than 12 codes apart after the comparator-trim pulls) |
| state[3:0] | out | OFF 0, SETTLE 1, COMP_CAL 2, LEVEL_TRIM 3, TRAINED 4, IDLE 5, WAKE 6, FAULT 7 |

| Parameter | Value | Meaning |
|---|---|---|
| WAIT_CODE (W) | 10 | word clocks after a driver code change before a decision, twice the slowest code-step settling |
| WAIT_COMPARATOR (Wc) | 2 | word clocks after a swap, sel, neg, short or trim change alone |
| WAIT_SETTLE | 32 | word clocks after the enable in a full training |
| WAIT_WAKE | 25 | word clocks from wake with valid held codes to trained |

Training runs in this order. The comparator trim is found by successive approximation with the inputs shorted, with a majority of three decisions at a rail and at the code beside it to tell an offset beyond the trim range (cal_timeout). One code on both bridges is then found against the outer taps by four successive approximations (+3 and -3 with neg, each with swap low and high), and the rounded-up mean of their trip codes is kept. With that common code held, the LSB code's trips are found against the inner taps (x_i) and against the outer taps (x_o), each the mean of both signs and both swap states, and the LSB code kept is round((3 x_i + x_o)/4), which puts the inner level at a third of the outer level as it stands. No common-code move follows, so the ratio is never traded back. Because the comparator's own offset moves the two swap states' trip codes in opposite directions, it cancels in their mean.

Where a pair's trips lie beyond a rail, the comparator trim is moved by 8 steps for that tap, which pulls the two states' trips toward each other and still cancels in the mean, and the pair runs again (at most four pulls). Trips still beyond a rail after a pull raise range_error, or swap_error when the two states stay more than 12 codes apart (a dead swap). The trim time-out is 1,715 word clocks (trim_timeout): the training count with every trial at its maximum, 1,559 word clocks after calibration at W = 10, plus 10 %.

The trained codes and the valid bit are held as a 22-bit SECDED word (16 data bits and 6 check bits), checked on every word-clock step in TRAINED and IDLE. A single upset is corrected in place on the second step after it, so a flipped bit can reach the trim outputs for at most 4 CK250 cycles, and traffic goes on. A double upset clears the valid bit in IDLE, so the next wake trains fully, and starts a full training in TRAINED. The valid bit is set only on entering TRAINED and cleared on reset and on every entry to SETTLE, and link_en falling before TRAINED returns to OFF, so half-trained codes are never woken. A wake with valid codes applies them with the enable and asserts trained after WAIT_WAKE word clocks; otherwise it trains fully. A wake applies the codes of the last full training without comparing the levels again. The far-end swing with held codes follows the die temperature, because the far end's resistor does not follow the reference current, and codes trained at -50 °C or at 27 °C and held at 125 °C leave it below 450 mVppd. After the die temperature has moved from that of the training, reset the lane so that it trains again.

## Logic flow

`flow/tx_logic.sh` takes rtl/ through OpenROAD-flow-scripts as installed in `$FLOW_HOME` (platform sky130hd, `flow/config.mk`, no edit of the flow), repairing at four Liberty corners (ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`), and 5 % derates on cells and nets in `flow/tx_logic.sdc`. The flow's `make lvs` fails as installed and is not run. `flow/report.tcl` then times the routed block from the flow's final database and parasitics, and prints the worst slacks and the router's violations as the bench flow's figures.

sky130_fd_sc_hd's Liberty covers 1.60 V at 100 and -40 °C and 1.95 V at -40 and 100 °C only. No Liberty lies at the lane's 1.71 V and -50 °C, so both 1.60 V files are judged, each bounding its end of the temperature range at the lowest supply, and ff_n40C_1v95 and ff_100C_1v95 are both judged for 1.89 V at -50 and 125 °C (the script's header gives the Liberty comparisons behind this).

| Clock or port group | Constraint |
|---|---|
| ck250 | 4 ns |
| word clock | 8 ns, a virtual clock for the controls |
| comp_out's second synchroniser stage | every path from it, to the registers that hold the decision, takes one cycle, so a decision that resolves late is still timed |
| sequencer, calibration, level trim and held codes | paths between registers that load only on steps take two cycles; the decision holders load only on steps, so their paths onward are among them |
| level trim's candidates | paths from the search state take four cycles |
| msb, lsb | change 0.2 to 1.7 ns after the registers' mean CK250 arrival |
| data, prbs_en | 0.1 to 1.0 ns after the mean CK250 arrival |
| controls, status, word_clock | settle by the next word-clock edge |
| rst_n, link_en, comp_out | asynchronous, one period to the first synchroniser stage, no hold |

The stream window is the latch muxes' own with 100 ps kept on each side (`make latch-window`), in place of the 0.45 to 1.4 ns that the plan gave, which sky130_fd_sc_hd's spread between the slow and fast Liberty cannot hold (see the design failures, Logic flow). The ports are timed from the registers' mean clock arrival, so CK250 must reach tx_logic's registers and the latch muxes' clock buffers from one balanced tree.

The flow writes the streams' clock-to-output delays to `flow/tx_logic_delays.spice` (with `make flow`), which the lane program and the serializer bench read: the latest change of ss_100C_1v60 for ss_hot and of ss_n40C_1v60 for ss_cold, the earliest of ff_n40C_1v95 for ff_cold, and the middle of the typical Liberty's window for tt. The bench flow fails when its own delays differ from the committed file.

## Output stage layout

tx_driver is drawn in Magic by `layout/tx_driver.tcl`, which sources one script for each sub-block (as `circuits/` holds one subcircuit a file) and places the kit's own device generators (`magic::gencell` of the sky130_fd_pr devices), wired by explicit rectangles and vias with no router. Every placement is computed from the sub-cells' sizes and every wire end from their pin labels, so a sub-cell can change without the top level being edited.

| Cell | Size (µm) | Drawing |
|---|---|---|
| tx_driver_tail | 30.3 x 33.7 | 155 current fingers in 7 rows of slot pairs, every segment point-symmetric about the centre slot, end dummies on tail; the series switches in five rows below |
| tx_driver_top | 57.1 x 49.2 | three rows of lvt source fingers over their switch rows, every segment's centroid at the array's centre, end dummies on top and vdd |
| tx_driver_bridge | 35.5 x 22.9 | one slice mirrored about its centre line (padp devices left, padn right), the pmos well on its top node |
| tx_driver_cmfb | 64.7 x 50.4 | the two termination resistors mirrored about the pad axis with the centre tap at their joint, the amplifier, and the Miller capacitor as two 30 x 30 µm MIM units |
| tx_driver_bias | 34.4 x 30.4 | the diode and its switch under the 30 x 30 µm decoupling MIM |
| tx_driver_gate | 4.3 x 7.0 | one gate tile, placed 11 times in two rows |
| tx_driver | 195.4 x 207.0 | tails on the vss strap at the bottom, the three bridge slices stacked on the pad axis, the CMFB below them between the mirrored pad lines, the top sources under the vdd strap, gates and bias beside the tails |

The supply, tail and top straps carry direct current and are sized at 0.65 mA/µm in met1 and met2 and 1.5 mA/µm in met3 and met4 at the nominal tail currents, about a quarter of the technology LEF's figures at 90 °C (2.8 and 6.8 mA/µm), to leave room for 125 °C. Inside the tail cell no strap carries more than 0.62 mA/µm, even at code 31, where a tail carries up to 2.16 mA. The top level's 4 µm met3 vss strap was sized for the nominal 5.4 mA and carries about 1.6 mA/µm at code 31 (6.5 mA), against the 1.5 used for sizing. Every via array on those paths carries at most a quarter of the LEF's figure for its cut (0.072 mA a via1 cut, 0.12 mA a via2 or via3 cut). The termination and pad lines carry current that reverses with the data, 2.7 mA at the nominal current and up to 3.7 mA at code 31, and the termination's common head is sized for the latter.

`make layout extract` writes `build/layout/tx_driver.gds`, extracts its capacitance with Magic, and merges each transistor's fingers back into one instance with nf (`build/bin/ribtx4_merge_fingers`), keeping every capacitor that Magic finds. Magic writes each finger as a device of its own (2,395 in place of the schematic's 159), which would make the lane several times slower, while ngspice evaluates an nf instance once. Both configurations name this netlist as the cell's `extracted`, so signoff checks it against the schematic and against Magic's own capacitance, and runs its own DRC and LVS on the GDS in `signoff/tx_driver.toml`. Every bench of `signoff/ribtx4.toml` that holds the output stage (wake, serializer, train and lane) then simulates its extracted layout, with the other blocks as schematics. The comparator bench holds no output stage.

![Output stage layout](doc/tx_driver_layout.png)

The picture is drawn by `make layout-plot` from the GDS that the CI run of the Results section built.

## How the lane is run

The benches `train` and `lane` are one C++ program (`build/bin/ribtx4`) that signoff runs at each corner, and for train on each mismatch sample and at iref 90 and 110 % of its stated value (SIGNOFF_IREF_SCALE), with the corner's models and the cells' netlists. Each deck it runs is a plain ngspice deck in benches/, to which the program adds a short header of corner, codes and iref_scale, so you can run any of them by hand.

Every deck that holds the output stage or the serializer takes its reference current from `benches/bench_iref.spice` (96 µA R(tt, 27 °C)/R(corner, temperature), the resistor being a res_generic_po of the termination's size, times iref_scale) and its supplies through `benches/package.spice` (1 nH and 0.2 Ω in each supply and ground pin of each domain, from the board's ideal sources), with tx_decap inside the IP.

1. Characterisation on transistors, with the decks side by side: the level tables by code (benches/train_levels.sp), the enable and code-step transients (benches/train_steps.sp) and the comparator bench (benches/comparator.sp) without the untrimmed offset and the decision time, which the model does not use (deck parameter model_only).
2. Training on the model: the Verilated tx_logic is stepped one word clock at a time against these figures, from reset to TRAINED or a flag, then through IDLE and a wake. The model flags a level table that is not monotonic and a measured settling longer than W, Wc or the wake wait.
3. The transistor levels at the codes that the logic found and at code 16 (benches/static_levels.sp).
4. Bench lane only, started as soon as the codes are known and beside step 3: the transistor lane at the logic's codes for 86 ns (benches/lane.sp), and beside it the far-end level steps and the serializer's window delays for the model's eye (benches/lane_steps.sp, benches/lane_windows.sp). PRBS7 comes from the co-simulated data path (Icarus through d_cosim, outputs delayed after CK250 rises by the routed logic's clock-to-output delays at the corner, read from `flow/tx_logic_delays.spice`, then 100 ps edges through 1 kΩ), through the latch muxes, 4:1 muxes, predrivers and output stage, with the comparator and ladder loading the pads, 200 fF at each pad, the channel and a floating 100 Ω far end. The program slices the far-end differential voltage at the mid-points of the trained static levels, picks the sampling phase with the fewest errors, and checks the bits against PRBS7. The model then builds the far-end waveform of the same symbols from the level steps and window delays and measures its eye the same way.

| Figure | Source | Definition |
|---|---|---|
| bit_errors, bits_compared | transistors, extracted output stage | bits that differ from PRBS7 after the found latency, and the bits compared |
| eye_height_mv, eye_width_ui | transistors, extracted output stage | smallest of the three far-end eyes at the best phase, by the known symbols, and the phase range around it over which some threshold still separates that eye's two symbol groups, so a slicer at one fixed threshold sees a narrower eye |
| vcm_min_v, vcm_max_v | transistors, extracted output stage | near-end common mode (padp + padn)/2 averaged over each symbol |
| energy_pj_per_bit | transistors, extracted output stage | supply energy of latch muxes, 4:1 muxes, clock buffers, predrivers and output stage over the analysis window, per bit, drawn through the package pins |
| supply_ripple_mv | transistors, extracted output stage | largest deviation of a domain's local supply (vdd - vss inside the package) from its mean over the analysis window, over the serializer's, the output stage's and the comparator's domains |
| model_height_error_pct, model_width_error_pct | model against transistors | the model's eye on the same symbols against the transistor eye |
| ber_estimate | model | an estimate from a statistical eye with 1 mV rms noise and 2 ps rms random jitter assumed at the far end |
| far_swing_mvppd, rlm, rlm_untrimmed | transistors, extracted output stage | far-end static levels at the logic's codes and at code 16 |
| reset_to_trained_wclk, idle_to_trained_wclk, fault_flags | model | word clocks from reset and from wake to trained, and the flags left at the end of training (cal_timeout, trim_timeout, range_error, swap_error and the model's own) |

The link bench is a third mode of the same program (`build/bin/ribtx4 link`, configuration `link/link.toml`). It runs the transmitter's characterisation decks with the far end swapped for the receiver's (`benches/rx_far_end.spice`, rx_term and the twelve slicers' inputs, in the transient decks, and rx_term alone in the DC decks) and trains the logic on the model against them (G4). Beside it, it runs the receiver's benches in their table mode: rx_phase for the delay by code, and rx_slicer for the sampling instant and the thresholds of each kind about the range of the eye middles (0 and ±105 to 165 mV). From the link's own level steps and serializer windows the model builds the far-end waveform of the PRBS7 symbols in the deck's time, and the program picks the phase code that puts the sampling instant at the middle of the eye's width and, for each slicer, the trim code whose threshold lies nearest the middle of its eye over the symbols it samples; a pick at a rail, or at the edge of the searched codes, fails with its reason. It then runs `benches/link.sp` for 120 ns: the lane of `benches/lane.sp` with rx_lane at the far end, the receiver's bench phases from the transmitter's time base 0.3137 ns later through 50 Ω with 50 ps edges, its supply through the same package, and rx_datapath co-simulated as a Verilated library (the transmitter's data path holds Icarus). It prints rx_bit_errors and rx_bits_compared from the checker's counters (lock required), rx_margin_mv (the smallest distance of the far end at each slicer's ck crossing from that slicer's threshold at its code, over the compared bits), rx_energy_pj_per_bit and energy_pj_per_bit over the compared window, and the eye at the receiver's pads.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| lane | command, every corner | characterisation, training on the model, then 86 ns of the transistor lane with PRBS7 through the channel, and the model's eye beside it |
| train | command, every corner, 8 mismatch samples, and iref at 90 and 110 % at ss_hot and ff_cold | characterisation, training on the model, then static levels at the trained codes and at code 16 |
| logic | command, no corners | 128 training cases closing the logic's loops around the model on tables in tests/cases/logic, each trim case judged at half a code step of its table's best pair, and the Icarus reset test of tx_logic |
| flow | command, no corners | tx_logic through the stock OpenROAD flow on sky130hd, timed on the routed block with 5 % derates; fails when its clock-to-output delays differ from `flow/tx_logic_delays.spice` |
| wake | deck, every corner | output stage with predrivers, channel and far end: enable step, toggling data, loop gain of the CMFB |
| comparator | deck, every corner, 16 mismatch samples at tt and 8 at each of ss_cold and ff_cold | offset untrimmed, trim search, shorted offsets at codes 0, 16 and 31, both swap states' trip points at the four taps by bisection over the whole range, the averaged and single-state offsets, decisions 2 mV either side of each tap, common-mode gain, the settling of each input path; a mismatch sample leaves out the shorted offsets at codes 0 and 31, the common-mode gain, the decision time and the settling, which no sampled row judges |
| serializer | deck, every corner | walking one through all 16 latch-mux inputs, loaded by predrivers and output stage |
| driver | deck, every corner, in `signoff/tx_driver.toml` | the output stage alone at code 10 through the package, its gates held through 100 Ω, into the channel: enable step, common-mode settling and the near-end outer level |
| rx_phase | deck, every corner | the bench phases through rx_phase and four rx_clkbuf loaded as in rx_lane, all 64 codes in one transient (quadrant codes held 14 ns, the others 6 ns): delay by code, largest step, reversals, duty, phase spacing, power |
| rx_slicer | deck, every corner, 16 mismatch samples at tt | rx_vref and the three kinds of slicer clocked through rx_phase and rx_clkbuf: thresholds by bisection (0.25 mV or finer) at codes 0, 16, 32, 48 and 63 and about each kind's target, trim reach, offset at code 32, decisions 5 mV either side of each kind's target after a full-scale decision of the other sign, decision times, and the sampling instant from the bench phase by bisection of a step's time; a mismatch sample runs the offset alone |
| link | command, every corner, in `link/link.toml`, outside CI | the transmitter characterised and trained on the model with rx_term in place, the receiver's tables (rx_slicer about the eye middles, rx_phase), phase and trim picks from the link's own level steps, then 120 ns of the transistor link with rx_lane and the co-simulated rx_datapath: receiver bit errors, bits compared, margin, energies and the eye at the receiver's pads |

The lane, window, step, level, comparator and serializer decks use ngspice's KLU solver (`.option klu`), where a comparison at tt and ss_cold gave the same figures within a small fraction of their margins, and the level sweep and the lane hold every node to ground through 1 TΩ (`.option rshunt`) so that each point converges (see the design failures, Lane program). No deck uses device bypass, which gave the lane a false operating point at ff_cold.

Five planted faults are run by signoff, each a patch in tests/faults applied to a copy, whose logic, layout and extraction are built again where the patch touches them:

| Fault | Patch | Must fail |
|---|---|---|
| Gray map written as binary | rtl/tx_datapath.sv | logic_failures |
| Most significant trim segment of the tail left unconnected | circuits/tx_driver_tail.spice and layout/tx_driver_tail.tcl | training_flags |
| CMFB amplifier's inputs swapped | circuits/tx_driver_cmfb.spice and layout/tx_driver_cmfb.tcl | cm_settle |
| Contact of the termination's centre tap left out | layout/tx_driver_cmfb.tcl | LVS of `signoff/tx_driver.toml` |
| Slicer's threshold pair crossed | circuits/rx_slicer.spice | rx_slicer_decisions |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the hierarchies tx_serializer, tx_lane and rx_lane |
| channel/ | RLGC model of the flex channel and its check decks (a bench model, not IP) |
| benches/ | signoff decks, the lane program's decks and the data-path co-simulation fixture |
| rtl/ | tx_logic and its modules, tx_datapath, rx_datapath and their co-simulation wrappers |
| flow/ | the flow script, its configuration, SDC, post-tree step and timing report, and the delays it writes for the lane |
| compare/ | the variants and fixtures of the comparisons with the SiGe original |
| model/ | the bit-by-bit model around the Verilated tx_logic, and the logic bench |
| layout/ | the Magic scripts of the output stage, one a sub-block, and the extraction script |
| src/ | the lane program (src/lane), the measurement library (src/measure), the finger merge of extractions (src/extract) and the comparisons' eye program (src/compare) |
| tests/ | C++ tests, the logic's Icarus tests, planted faults, and inputs the project writes in tests/cases |
| corners/ | the crossed-corner configuration for `make crossed-corners` |
| link/ | the link bench's configuration for `make link-corners`, outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossed corners, plots and the layout picture |
| scripts/ | the `make lane` runner and the layout picture |

What is not built yet, and every row that is not met, is listed in `signoff/pending`.
