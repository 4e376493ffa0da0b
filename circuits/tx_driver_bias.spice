* Tail bias mirror

.subckt tx_driver_bias nbias vdd vss

* reference diode with the fingers' series switch
xdiode nbias nbias src vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1 um fingers as in the tails, so that a tail finger mirrors 100/7 uA exactly
xswitch src vdd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copies the fingers' series switch drop, finger for finger

* bias line decoupling
xdecap vss nbias sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds the line against kicks through the tails' drain overlap

.ends tx_driver_bias
