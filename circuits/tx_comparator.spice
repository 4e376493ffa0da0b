* Level trim comparator

.subckt tx_comparator inp inn r1p r1n r3p r3n rc en sel neg swap short trim4 trim3 trim2 trim1 trim0 clk out vdd vss

* Control decode
xen_inv en enb vdd vss tx_comparator_inv
xshort_inv short shortb vdd vss tx_comparator_inv
xswap_inv swap swapb vdd vss tx_comparator_inv
xsel_inv sel selb vdd vss tx_comparator_inv
xneg_inv neg negb vdd vss tx_comparator_inv

* Switch enables
* Swap exchanges the pad pair and the reference pair between the two device pairs, which
* reverses the decision and also cancels the pairs' gain mismatch in the averaged decision.
xpad_dec enb short swap pad vdd vss tx_comparator_nor3
xpad_inv pad padb vdd vss tx_comparator_inv
xpadx_dec enb short swapb padx vdd vss tx_comparator_nor3
xpadx_inv padx padxb vdd vss tx_comparator_inv
xouter_dec short swap sel neg outer vdd vss tx_comparator_nor4
xouter_inv outer outerb vdd vss tx_comparator_inv
xouterneg_dec short swap sel negb outerneg vdd vss tx_comparator_nor4
xouterneg_inv outerneg outernegb vdd vss tx_comparator_inv
xinner_dec short swap selb neg inner vdd vss tx_comparator_nor4
xinner_inv inner innerb vdd vss tx_comparator_inv
xinnerneg_dec short swap selb negb innerneg vdd vss tx_comparator_nor4
xinnerneg_inv innerneg innernegb vdd vss tx_comparator_inv
xouterx_dec short swapb sel neg outerx vdd vss tx_comparator_nor4
xouterx_inv outerx outerxb vdd vss tx_comparator_inv
xouternegx_dec short swapb sel negb outernegx vdd vss tx_comparator_nor4
xouternegx_inv outernegx outernegxb vdd vss tx_comparator_inv
xinnerx_dec short swapb selb neg innerx vdd vss tx_comparator_nor4
xinnerx_inv innerx innerxb vdd vss tx_comparator_inv
xinnernegx_dec short swapb selb negb innernegx vdd vss tx_comparator_nor4
xinnernegx_inv innernegx innernegxb vdd vss tx_comparator_inv

* Gates of the first pair: pads, or the reference when swapped
xga_pad inp gate_a pad padb vdd vss tx_comparator_tg
xga_outer r1p gate_a outerx outerxb vdd vss tx_comparator_tg
xga_outerneg r1n gate_a outernegx outernegxb vdd vss tx_comparator_tg
xga_inner r3p gate_a innerx innerxb vdd vss tx_comparator_tg
xga_innerneg r3n gate_a innernegx innernegxb vdd vss tx_comparator_tg
xga_short rc gate_a short shortb vdd vss tx_comparator_tg
xgb_pad inn gate_b pad padb vdd vss tx_comparator_tg
xgb_outer r1n gate_b outerx outerxb vdd vss tx_comparator_tg
xgb_outerneg r1p gate_b outernegx outernegxb vdd vss tx_comparator_tg
xgb_inner r3n gate_b innerx innerxb vdd vss tx_comparator_tg
xgb_innerneg r3p gate_b innernegx innernegxb vdd vss tx_comparator_tg
xgb_short rc gate_b short shortb vdd vss tx_comparator_tg

* Gates of the second pair: the reference, or the pads when swapped
xgc_pad inp gate_c padx padxb vdd vss tx_comparator_tg
xgc_outer r1p gate_c outer outerb vdd vss tx_comparator_tg
xgc_outerneg r1n gate_c outerneg outernegb vdd vss tx_comparator_tg
xgc_inner r3p gate_c inner innerb vdd vss tx_comparator_tg
xgc_innerneg r3n gate_c innerneg innernegb vdd vss tx_comparator_tg
xgc_short rc gate_c short shortb vdd vss tx_comparator_tg
xgd_pad inn gate_d padx padxb vdd vss tx_comparator_tg
xgd_outer r1n gate_d outer outerb vdd vss tx_comparator_tg
xgd_outerneg r1p gate_d outerneg outernegb vdd vss tx_comparator_tg
xgd_inner r3n gate_d inner innerb vdd vss tx_comparator_tg
xgd_innerneg r3p gate_d innerneg innernegb vdd vss tx_comparator_tg
xgd_short rc gate_d short shortb vdd vss tx_comparator_tg

* Gate holding capacitors
xhold_a gate_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xhold_b gate_b vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xhold_c gate_c vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xhold_d gate_d vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* Clock buffer
xclk_inv clk clkb vdd vss tx_comparator_inv
xclk_buf clkb clk_on vdd vss tx_comparator_inv_strong

* StrongARM
xtail tail clk_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls the pair sources down within 20 ps
xpair_a drain_p gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for 2 mV of threshold spread, lvt for overdrive at 0.9 V
xpair_b drain_n gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpair_a
xpair_c drain_n gate_c tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the first pair, so the pairs subtract at any common mode
xpair_d drain_p gate_d tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpair_c
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerates in 50 ps with the input drains
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatch_np
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the losing side back to vdd
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatch_pp
xreset_lp latch_p clk_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the 2 ns low phase
xreset_ln latch_n clk_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xreset_lp
xreset_dp drain_p clk_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the drains so no decision carries over
xreset_dn drain_n clk_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xreset_dp

* Offset trim
* The trim devices run steadily from a node of their own, which the clock joins to vdd in
* reset and to the drain in evaluation, so that no code moves a drain's reset level or load,
* and the devices switch at their gates, because 1 fF more on one drain moves the balance by
* about 30 mV.
xtrim_inv4 trim4 trim4b vdd vss tx_comparator_inv
xtrim_inv3 trim3 trim3b vdd vss tx_comparator_inv
xtrim_inv2 trim2 trim2b vdd vss tx_comparator_inv
xtrim_inv1 trim1 trim1b vdd vss tx_comparator_inv
xtrim_inv0 trim0 trim0b vdd vss tx_comparator_inv
xtrim_on4 trim4b enb trim4_on vdd vss tx_comparator_nor2
xtrim_on3 trim3b enb trim3_on vdd vss tx_comparator_nor2
xtrim_on2 trim2b enb trim2_on vdd vss tx_comparator_nor2
xtrim_on1 trim1b enb trim1_on vdd vss tx_comparator_nor2
xtrim_on0 trim0b enb trim0_on vdd vss tx_comparator_nor2
xtrim_off4 trim4_on trim4_off vdd vss tx_comparator_inv
xtrim_off3 trim3_on trim3_off vdd vss tx_comparator_inv
xtrim_off2 trim2_on trim2_off vdd vss tx_comparator_inv
xtrim_off1 trim1_on trim1_off vdd vss tx_comparator_inv
xtrim_off0 trim0_on trim0_off vdd vss tx_comparator_inv
xfixed_on vss enb fixed_on vdd vss tx_comparator_nor2
xfixed_off fixed_on fixed_off vdd vss tx_comparator_inv
xtrim_p4 trim_p rc trim4_on trim4_off vss tx_comparator_trim_unit weight=16
xtrim_p3 trim_p rc trim3_on trim3_off vss tx_comparator_trim_unit weight=8
xtrim_p2 trim_p rc trim2_on trim2_off vss tx_comparator_trim_unit weight=4
xtrim_p1 trim_p rc trim1_on trim1_off vss tx_comparator_trim_unit weight=2
xtrim_p0 trim_p rc trim0_on trim0_off vss tx_comparator_trim_unit weight=1
xtrim_half trim_p rc fixed_on fixed_off vss tx_comparator_trim_unit weight=1 length=20
xsteer_p trim_p clkb drain_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins the trim to the drain while evaluating, PMOS to pass near vdd
xpark_p trim_p clk_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the trim from vdd in reset

* Fixed half of the trim, equal to code 16 on the other drain
xtrim_n4 trim_n rc fixed_on fixed_off vss tx_comparator_trim_unit weight=16
xtrim_n3 trim_n rc vss vdd vss tx_comparator_trim_unit weight=8
xtrim_n2 trim_n rc vss vdd vss tx_comparator_trim_unit weight=4
xtrim_n1 trim_n rc vss vdd vss tx_comparator_trim_unit weight=2
xtrim_n0 trim_n rc vss vdd vss tx_comparator_trim_unit weight=1
xtrim_half_dummy trim_n rc vss vdd vss tx_comparator_trim_unit weight=1 length=20
xsteer_n trim_n clkb drain_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsteer_p
xpark_n trim_n clk_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpark_p

* Output latch
xset_inv latch_p set vdd vss tx_comparator_inv
xclear_inv latch_n clear vdd vss tx_comparator_inv
xhold_q clear hold_qb hold_q vdd vss tx_comparator_nor2
xhold_qb set hold_q hold_qb vdd vss tx_comparator_nor2
xout_buf hold_qb out vdd vss tx_comparator_inv

* Wire loads
cwire_inp inp vss 10f
cwire_inn inn vss 10f
cwire_r1p r1p vss 10f
cwire_r1n r1n vss 10f
cwire_r3p r3p vss 10f
cwire_r3n r3n vss 10f
cwire_rc rc vss 15f
cwire_gate_a gate_a vss 3f
cwire_gate_b gate_b vss 3f
cwire_gate_c gate_c vss 3f
cwire_gate_d gate_d vss 3f
cwire_clk clk_on vss 5f
cwire_out out vss 5f
.ends tx_comparator

* Trim segment, weight unit devices and their gate switches
.subckt tx_comparator_trim_unit drain bias on off vss weight=1 length=10
xdevice drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w={0.42*weight} l={length} nf={weight} ad={0.1218*weight} as={0.1218*weight} pd={2*(0.42*weight+0.29)} ps={2*(0.42*weight+0.29)} $ 0.1 W/L a unit for 1.2 mV a code
xpass gate on bias vss sky130_fd_pr__nfet_01v8_lvt w={0.84*weight} l=0.15 nf={weight} ad={0.2436*weight} as={0.2436*weight} pd={2*(0.84*weight+0.29)} ps={2*(0.84*weight+0.29)} $ scaled with the unit, so every gate recovers from the drain's kick within 0.3 ns
xclamp gate off vss vss sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15 nf={weight} ad={0.1218*weight} as={0.1218*weight} pd={2*(0.42*weight+0.29)} ps={2*(0.42*weight+0.29)} $ scaled with the unit
.ends tx_comparator_trim_unit

* Transmission gate
.subckt tx_comparator_tg a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 400 ohm at 0.9 V with a 1.71 V gate
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ shares the load near 1 V
.ends tx_comparator_tg

* Inverter
.subckt tx_comparator_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the NMOS
.ends tx_comparator_inv

* Clock driver
.subckt tx_comparator_inv_strong a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and reset gates, about 30 fF
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances the NMOS
.ends tx_comparator_inv_strong

* Two-input NOR
.subckt tx_comparator_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
.ends tx_comparator_nor2

* Three-input NOR
.subckt tx_comparator_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
.ends tx_comparator_nor3

* Four-input NOR
.subckt tx_comparator_nor4 a b c d y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic drive
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
xpc mid3 c mid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
xpd y d mid3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
.ends tx_comparator_nor4
