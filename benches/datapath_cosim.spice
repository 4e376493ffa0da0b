* Data path co-simulation

.subckt datapath_cosim ck250 rst_n prbs_en dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss params: tco=0.8n

* Clock and controls to events
* The thresholds and output levels follow the global parameter vdd, which must
* equal the supply on the vdd pin. Delays of 1 ps, the least XSPICE takes,
* leave all of tco to the output buffers.
abridge_in [%vd(ck250 vss) %vd(rst_n vss) %vd(prbs_en vss)]
+ [ck250_d rst_n_d prbs_en_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Icarus data path
* ngspice folds sim_args to lower case, so the .vvp is named by a lower-case
* path relative to the run folder, where the running program links
* build/rtl/tx_datapath.vvp. The first name of each list is the most
* significant bit of the module's vector.
adatapath [ck250_d rst_n_d prbs_en_d]
+ [dm0_d dm1_d dm2_d dm3_d dm4_d dm5_d dm6_d dm7_d
+ dl0_d dl1_d dl2_d dl3_d dl4_d dl5_d dl6_d dl7_d] datapath
.model datapath d_cosim simulation="ivlng" sim_args=["./tx_datapath.vvp"]
+ delay=1p

* Clock to output delay
* The chain adds 1 ps in each bridge and half of the 100 ps output ramp, so
* the buffers take tco less 52 ps. The pin then crosses vdd/2 later by the
* output resistance times its load (10 ps for 10 fF).
abuffer_m0 dm0_d dm0_q output_delay
abuffer_m1 dm1_d dm1_q output_delay
abuffer_m2 dm2_d dm2_q output_delay
abuffer_m3 dm3_d dm3_q output_delay
abuffer_m4 dm4_d dm4_q output_delay
abuffer_m5 dm5_d dm5_q output_delay
abuffer_m6 dm6_d dm6_q output_delay
abuffer_m7 dm7_d dm7_q output_delay
abuffer_l0 dl0_d dl0_q output_delay
abuffer_l1 dl1_d dl1_q output_delay
abuffer_l2 dl2_d dl2_q output_delay
abuffer_l3 dl3_d dl3_q output_delay
abuffer_l4 dl4_d dl4_q output_delay
abuffer_l5 dl5_d dl5_q output_delay
abuffer_l6 dl6_d dl6_q output_delay
abuffer_l7 dl7_d dl7_q output_delay
.model output_delay d_buffer rise_delay={tco-52p} fall_delay={tco-52p}

* Outputs to 0 and vdd
abridge_out [dm0_q dm1_q dm2_q dm3_q dm4_q dm5_q dm6_q dm7_q
+ dl0_q dl1_q dl2_q dl3_q dl4_q dl5_q dl6_q dl7_q]
+ [%vd(dm0_a vss) %vd(dm1_a vss) %vd(dm2_a vss) %vd(dm3_a vss)
+ %vd(dm4_a vss) %vd(dm5_a vss) %vd(dm6_a vss) %vd(dm7_a vss)
+ %vd(dl0_a vss) %vd(dl1_a vss) %vd(dl2_a vss) %vd(dl3_a vss)
+ %vd(dl4_a vss) %vd(dl5_a vss) %vd(dl6_a vss) %vd(dl7_a vss)] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* Standard-cell output resistance
rout_m0 dm0_a dm0 1k
rout_m1 dm1_a dm1 1k
rout_m2 dm2_a dm2 1k
rout_m3 dm3_a dm3 1k
rout_m4 dm4_a dm4 1k
rout_m5 dm5_a dm5 1k
rout_m6 dm6_a dm6 1k
rout_m7 dm7_a dm7 1k
rout_l0 dl0_a dl0 1k
rout_l1 dl1_a dl1 1k
rout_l2 dl2_a dl2 1k
rout_l3 dl3_a dl3 1k
rout_l4 dl4_a dl4 1k
rout_l5 dl5_a dl5 1k
rout_l6 dl6_a dl6 1k
rout_l7 dl7_a dl7 1k

.ends datapath_cosim
