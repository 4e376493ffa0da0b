* Latch mux, 2 to 1

.subckt tx_latch_mux2 d_a d_b ck ckb q vdd vss

* Latch A, open while ck is high, shut on its falling edge
xa_pass_n x_a ck d_a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small, a 1 kohm flop output drives it
xa_pass_p x_a ckb d_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half again the NMOS for even edges
xa_inv_p x_a_b x_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the keeper alone
xa_inv_n x_a_b x_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the keeper alone
xa_keep_p1 a_keep_p x_a_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open
xa_keep_p2 x_a ck a_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xa_keep_n2 x_a ckb a_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xa_keep_n1 a_keep_n x_a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open

* Latch B, open while ck is low, shut on its rising edge
xb_pass_n x_b ckb d_b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small, a 1 kohm flop output drives it
xb_pass_p x_b ck d_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half again the NMOS for even edges
xb_inv_p x_b_b x_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the keeper alone
xb_inv_n x_b_b x_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the keeper alone
xb_keep_p1 b_keep_p x_b_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open
xb_keep_p2 x_b ckb b_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xb_keep_n2 x_b ck b_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xb_keep_n1 b_keep_n x_b_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper, off while the latch is open

* Select A while ck is low, B while ck is high
xsel_a_p1 sel_a_p x_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked pair, three times the NMOS
xsel_a_p2 sel ck sel_a_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clocked device next to the output
xsel_a_n2 sel ckb sel_a_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked device next to the output
xsel_a_n1 sel_a_n x_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, sized for the output stage gate
xsel_b_p1 sel_b_p x_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked pair, three times the NMOS
xsel_b_p2 sel ckb sel_b_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clocked device next to the output
xsel_b_n2 sel ck sel_b_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked device next to the output
xsel_b_n1 sel_b_n x_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, sized for the output stage gate

* Output stage
xout_p q sel vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ three times the NMOS for even edges
xout_n q sel vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives a 4:1 input and its wire

* Wire loads
c_wire_q q vss 6f $ route to the 4:1 mux, about 40 um

.ends tx_latch_mux2
