* Trim and enable gate

.subckt tx_driver_gate a b yb y vdd vss

* nand of bit and enable
xpa yb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pmos switches off within 2 ns
xpb yb b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpa
xna yb a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, turns the pmos switches on within 2 ns at ss_cold
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xna

* true output for the nmos switches
xpi y yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.5 pF of nmos switch gates within 2 ns at ss_cold
xni y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpi

.ends tx_driver_gate
