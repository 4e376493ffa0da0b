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

RESULTS_TABLE

## Using it

You need the sign-off command `signoff`, ngspice 45 with its XSPICE code models, Icarus Verilog 13, the sky130A kit under `$PDK_ROOT`, and Debian's packages cmake, g++, pkg-config, catch2, libfftw3-dev, nlohmann-json3-dev and gnuplot. `signoff` is the project's sign-off, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | trains the lane at the typical corner, runs the transistor lane with PRBS7 through the channel, prints its figures and writes `doc/eye_tt.png` |
| `make check` | builds everything, runs the C++ tests, then `signoff run` on each configuration in `signoff/` (CI runs this) |

