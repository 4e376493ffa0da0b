* Clock buffer, true and complement

.subckt tx_clkbuf a y yb vdd vss

* True path
xtrue_1_p a_t a vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ three times the NMOS
xtrue_1_n a_t a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out of about three into the output stage
xtrue_2_p y a_t vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ three times the NMOS
xtrue_2_n y a_t vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight latch muxes under 80 ps edges at ss

* Complement path
* The pass gate stands in for one inverter delay, so both outputs take two stages.
xcomp_pass_n a_c vdd a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ always on, delay matched to the first true stage
xcomp_pass_p a_c vss a vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ three times the NMOS, passes the rising edge
xcomp_2_p yb a_c vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as the true output stage
xcomp_2_n yb a_c vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the true output stage

* Align the outputs
xalign_t_p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ an eighth of the output stage
xalign_t_n yb y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of the output stage
xalign_c_p y yb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ an eighth of the output stage
xalign_c_n y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of the output stage

* Wire loads
c_wire_y y vss 20f $ clock spine, about 120 um
c_wire_yb yb vss 20f $ clock spine, about 120 um

.ends tx_clkbuf
