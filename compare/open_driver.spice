* Output stage without back-termination

.subckt compare_open_driver pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
+ trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0
+ en iref tc padp padn vdd vss

* enable and code gates
xgate_en en en enb en_on vdd vss tx_driver_gate
xgate_m4 trim_m4 en on_m4b on_m4 vdd vss tx_driver_gate
xgate_m3 trim_m3 en on_m3b on_m3 vdd vss tx_driver_gate
xgate_m2 trim_m2 en on_m2b on_m2 vdd vss tx_driver_gate
xgate_m1 trim_m1 en on_m1b on_m1 vdd vss tx_driver_gate
xgate_m0 trim_m0 en on_m0b on_m0 vdd vss tx_driver_gate
xgate_l4 trim_l4 en on_l4b on_l4 vdd vss tx_driver_gate
xgate_l3 trim_l3 en on_l3b on_l3 vdd vss tx_driver_gate
xgate_l2 trim_l2 en on_l2b on_l2 vdd vss tx_driver_gate
xgate_l1 trim_l1 en on_l1b on_l1 vdd vss tx_driver_gate
xgate_l0 trim_l0 en on_l0b on_l0 vdd vss tx_driver_gate

* tail bias from iref
xbias iref vdd vss tx_driver_bias

* MSB bridge, two LSB slices in parallel
xbridge_m1 pa_m pb_m na_m nb_m top_m tail_m padp padn vss tx_driver_bridge
xbridge_m2 pa_m pb_m na_m nb_m top_m tail_m padp padn vss tx_driver_bridge
xtail_m1 tail_m on_m4 on_m3 on_m2 on_m1 on_m0 en_on iref vss tx_driver_tail
xtail_m2 tail_m on_m4 on_m3 on_m2 on_m1 on_m0 en_on iref vss tx_driver_tail
xtop_m1 top_m on_m4b on_m3b on_m2b on_m1b on_m0b enb pgate vdd tx_driver_top
xtop_m2 top_m on_m4b on_m3b on_m2b on_m1b on_m0b enb pgate vdd tx_driver_top

* LSB bridge
xbridge_l pa_l pb_l na_l nb_l top_l tail_l padp padn vss tx_driver_bridge
xtail_l tail_l on_l4 on_l3 on_l2 on_l1 on_l0 en_on iref vss tx_driver_tail
xtop_l top_l on_l4b on_l3b on_l2b on_l1b on_l0b enb pgate vdd tx_driver_top

* common-mode sense and loop
xcmfb tc padp padn top_m top_l pgate en_on iref vdd vss compare_open_cmfb

.ends compare_open_driver

.subckt compare_open_cmfb tc padp padn top_m top_l pgate en nbias vdd vss

* common-mode sense with its centre tap, no back-termination
xsense_p padp ctap vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm, as the original's sense resistors
xsense_n ctap padn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as xsense_p

* amplifier tail from the bias line
xtail ota_s nbias tail_s vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 150 uA, twelve tail fingers, sets the slew with the miller cap
xtail_sw tail_s en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ off while disabled

* input pair, centre tap on the diode side
xin_c dio ctap ota_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt and low density leave the tail 0.19 V at ss_cold
xin_r pgate tc ota_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xin_c

* mirror load at the top sources' current density
xload_d dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ at the top sources' 7.3 uA/um, so pgate sits where they need it
xload_o pgate dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xload_d

* top sources off while disabled
xpullup pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts pgate to 0.1 V below vdd in 20 ns at ss_cold

* miller compensation on the top sources' drains
* The 25 kohm sense would part a capacitor on the centre tap from the outputs, so the two
* units move to the drains, where they wrap the top sources as the centre tap did.
xmiller_m top_m pgate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one unit of the 3.64 pF on each top node
xmiller_l top_l pgate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xmiller_m

.ends compare_open_cmfb
