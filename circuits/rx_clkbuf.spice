* Receiver clock buffer, true and complement

* One buffer a phase. y drives the ck pins of the phase's three slicers and the demux, about
* 3 x 17 fF of slicer clock input and 5 fF of demux clock input that the bench adds, and the
* 15 fF spine below. yb carries the complement on a short stub.
.subckt rx_clkbuf a y yb vdd vss

* True path
xtrue_1_p a_t a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ three times the NMOS
xtrue_1_n a_t a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out of about three into the output stage
xtrue_2_p y a_t vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ three and a quarter times the NMOS, the rising edge was the slower
xtrue_2_n y a_t vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 74 fF of clock load and its own drains in about 70 ps, sharp beside the 500 ps UI, at 0.6 of the first size for the receiver energy

* Complement path
* The pass gate stands in for one inverter delay, so both outputs take two stages.
xcomp_pass_n a_c vdd a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, delay matched to the first true stage
xcomp_pass_p a_c vss a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the NMOS, passes the rising edge
xcomp_2_p yb a_c vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ a third of the true stage for the stub alone
xcomp_2_n yb a_c vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a third of the true stage for the stub alone

* Align the outputs
xalign_t_p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ a tenth of the true output stage
xalign_t_n yb y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a tenth of the true output stage
xalign_c_p y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ a tenth of the true output stage
xalign_c_n y yb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a tenth of the true output stage

* Wire loads
c_wire_a a vss 5f $ from the interpolator, about 30 um
c_wire_y y vss 15f $ spine to three slicers and the demux, about 100 um
c_wire_yb yb vss 3f $ stub, about 20 um

.ends rx_clkbuf
