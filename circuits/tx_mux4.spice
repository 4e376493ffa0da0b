* Window mux, 4 to 1

.subckt tx_mux4 d0 d1 d2 d3 p0 p90 p180 p270 q qb vdd vss

* Retime input 2 on P180 rising
* The flop takes its complement clock from the opposite phase (P0), so no local inverter
* skews its two pass gates.
xf2_master_pass_n f2_m p0 d2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small, open while the clock is low
xf2_master_pass_p f2_m p180 d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half again the NMOS for even edges
xf2_master_inv_p f2_mb f2_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three times the NMOS
xf2_master_inv_n f2_mb f2_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the slave pass gate
xf2_master_keep_p1 f2_master_keep_p f2_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xf2_master_keep_p2 f2_m p0 f2_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf2_master_keep_n2 f2_m p180 f2_master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf2_master_keep_n1 f2_master_keep_n f2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xf2_slave_pass_n f2_s p180 f2_mb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small, open while the clock is high
xf2_slave_pass_p f2_s p0 f2_mb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half again the NMOS for even edges
xf2_slave_inv_p r2 f2_s vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the NMOS
xf2_slave_inv_n r2 f2_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one window gate and the keeper
xf2_slave_keep_p1 f2_slave_keep_p r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xf2_slave_keep_p2 f2_s p180 f2_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf2_slave_keep_n2 f2_s p0 f2_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf2_slave_keep_n1 f2_slave_keep_n r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* Retime input 3 on P270 rising
xf3_master_pass_n f3_m p90 d3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small, open while the clock is low
xf3_master_pass_p f3_m p270 d3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half again the NMOS for even edges
xf3_master_inv_p f3_mb f3_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three times the NMOS
xf3_master_inv_n f3_mb f3_m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the slave pass gate
xf3_master_keep_p1 f3_master_keep_p f3_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xf3_master_keep_p2 f3_m p90 f3_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf3_master_keep_n2 f3_m p270 f3_master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf3_master_keep_n1 f3_master_keep_n f3_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xf3_slave_pass_n f3_s p270 f3_mb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small, open while the clock is high
xf3_slave_pass_p f3_s p90 f3_mb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half again the NMOS for even edges
xf3_slave_inv_p r3 f3_s vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the NMOS
xf3_slave_inv_n r3 f3_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one window gate and the keeper
xf3_slave_keep_p1 f3_slave_keep_p r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xf3_slave_keep_p2 f3_s p270 f3_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf3_slave_keep_n2 f3_s p90 f3_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked device next to the output
xf3_slave_keep_n1 f3_slave_keep_n r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* Windows
* Window k opens when P(k+90) rises and closes when P(k) falls, which is when P(k+180) rises.
xw0_p_open w0 p90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw0_p_close w0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the window about as fast as the stack opens it
xw0_p_data w0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw0_n_open w0 p90 w0_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, opening clock next to the output
xw0_n_close w0_1 p0 w0_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series
xw0_n_data w0_2 d0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, data settled long before the window
xw1_p_open w1 p180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw1_p_close w1 p90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the window about as fast as the stack opens it
xw1_p_data w1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw1_n_open w1 p180 w1_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, opening clock next to the output
xw1_n_close w1_1 p90 w1_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series
xw1_n_data w1_2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, data settled long before the window
xw2_p_open w2 p270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw2_p_close w2 p180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the window about as fast as the stack opens it
xw2_p_data w2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw2_n_open w2 p270 w2_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, opening clock next to the output
xw2_n_close w2_1 p180 w2_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series
xw2_n_data w2_2 r2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, data settled long before the window
xw3_p_open w3 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw3_p_close w3 p270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the window about as fast as the stack opens it
xw3_p_data w3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the closing pull-up
xw3_n_open w3 p0 w3_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, opening clock next to the output
xw3_n_close w3_1 p270 w3_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series
xw3_n_data w3_2 r3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three in series, data settled long before the window

* Merge windows 0 and 1, then 2 and 3
* Each gate has two half-width stacks with their inputs in opposite order, so all four
* windows see the same delay.
xpair01_p_w0 pair01 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ sized with the stacks for equal rise and fall delay
xpair01_p_w1 pair01 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ as the other pull-up
xpair01_n_w0_top pair01 w0 pair01_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack, its input on top
xpair01_n_w1_bottom pair01_1 w1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack
xpair01_n_w1_top pair01 w1 pair01_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack, its input on top
xpair01_n_w0_bottom pair01_2 w0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack
xpair23_p_w2 pair23 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ sized with the stacks for equal rise and fall delay
xpair23_p_w3 pair23 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ as the other pull-up
xpair23_n_w2_top pair23 w2 pair23_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack, its input on top
xpair23_n_w3_bottom pair23_1 w3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack
xpair23_n_w3_top pair23 w3 pair23_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack, its input on top
xpair23_n_w2_bottom pair23_2 w2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half stack

* Merge the halves, inverted
xjoin_p_pair01_top xb pair01 join_1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half stack, its input on top
xjoin_p_pair23_bottom join_1 pair23 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half stack
xjoin_p_pair23_top xb pair23 join_2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half stack, its input on top
xjoin_p_pair01_bottom join_2 pair01 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half stack
xjoin_n_pair01 xb pair01 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one pull-down an input
xjoin_n_pair23 xb pair23 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the other pull-down

* Restore the polarity
* This stage makes the count of stages from the clock ports even, so the opening path
* (rising clock) and the closing path (falling clock) pass the same mix of pull-ups and
* pull-downs and keep the UI width over temperature.
xrestore_p x xb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three times the NMOS
xrestore_n x xb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives both split paths

* Split into true and complement
* The pass gate stands in for one inverter delay, so both outputs take two stages.
xtrue_1_p mid_t x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the NMOS
xtrue_1_n mid_t x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage of the true path
xtrue_2_p q mid_t vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three times the NMOS
xtrue_2_n q mid_t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the predrivers and their wire
xcomp_pass_n mid_c vdd x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, delay matched to the first true stage
xcomp_pass_p mid_c vss x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, passes the rising edge
xcomp_2_p qb mid_c vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as the true output stage
xcomp_2_n qb mid_c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the true output stage

* Align the middle nodes
xalign_mid_t_p mid_c mid_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the two edges together
xalign_mid_t_n mid_c mid_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xalign_mid_c_p mid_t mid_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the two edges together
xalign_mid_c_n mid_t mid_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak

* Align the outputs
xalign_t_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a sixth of the output stage
xalign_t_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of the output stage
xalign_c_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a sixth of the output stage
xalign_c_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of the output stage

* Wire loads
c_wire_q q vss 10f $ route to the predrivers, about 60 um
c_wire_qb qb vss 10f $ route to the predrivers, about 60 um
c_wire_xb xb vss 2f $ merge node between the window gates

.ends tx_mux4
