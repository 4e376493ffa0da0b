# ribtx4

ribtx4 is a PAM4 transmitter lane for SKY130 that sends 4 Gb/s as 2 GBd from a 32-bit word at 125 MHz, for the instrument links of a spacecraft payload chip. It runs from 1.8 V ±5 % over -50 to 125 °C. A current-steering bridge driver with common-mode feedback drives a 100 Ω back-terminated pad pair, and a StrongARM comparator trims the four levels on chip against a resistor ladder, comparing each level twice with its inputs crossed so that its own offset cancels.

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
```

## Results

Every figure below comes from one CI run (`.ci/run`, which runs `signoff run signoff/ribtx4.toml`) on the schematics, at the four corners of the locked limits: tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C), ss_cold (1.71 V, -50 °C) and ff_cold (1.89 V, -50 °C). No layout is drawn yet, so no figure comes from an extracted layout, and the model is not built, so none comes from the model. Eye, energy and codes at corners without a row are printed by the lane program and gate nothing. The verdict is SIGNOFF OPEN: what misses stands in `signoff/pending`.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bit errors (bits compared) | 0 (at least 254) | 0 (346) | 0 (344) | 0 (344) | 0 (346) |
| Far-end eye height, smallest of three (mV) | at least 45 at ss | 90.6 | 96.4 | 10.4 | 83.5 |
| Far-end eye width, smallest of three (UI) | at least 0.35 at ss | 0.748 | 0.347 | 0.138 | 0.775 |
| Common mode while toggling, lowest symbol (V) | at least 0.84 | 0.889 | 0.887 | 0.895 | 0.891 |
| Common mode while toggling, highest symbol (V) | at most 0.96 | 0.908 | 0.908 | 0.898 | 0.907 |
| Energy per bit (pJ/bit) | at most 22 at tt | 4.88 | 4.41 | 4.33 | 5.43 |
| Trained codes, MSB and LSB bridge | | 12, 12 | 7, 8 | 0, 31 | 15, 23 |
| Far-end outer swing after trim (mVppd) | at least 450 | 495 | 504 | 497 | 488 |
| Level-mismatch ratio after trim | at least 0.95 | 0.993 | 0.964 | 0.293 | 0.837 |
| Level-mismatch ratio at code 16 | printed | 0.993 | 0.988 | 0.999 | 1.000 |
| Enable to common mode within 20 mV (ns) | at most 200 | 25.3 | 29.6 | 53.6 | 38.8 |
| CMFB phase margin with the channel (deg) | at least 45 | 61.5 | 68.4 | 63.0 | 56.5 |
| Tail and top-source excursion (mV) | at most 150 (stretch) | 69 | 64 | 94 | 109 |
| Serializer bits out of place | 0 | 0 | 0 | 0 | 0 |
| Serializer window margin (ps) | at least 100 (stretch) | 395 | 361 | 360 | 421 |
| Comparator wrong averaged decisions | 0 | 4 | 8 | no value | no value |
| Comparator offset after trim (mV) | at most 2 on 16 samples | 1.20 | 8.0 | no value | no value |
| Lane CPU seconds per simulated bit | | 1.62 | 1.47 | 1.88 | 1.97 |

The lane compares 344 to 346 bits at each corner. That count shows no low error rate: ngspice's devices are silent in a transient, so a clean run says only that no bit was lost in the window. On the eight mismatch samples at tt the trimmed level-mismatch ratio lies from 0.939 to 0.996, and on the sixteen comparator samples the trimmed offset reaches 7.9 mV. At ss_cold the comparator's two swap states disagree by more than a level step, the search rails at codes 0 and 31, and the inner eyes close to 10 mV, though no bit is lost. The comparator bench stops with an ngspice error at ss_cold and ff_cold, where its decision-time measure finds no crossing, so those corners print no decision count. Its 100 ps step moves the comparator's balance point by up to 5 mV, so its decision counts carry that error too.

![Far-end eye at tt](doc/eye_tt.png)

The far-end eye above is the lane's tt run of the same CI run (schematic). The channel's loss, from the channel test's .ac run of the channel model alone, is 1.87 dB at 0.5 GHz, 2.50 dB at 1 GHz, 3.74 dB at 2 GHz and 6.16 dB at 4 GHz (`doc/channel_loss.png`).

## Using it

You need the sign-off command `signoff`, ngspice 45 with its XSPICE code models, Icarus Verilog 13, the sky130A kit under `$PDK_ROOT`, and Debian's packages cmake, g++, pkg-config, catch2, libfftw3-dev, nlohmann-json3-dev and gnuplot. `signoff` is the project's sign-off, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | trains the lane at the typical corner, runs the transistor lane with PRBS7 through the channel, prints its figures and writes `doc/eye_tt.png` |
| `make check` | builds everything, runs the C++ tests, then `signoff run` on each configuration in `signoff/` (CI runs this) |

The C++ tests need ngspice on the path: they simulate small decks of their own (an RC for the raw-file reader, the channel's .ac and pulse runs, and the co-simulated data path). CI (`.ci/run`) installs the Debian packages, checks that the other tools are present, runs `make check` and prints `signoff/pending`.

## How the lane is run

The bench `lane` is one C++ program (`build/bin/ribtx4 lane`) that signoff runs at each corner with the corner's models and the cells' netlists. It first trains the output stage on transistors, then simulates the whole lane for 100 ns.

Training is a polarity-swapped search. Each decision clocks the transistor comparator twice on a held symbol, first with swap low and then with swap high, and reads the second inverted, so that the comparator's own offset cancels in the pair. The search first calibrates the comparator's offset with its inputs shorted (five bits of successive approximation), then finds one common code for both tails against the outer taps, then the LSB code against the inner taps, and finally moves each code by one against its own level until it has reversed twice, for at most three passes. Outer and inner levels are each judged on the positive level and on the negative one with neg set. These codes come from the program's own search and not yet from the logic running on the model, which is not built.

The lane deck then runs PRBS7 from the co-simulated data path (Icarus through d_cosim, outputs delayed by 0.45 ns at ff, 0.8 ns at tt and 1.4 ns at ss after CK250 rises, then 100 ps edges through 1 kΩ) into the latch muxes, 4:1 muxes, predrivers and output stage, with the comparator and ladder loading the pads, 200 fF at each pad, the channel and a floating 100 Ω far end. The program slices the far-end differential voltage at the mid-points of the trained static levels, picks the sampling phase with the fewest errors, and checks the bits against PRBS7.

| Figure | Definition |
|---|---|
| bit_errors, bits_compared | bits that differ from PRBS7 after the found latency, and the bits compared |
| eye_height_mv, eye_width_ui | smallest of the three far-end eyes at the best phase, by the known symbols, and the phase range around it where that eye stays open |
| vcm_min_v, vcm_max_v | near-end common mode (padp + padn)/2 averaged over each symbol |
| energy_pj_per_bit | supply energy of latch muxes, 4:1 muxes, clock buffers, predrivers and output stage over the analysis window, per bit |
| far_swing_mvppd, rlm, rlm_untrimmed | bench train: far-end static levels at the trained codes and at code 16 |

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| lane | command, every corner | training on transistors, then 100 ns of the transistor lane with PRBS7 through the channel |
| train | command, every corner and 8 mismatch samples | training on transistors, then static levels at the trained codes and at code 16 |
| wake | deck, every corner | output stage with predrivers, channel and far end: enable step, toggling data, loop gain of the CMFB |
| comparator | deck, every corner and 16 mismatch samples | offset untrimmed, trim search, offset trimmed, decisions 2 mV either side of the four taps in both swap states |
| serializer | deck, every corner | walking one through all 16 latch-mux inputs, loaded by predrivers and output stage |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the hierarchies tx_serializer and tx_lane |
| channel/ | RLGC model of the flex channel and its check decks (a bench model, not IP) |
| benches/ | signoff decks and the data-path co-simulation fixture |
| rtl/ | tx_datapath (Gray map, PRBS7, gearbox) and its co-simulation wrapper |
| src/ | the lane program (src/lane) and the measurement library (src/measure) |
| tests/ | C++ tests, with inputs the project writes in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |

What is not built yet, and every row that is not met, is listed in `signoff/pending`.
