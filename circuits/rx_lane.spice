* Receiver lane hierarchy

* The far-end pads' termination, the threshold ladder, twelve slicers at quarter rate (four
* phases, three thresholds a phase), the phase interpolator with its four clock buffers, the
* demux into rck250 and the receiver's decoupling, all on the one domain vdd_rx/vss_rx.
* Slicer s = 3p + j takes phase p (0 for ck0, 1 ck90, 2 ck180, 3 ck270) and threshold kind j
* (0 lower at -Vt, 1 centre at 0, 2 upper at +Vt), and its trim is t<s>_5 (MSB) to t<s>_0.
.subckt rx_lane farp farn ref_top ref_bot p0 p90 p180 p270 pc5 pc4 pc3 pc2 pc1 pc0
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
+ t6_5 t6_4 t6_3 t6_2 t6_1 t6_0
+ t7_5 t7_4 t7_3 t7_2 t7_1 t7_0
+ t8_5 t8_4 t8_3 t8_2 t8_1 t8_0
+ t9_5 t9_4 t9_3 t9_2 t9_1 t9_0
+ t10_5 t10_4 t10_3 t10_2 t10_1 t10_0
+ t11_5 t11_4 t11_3 t11_2 t11_1 t11_0
+ rck250 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 vdd_rx vss_rx

* Termination
xterm farp farn vss_rx rx_term

* Thresholds
xvref ref_top ref_bot tp tc tn vss_rx rx_vref

* Phase interpolator and clock buffers
xphase p0 p90 p180 p270 pc5 pc4 pc3 pc2 pc1 pc0 q0 q90 q180 q270 vdd_rx vss_rx rx_phase
xclkbuf0 q0 ck0 ckb0 vdd_rx vss_rx rx_clkbuf
xclkbuf90 q90 ck90 ckb90 vdd_rx vss_rx rx_clkbuf
xclkbuf180 q180 ck180 ckb180 vdd_rx vss_rx rx_clkbuf
xclkbuf270 q270 ck270 ckb270 vdd_rx vss_rx rx_clkbuf

* Slicers
* The lower kind takes the taps crossed, so its threshold is -Vt.
xslicer0 farp farn tn tp tc t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 ck0 s0 sb0 vdd_rx vss_rx rx_slicer $ lower, phase 0
xslicer1 farp farn tc tc tc t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 ck0 s1 sb1 vdd_rx vss_rx rx_slicer $ centre, phase 0
xslicer2 farp farn tp tn tc t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 ck0 s2 sb2 vdd_rx vss_rx rx_slicer $ upper, phase 0
xslicer3 farp farn tn tp tc t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 ck90 s3 sb3 vdd_rx vss_rx rx_slicer $ lower, phase 90
xslicer4 farp farn tc tc tc t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 ck90 s4 sb4 vdd_rx vss_rx rx_slicer $ centre, phase 90
xslicer5 farp farn tp tn tc t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 ck90 s5 sb5 vdd_rx vss_rx rx_slicer $ upper, phase 90
xslicer6 farp farn tn tp tc t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 ck180 s6 sb6 vdd_rx vss_rx rx_slicer $ lower, phase 180
xslicer7 farp farn tc tc tc t7_5 t7_4 t7_3 t7_2 t7_1 t7_0 ck180 s7 sb7 vdd_rx vss_rx rx_slicer $ centre, phase 180
xslicer8 farp farn tp tn tc t8_5 t8_4 t8_3 t8_2 t8_1 t8_0 ck180 s8 sb8 vdd_rx vss_rx rx_slicer $ upper, phase 180
xslicer9 farp farn tn tp tc t9_5 t9_4 t9_3 t9_2 t9_1 t9_0 ck270 s9 sb9 vdd_rx vss_rx rx_slicer $ lower, phase 270
xslicer10 farp farn tc tc tc t10_5 t10_4 t10_3 t10_2 t10_1 t10_0 ck270 s10 sb10 vdd_rx vss_rx rx_slicer $ centre, phase 270
xslicer11 farp farn tp tn tc t11_5 t11_4 t11_3 t11_2 t11_1 t11_0 ck270 s11 sb11 vdd_rx vss_rx rx_slicer $ upper, phase 270

* Demux and rck250
xdemux s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 ck0 ck90 ck180 ck270 rck250
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 vdd_rx vss_rx rx_demux

* Decoupling
xdecap vdd_rx vss_rx rx_decap

* Wire loads
* Estimated for a row of twelve slicers about 300 um long beside the demux, at 0.15 fF/um
* of metal 3 with its fringe. The pad lines' few ohms of series resistance are left out,
* because they are small against the 50 ohm halves of the termination. Each ck spine's wire
* is inside rx_clkbuf, so it is not counted here again.
cwire_farp farp vss_rx 60f $ pads to twelve slicers, 400 um
cwire_farn farn vss_rx 60f $ as cwire_farp
cwire_tp tp vss_rx 45f $ ladder to eight slicers, 300 um
cwire_tc tc vss_rx 45f $ ladder to four slicers, 300 um
cwire_tn tn vss_rx 45f $ as cwire_tp
cwire_q0 q0 vss_rx 10f $ interpolator to its buffer, 70 um
cwire_q90 q90 vss_rx 10f $ interpolator to its buffer, 70 um
cwire_q180 q180 vss_rx 10f $ interpolator to its buffer, 70 um
cwire_q270 q270 vss_rx 10f $ interpolator to its buffer, 70 um
cwire_p0 p0 vss_rx 30f $ pad to the interpolator, 200 um
cwire_p90 p90 vss_rx 30f $ pad to the interpolator, 200 um
cwire_p180 p180 vss_rx 30f $ pad to the interpolator, 200 um
cwire_p270 p270 vss_rx 30f $ pad to the interpolator, 200 um
cwire_s0 s0 vss_rx 15f $ slicer to the demux, 100 um
cwire_s1 s1 vss_rx 15f $ slicer to the demux, 100 um
cwire_s2 s2 vss_rx 15f $ slicer to the demux, 100 um
cwire_s3 s3 vss_rx 15f $ slicer to the demux, 100 um
cwire_s4 s4 vss_rx 15f $ slicer to the demux, 100 um
cwire_s5 s5 vss_rx 15f $ slicer to the demux, 100 um
cwire_s6 s6 vss_rx 15f $ slicer to the demux, 100 um
cwire_s7 s7 vss_rx 15f $ slicer to the demux, 100 um
cwire_s8 s8 vss_rx 15f $ slicer to the demux, 100 um
cwire_s9 s9 vss_rx 15f $ slicer to the demux, 100 um
cwire_s10 s10 vss_rx 15f $ slicer to the demux, 100 um
cwire_s11 s11 vss_rx 15f $ slicer to the demux, 100 um
cwire_rck250 rck250 vss_rx 20f $ to the logic's clock tree, 100 um and its first buffer
cwire_d0 d0 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d1 d1 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d2 d2 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d3 d3 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d4 d4 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d5 d5 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d6 d6 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d7 d7 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d8 d8 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d9 d9 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d10 d10 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d11 d11 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d12 d12 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d13 d13 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d14 d14 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d15 d15 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d16 d16 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d17 d17 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d18 d18 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d19 d19 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d20 d20 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d21 d21 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d22 d22 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input
cwire_d23 d23 vss_rx 20f $ to a flip-flop of the logic, 100 um and its input

.ends rx_lane
