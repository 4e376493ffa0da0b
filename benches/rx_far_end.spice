* Receiver far end for the transmitter's characterisation

* What the far-end pads see of the receiver while the link program characterises and trains
* the transmitter with the receiver in place: rx_term across farp and farn, and the receiver's
* input load as its real devices, the twelve slicers' signal inputs with their wire loads, so
* that no 100 ohm bench resistor stands in. The slicers' clocks are held low through the
* bench, so they sit in reset and load the pads with their reset-state gate capacitance. Their
* trims sit at 32 and their thresholds come from rx_vref with the bench references. The
* receiver's supply is an ideal source of its own, because nothing in it switches. The deck
* that includes this file holds the pads' 200 fF and the parameter vdd.

* Termination
xrx_far_term farp farn rx_far_vss rx_term

* Supply and ground
vrx_far_supply rx_far_vdd 0 {vdd}
vrx_far_ground rx_far_vss 0 0

* References and thresholds
vrx_far_ref_top rx_far_ref_top_source 0 1.025
vrx_far_ref_bot rx_far_ref_bot_source 0 0.775
rrx_far_ref_top rx_far_ref_top_source rx_far_ref_top 50 $ output impedance of the reference buffer
rrx_far_ref_bot rx_far_ref_bot_source rx_far_ref_bot 50 $ the same
xrx_far_vref rx_far_ref_top rx_far_ref_bot rx_far_tp rx_far_tc rx_far_tn rx_far_vss rx_vref

* Clock held low and trims at 32, through the bench
rrx_far_ck rx_far_ck rx_far_vss 50 $ the bench clock's source impedance, held low
rrx_far_trim_high rx_far_trim_high rx_far_vdd 1k $ trim MSB, standard-cell output resistance
rrx_far_trim_low rx_far_trim_low rx_far_vss 1k $ trim bits 4 to 0, the same

* Slicers, s = 3p + j with the kinds of rx_lane
xrx_far_slicer0 farp farn rx_far_tn rx_far_tp rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q0 rx_far_qb0 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer1 farp farn rx_far_tc rx_far_tc rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q1 rx_far_qb1 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer2 farp farn rx_far_tp rx_far_tn rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q2 rx_far_qb2 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer3 farp farn rx_far_tn rx_far_tp rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q3 rx_far_qb3 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer4 farp farn rx_far_tc rx_far_tc rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q4 rx_far_qb4 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer5 farp farn rx_far_tp rx_far_tn rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q5 rx_far_qb5 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer6 farp farn rx_far_tn rx_far_tp rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q6 rx_far_qb6 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer7 farp farn rx_far_tc rx_far_tc rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q7 rx_far_qb7 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer8 farp farn rx_far_tp rx_far_tn rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q8 rx_far_qb8 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer9 farp farn rx_far_tn rx_far_tp rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q9 rx_far_qb9 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer10 farp farn rx_far_tc rx_far_tc rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q10 rx_far_qb10 rx_far_vdd rx_far_vss rx_slicer
xrx_far_slicer11 farp farn rx_far_tp rx_far_tn rx_far_tc rx_far_trim_high rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_trim_low rx_far_ck rx_far_q11 rx_far_qb11 rx_far_vdd rx_far_vss rx_slicer

* Wire loads as in rx_lane
crx_far_wire_farp farp rx_far_vss 60f $ pads to twelve slicers, 400 um
crx_far_wire_farn farn rx_far_vss 60f $ as crx_far_wire_farp
crx_far_wire_tp rx_far_tp rx_far_vss 45f $ ladder to eight slicers, 300 um
crx_far_wire_tc rx_far_tc rx_far_vss 45f $ ladder to four slicers, 300 um
crx_far_wire_tn rx_far_tn rx_far_vss 45f $ as crx_far_wire_tp
