* Receiver slicer

.subckt rx_slicer inp inn thp thn trim_tap trim5 trim4 trim3 trim2 trim1 trim0 ck q qb vdd vss

* Input pairs
* Side p sums inp and thn, side n sums inn and thp, so p wins when (inp - inn) - (thp - thn) > 0.
* The threshold pair is the signal pair's copy: with both at the same common mode, the sides
* balance exactly where inp = thp and inn = thn, whatever the pairs' curvature, so each
* threshold sits on its tap difference at every corner and the trim takes only the offset.
xtail source ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls the sources down within 50 ps, so the pairs integrate at full overdrive
xsignal_p drain_p inp source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 um2 keeps the offset sigma near 4.5 mV with two pairs, W/L 16 as fast as before, about 17 fF at the pin in reset
xsignal_n drain_n inn source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xsignal_p
xthreshold_p drain_p thn source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ the signal pair's copy, so the threshold equals the tap difference
xthreshold_n drain_n thp source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xthreshold_p

* Regenerative latch
xlatch_np out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its offset divided by the pairs' gain, least length for a fast regeneration
xlatch_nn out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatch_np
xlatch_pp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the NMOS, so the losing side returns to vdd early
xlatch_pn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatch_pp

* Reset while ck is low
xreset_op out_p ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores vdd early in the 1 ns reset
xreset_on out_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xreset_op
xreset_dp drain_p ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the drains and their pairs' channels within the reset, so no decision carries over
xreset_dn drain_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xreset_dp

* Trim
* The code is offset binary about 32 and the trim works in sign and magnitude: below 32 the
* inverted low bits and a fixed unit turn on devices on side p, above it the low bits turn on
* devices on side n, and at 32 no trim device conducts, so the trim adds no offset of its own
* there. Each unit is a device on a drain with its source on the pairs' sources, switched by its
* gate: on, the gate takes trim_tap, the ladder's centre tap, off, it is held at vss. A unit off
* is thus off at every drain and source voltage and keeps no charge from one decision to the
* next, and a unit on is a small copy of the pairs at the pins' common mode, so the halves
* match and the step is the same for the three kinds.
xsign trim5 negative vdd vss rx_slicer_inv
xtrim4 drain_p drain_n trim_tap trim4 trim5 negative source vdd vss rx_slicer_trim_bit units=16 driver=4 $ 16 units, a driver that settles its gate line within 0.3 ns at ss_cold
xtrim3 drain_p drain_n trim_tap trim3 trim5 negative source vdd vss rx_slicer_trim_bit units=8 driver=2 $ 8 units
xtrim2 drain_p drain_n trim_tap trim2 trim5 negative source vdd vss rx_slicer_trim_bit units=4 driver=1 $ 4 units
xtrim1 drain_p drain_n trim_tap trim1 trim5 negative source vdd vss rx_slicer_trim_bit units=2 driver=1 $ 2 units
xtrim0 drain_p drain_n trim_tap trim0 trim5 negative source vdd vss rx_slicer_trim_bit units=1 driver=1 $ 1 unit
xtrim_unit drain_p unit_gate source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the fixed unit on side p, on below code 32
xtrim_unit_driver trim5 unit_gate trim_tap vss rx_slicer_gate_driver w=1 $ one unit's gate, as bit 0's driver
xdummy drain_n vss source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the fixed unit's copy on side n, never on, so both drains carry the same junctions

* Output latch
* One inverter buffers each side, so the latch nodes see the same load whatever the held state.
xset_inv out_p set vdd vss rx_slicer_buffer
xclear_inv out_n clear vdd vss rx_slicer_buffer
xhold_q clear qb q vdd vss rx_slicer_nor2
xhold_qb set q qb vdd vss rx_slicer_nor2

* Wire loads
cwire_inp inp vss 3f
cwire_inn inn vss 3f
cwire_thp thp vss 3f
cwire_thn thn vss 3f
cwire_trim_tap trim_tap vss 2f
cwire_ck ck vss 3f
cwire_source source vss 1f
cwire_drain_p drain_p vss 1f
cwire_drain_n drain_n vss 1f
cwire_out_p out_p vss 1f
cwire_out_n out_n vss 1f
cwire_q q vss 2f
cwire_qb qb vss 2f
.ends rx_slicer

* Trim bit, one device of the bit's units a side
* Side n conducts while the bit and the sign are set, side p while both are clear.
.subckt rx_slicer_trim_bit drain_p drain_n reference bit positive negative source vdd vss units=1 driver=1
xinv bit bitb vdd vss rx_slicer_inv
xoff_p bitb negative off_p vdd vss rx_slicer_code_nand
xoff_n bit positive off_n vdd vss rx_slicer_code_nand
xdriver_p off_p gate_p reference vss rx_slicer_gate_driver w={driver}
xdriver_n off_n gate_n reference vss rx_slicer_gate_driver w={driver}
xdevice_p drain_p gate_p source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pairs' length, so that 31 units reach 50 mV at ss_cold, where the pairs' overdrive is least
xdevice_n drain_n gate_n source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m={units} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xdevice_p
.ends rx_slicer_trim_bit

* Trim gate driver
* The PMOS passes the reference tap onto the gate line while off is low. Its n-well sits on the
* tap, so no body effect lifts its threshold, and it is a low-threshold device, so that it stays
* on with 0.83 V across it at ss_cold.
.subckt rx_slicer_gate_driver off line reference vss w=1
xpass line off reference reference sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} $ least length of the device, width by the units it drives
xhold line off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gates at vss, so the units are off
.ends rx_slicer_gate_driver

* Code decode NAND
.subckt rx_slicer_code_nand a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, static code logic
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xna
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xna
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xna
.ends rx_slicer_code_nand

* Inverter
.subckt rx_slicer_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, static code logic
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balances the NMOS
.ends rx_slicer_inv

* Latch node buffer
.subckt rx_slicer_buffer a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a NOR input of the output latch, about 6 fF
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the NMOS
.ends rx_slicer_buffer

* Two-input NOR
.subckt rx_slicer_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the demux input, its wire and the other gate
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xna
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, rises about as fast as the NMOS falls
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpa
.ends rx_slicer_nor2
