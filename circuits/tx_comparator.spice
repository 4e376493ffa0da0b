* Level trim comparator

.subckt tx_comparator inp inn r1p r1n r3p r3n rc en sel neg swap short trim4 trim3 trim2 trim1 trim0 clk out vdd vss

* Control inverters
xen_inv en enb vdd vss tx_comparator_inv
xshort_inv short shortb vdd vss tx_comparator_inv
xswap_inv swap swapb vdd vss tx_comparator_inv
xsel_inv sel selb vdd vss tx_comparator_inv
xneg_inv neg negb vdd vss tx_comparator_inv
xactive_gate enb short active vdd vss tx_comparator_nor2

* Clock phases
* The top plates are released one gate after the clock rises. Two gates later one edge opens
* the track switches and closes the compare switches. Two slow stages later the preamplifier's
* outputs are let go, and two more later the latch fires.
xclk_inv clk clkb vdd vss tx_comparator_inv
xrelease_gate clk enb release vdd vss tx_comparator_nor2
xrelease_inv release releaseb vdd vss tx_comparator_inv
xcompare_inv clkb compare vdd vss tx_comparator_inv
xtrack_pass clkb track vdd vss vdd vss tx_comparator_pass
xsettle_inv1 compare settle1 vdd vss tx_comparator_inv_slow
xsettle_inv2 settle1 settle2 vdd vss tx_comparator_inv_slow
xsettle_inv3 settle2 settle3 vdd vss tx_comparator_inv_slow
xsettle_inv4 settle3 settle vdd vss tx_comparator_inv_slow
xfire_gate settle clk fireb vdd vss tx_comparator_nand2
xfire_buf fireb fire vdd vss tx_comparator_inv_strong

* Switch enables
* The reference is tracked and the pads are sampled at compare. Swap crosses both the pad pair
* and the reference pair, which reverses the signal on the plates but not the comparator's own
* offset, so the offset cancels in the mean of the two states.
* One input of the reference gate is tied high so that its delay matches the pad gates'.
xref_gate track active vdd ref_onb vdd vss tx_comparator_nand3
xref_inv ref_onb ref_on vdd vss tx_comparator_inv_switch
xstraight_gate compare active swapb straight_onb vdd vss tx_comparator_nand3
xstraight_inv straight_onb straight_on vdd vss tx_comparator_inv_switch
xcrossed_gate compare active swap crossed_onb vdd vss tx_comparator_nand3
xcrossed_inv crossed_onb crossed_on vdd vss tx_comparator_inv_switch
xcentre_gate enb shortb centre_on vdd vss tx_comparator_nor2
xcentre_inv centre_on centre_onb vdd vss tx_comparator_inv
xcross_keep neg cross swapb swap vdd vss tx_comparator_pass
xcross_flip negb cross swap swapb vdd vss tx_comparator_pass
xcrossb_keep negb crossb swapb swap vdd vss tx_comparator_pass
xcrossb_flip neg crossb swap swapb vdd vss tx_comparator_pass

* Reference sign and tap
xouter_pp r1p outer_p crossb cross vdd vss tx_comparator_switch_large
xouter_pn r1n outer_p cross crossb vdd vss tx_comparator_switch_large
xouter_nn r1n outer_n crossb cross vdd vss tx_comparator_switch_large
xouter_np r1p outer_n cross crossb vdd vss tx_comparator_switch_large
xinner_pp r3p inner_p crossb cross vdd vss tx_comparator_switch_large
xinner_pn r3n inner_p cross crossb vdd vss tx_comparator_switch_large
xinner_nn r3n inner_n crossb cross vdd vss tx_comparator_switch_large
xinner_np r3p inner_n cross crossb vdd vss tx_comparator_switch_large
xselect_po outer_p ref_p selb sel vdd vss tx_comparator_switch_large
xselect_pi inner_p ref_p sel selb vdd vss tx_comparator_switch_large
xselect_no outer_n ref_n selb sel vdd vss tx_comparator_switch_large
xselect_ni inner_n ref_n sel selb vdd vss tx_comparator_switch_large

* Bottom plate switches
xref_p ref_p plate_p ref_on ref_onb vdd vss tx_comparator_switch
xref_n ref_n plate_n ref_on ref_onb vdd vss tx_comparator_switch
xstraight_p inp plate_p straight_on straight_onb vdd vss tx_comparator_switch
xstraight_n inn plate_n straight_on straight_onb vdd vss tx_comparator_switch
xcrossed_p inn plate_p crossed_on crossed_onb vdd vss tx_comparator_switch
xcrossed_n inp plate_n crossed_on crossed_onb vdd vss tx_comparator_switch
xcentre_p rc plate_p centre_on centre_onb vdd vss tx_comparator_switch
xcentre_n rc plate_n centre_on centre_onb vdd vss tx_comparator_switch

* Sampling capacitors and top plates
xsample_p plate_p gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, so about half of a plate step reaches the 87 fF gate node (the pair 48 fF of it), kT/C 0.2 mV a plate, and the inner taps still recover within 8.4 ns
xsample_n plate_n gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xsample_p
xtop_p rc gate_p release releaseb vss tx_comparator_release
xtop_n rc gate_n release releaseb vss tx_comparator_release

* Bias
xbias_switch bias_feed enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the bias while en is low
xbias_res bias_feed bias vss sky130_fd_pr__res_high_po w=0.35 l=69 $ 65 kohm, 17 to 20 uA into the mirror
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 mult=48 m=48 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 48 mirror units, so every current is a set multiple of one unit

* Preamplifier
* The latch's kick reaches the sampled gates only through this stage and its cascodes, so the
* gates see almost none of it whatever the plates' switches are doing.
xpre_tail pre_source bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 mult=192 m=192 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 60 to 80 uA, four times the reference's units at a lower drain voltage
xpre_p cascode_n gate_p pre_source vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 um2, the kit's 3.356 mV um over its root gives 1.06 mV a device and 1.5 mV for the pair, 2.8 mV at the pads through the half that reaches the gate; regular Vt for its lower mismatch constant (lvt 5.456), in weak inversion so the tail keeps 0.15 V at ss_cold
xpre_n cascode_p gate_n pre_source vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xpre_p
xcascode_p stage_p vdd cascode_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the pair's drain near 1.1 V against the latch's kick
xcascode_n stage_n vdd cascode_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcascode_p
xload_p vdd stage_p vss sky130_fd_pr__res_high_po w=1.38 l=40 $ 10 kohm, gain 4 to 6 over the corners, 55 um2 so the pair of loads adds about 0.5 mV of offset
xload_n vdd stage_n vss sky130_fd_pr__res_high_po w=1.38 l=40 $ matches xload_p
* The stage nodes are held together until the plates have settled, so the preamplifier does not
* carry the switching transient into the decision and starts from zero either way round.
xequalize stage_p settle2 stage_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.5 kohm at 1.4 V against the stage nodes' 10 kohm

* Offset trim
* Binary current sinks under the n cascode against a fixed code 16 under the p cascode, mirrored
* from the bias, so that a code moves the input offset by a share of the preamplifier's
* overdrive at any corner. They sit at the cascodes' low-impedance sources to keep their
* capacitance off the stage nodes, and an idle copy of the other 15 units keeps the two sides
* equal.
xtrim4 cascode_n trim4 bias vss tx_comparator_trim_unit units=16
xtrim3 cascode_n trim3 bias vss tx_comparator_trim_unit units=8
xtrim2 cascode_n trim2 bias vss tx_comparator_trim_unit units=4
xtrim1 cascode_n trim1 bias vss tx_comparator_trim_unit units=2
xtrim0 cascode_n trim0 bias vss tx_comparator_trim_unit units=1
xtrim_fixed cascode_p vdd bias vss tx_comparator_trim_unit units=16
xtrim_dummy cascode_p vss bias vss tx_comparator_trim_unit units=15

* StrongARM
xtail tail fire vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the pair sources down within 20 ps
xpair_p drain_p stage_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.2 um2, 4.3 mV across the pair and 1.7 mV at the pads behind the preamplifier, l 0.2 to keep the decision under 2 ns at ss
xpair_n drain_n stage_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xpair_p
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the input device, so the input sets the balance before regeneration, its offset under 1 mV at the pads
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xlatch_np
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the losing side back to vdd
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlatch_pp
xreset_lp latch_p fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within 0.3 ns of the clock falling
xreset_ln latch_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xreset_lp
xreset_dp drain_p fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the drains so no decision carries over
xreset_dn drain_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xreset_dp

* Output latch
* Two inverters buffer each latch node, because a gate load that changes with the held state
* gives the latch a memory of its last decision, which a single inverter still passed on.
xset_inv1 latch_p set1 vdd vss tx_comparator_inv
xset_inv2 set1 setb vdd vss tx_comparator_inv
xclear_inv1 latch_n clear1 vdd vss tx_comparator_inv
xclear_inv2 clear1 clearb vdd vss tx_comparator_inv
xhold_q setb hold_qb hold_q vdd vss tx_comparator_nand2
xhold_qb clearb hold_q hold_qb vdd vss tx_comparator_nand2
xout_buf hold_qb out vdd vss tx_comparator_inv

* Wire loads
cwire_inp inp vss 10f
cwire_inn inn vss 10f
cwire_r1p r1p vss 10f
cwire_r1n r1n vss 10f
cwire_r3p r3p vss 10f
cwire_r3n r3n vss 10f
cwire_rc rc vss 15f
cwire_plate_p plate_p vss 5f
cwire_plate_n plate_n vss 5f
cwire_gate_p gate_p vss 3f
cwire_gate_n gate_n vss 3f
cwire_stage_p stage_p vss 3f
cwire_stage_n stage_n vss 3f
cwire_fire fire vss 5f
cwire_out out vss 5f
.ends tx_comparator

* Trim sink, m units
.subckt tx_comparator_trim_unit drain on bias vss units=1
xswitch drain on sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult={units} m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, little load on the stage node
xsink sink bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=2 mult={units} m={units} ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 1.8 bias units, so code 0 and 31 reach 28 mV at ss_cold against the pair's weak-inversion gm, l 2 so the sink's drain voltage hardly matters
.ends tx_comparator_trim_unit

* Input switch, source side on a
* The PMOS is lvt with its well on vdd, so that no pad or tap carries a well. It keeps
* conducting near 1.1 V at 1.71 V and -50 C, where the NMOS has no overdrive left.
.subckt tx_comparator_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 250 ohm at 0.7 V with a 1.71 V gate
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ keeps the switch near 1.2 kohm up to 1.1 V at 1.71 V and -50 C with its well on vdd, l 0.35 the least the lvt PMOS allows
.ends tx_comparator_switch

* Static tap switch
* The PMOS well is on vdd as in the input switch.
.subckt tx_comparator_switch_large a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the plate switch's NMOS
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, two of these are in series with the plate switch and they never switch during a decision, and the outer path settles 1.5 ns sooner than at w 16
.ends tx_comparator_switch_large

* Top plate switch
* The sampled charge is set when this switch opens, so it is an NMOS alone with a half-size
* dummy taking back its channel charge. The charge that reaches a gate depends on the resistance
* of its plate's path, which differs between the two plates, and a PMOS added here for speed at
* -50 C moved the two states' mean trip point by about 1 mV at the outer taps.
.subckt tx_comparator_release a b on onb vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ brings the gate and its plate (about 190 fF) back to rc within the track phase at 1.71 V and -50 C
xdummy b onb b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of xn, its source and drain both on the gate
.ends tx_comparator_release

* Pass gate for control signals
.subckt tx_comparator_pass a y on onb vdd vss
xn a on y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic drive
xp a onb y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic drive
.ends tx_comparator_pass

* Inverter
.subckt tx_comparator_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the NMOS
.ends tx_comparator_inv

* Delay inverter
.subckt tx_comparator_inv_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel for a stage of about 0.15 ns
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the NMOS
.ends tx_comparator_inv_slow

* Switch gate driver
.subckt tx_comparator_inv_switch a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the NMOS gates of two switches, about 20 fF
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balances the NMOS
.ends tx_comparator_inv_switch

* Clock driver
.subckt tx_comparator_inv_strong a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates, about 15 fF
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances the NMOS
.ends tx_comparator_inv_strong

* Two-input NAND
.subckt tx_comparator_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic drive
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic drive
.ends tx_comparator_nand2

* Three-input NAND, switch driver
.subckt tx_comparator_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, drive the PMOS gates of two switches, about 40 fF
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rises as fast as the stack falls
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rises as fast as the stack falls
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rises as fast as the stack falls
.ends tx_comparator_nand3

* Two-input NOR
.subckt tx_comparator_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
.ends tx_comparator_nor2
