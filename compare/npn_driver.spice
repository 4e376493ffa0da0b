* Output stage with npn bottom switches

.subckt compare_npn_bridge pa pb na nb top tail padp padn vss

* top switches
xpa padp pa top top sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=600.58 ps=600.58 $ as in tx_driver_bridge
xpb padn pb top top sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=600.58 ps=600.58 $ as xpa

* bottom switches
xna padp na tail vss sky130_fd_pr__npn_05v5_W1p00L2p00 m=8 $ 1x2 um emitters at a quarter of their knee current at code 31
xnb padn nb tail vss sky130_fd_pr__npn_05v5_W1p00L2p00 m=8 $ as xna

.ends compare_npn_bridge

.subckt compare_npn_driver pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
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
xbridge_m1 pa_m pb_m na_m nb_m top_m tail_m padp padn vss compare_npn_bridge
xbridge_m2 pa_m pb_m na_m nb_m top_m tail_m padp padn vss compare_npn_bridge
xtail_m1 tail_m on_m4 on_m3 on_m2 on_m1 on_m0 en_on iref vss tx_driver_tail
xtail_m2 tail_m on_m4 on_m3 on_m2 on_m1 on_m0 en_on iref vss tx_driver_tail
xtop_m1 top_m on_m4b on_m3b on_m2b on_m1b on_m0b enb pgate vdd tx_driver_top
xtop_m2 top_m on_m4b on_m3b on_m2b on_m1b on_m0b enb pgate vdd tx_driver_top

* LSB bridge
xbridge_l pa_l pb_l na_l nb_l top_l tail_l padp padn vss compare_npn_bridge
xtail_l tail_l on_l4 on_l3 on_l2 on_l1 on_l0 en_on iref vss tx_driver_tail
xtop_l top_l on_l4b on_l3b on_l2b on_l1b on_l0b enb pgate vdd tx_driver_top

* termination and common-mode loop
xcmfb tc padp padn pgate en_on iref vdd vss tx_driver_cmfb

.ends compare_npn_driver

.subckt compare_npn_predriver d db pa pb na nb vbase vdd vss strength=1

* input inverters
xd_p d1 d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as in tx_predriver
xd_n d1 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xd_p
xdb_p db1 db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xd_p
xdb_n db1 db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xd_p

* pmos gate chains, as in tx_predriver
xpa2_p pa2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as in tx_predriver
xpa2_n pa2 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as in tx_predriver
xpa3_p pa pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as in tx_predriver
xpa3_n pa pa2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as in tx_predriver
xpb2_p pb2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpa2_p
xpb2_n pb2 db1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpa2_n
xpb3_p pb pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as xpa3_p
xpb3_n pb pb2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xpa3_n

* base drive chains, last pull-up on the base rail
* The base's high level is the rail, so the bench can hold the npn out of deep saturation
* the way the original's switching helper does. strength widens both stages of each chain.
xna2_p na2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={4*strength} l=0.15 ad={1.16*strength} as={1.16*strength} pd={8*strength + 0.58} ps={8*strength + 0.58} $ as in tx_predriver at strength 1
xna2_n na2 d1 vss vss sky130_fd_pr__nfet_01v8 w={6*strength} l=0.15 ad={1.74*strength} as={1.74*strength} pd={12*strength + 0.58} ps={12*strength + 0.58} $ as in tx_predriver at strength 1
xna3_p na na2 vbase vbase sky130_fd_pr__pfet_01v8 w={20*strength} l=0.15 ad={5.8*strength} as={5.8*strength} pd={40*strength + 0.58} ps={40*strength + 0.58} $ as in tx_predriver at strength 1, from the base rail
xna3_n na na2 vss vss sky130_fd_pr__nfet_01v8 w={5*strength} l=0.15 ad={1.45*strength} as={1.45*strength} pd={10*strength + 0.58} ps={10*strength + 0.58} $ as in tx_predriver at strength 1
xnb2_p nb2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w={4*strength} l=0.15 ad={1.16*strength} as={1.16*strength} pd={8*strength + 0.58} ps={8*strength + 0.58} $ as xna2_p
xnb2_n nb2 db1 vss vss sky130_fd_pr__nfet_01v8 w={6*strength} l=0.15 ad={1.74*strength} as={1.74*strength} pd={12*strength + 0.58} ps={12*strength + 0.58} $ as xna2_n
xnb3_p nb nb2 vbase vbase sky130_fd_pr__pfet_01v8 w={20*strength} l=0.15 ad={5.8*strength} as={5.8*strength} pd={40*strength + 0.58} ps={40*strength + 0.58} $ as xna3_p
xnb3_n nb nb2 vss vss sky130_fd_pr__nfet_01v8 w={5*strength} l=0.15 ad={1.45*strength} as={1.45*strength} pd={10*strength + 0.58} ps={10*strength + 0.58} $ as xna3_n

* wire loads to the switches
cpa pa vss 20f
cpb pb vss 20f
cna na vss 20f
cnb nb vss 20f

.ends compare_npn_predriver
