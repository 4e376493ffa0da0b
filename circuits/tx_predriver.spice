* Bridge switch predriver

.subckt tx_predriver d db pa pb na nb vdd vss

* input inverters
xd_p d1 d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 fF input load
xd_n d1 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xd_p
xdb_p db1 db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xd_p
xdb_n db1 db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xd_p

* pmos gate chains, fast fall and late rise
xpa2_p pa2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stronger pull-up speeds the fall of pa
xpa2_n pa2 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weaker pull-down delays the rise of pa
xpa3_p pa pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ weaker pull-up, rise 70 ps at tt, crossing near 0.7 V
xpa3_n pa pa2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.5 pF of switch gate falls in 50 ps
xpb2_p pb2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xpa2_p
xpb2_n pb2 db1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpa2_n
xpb3_p pb pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as xpa3_p
xpb3_n pb pb2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xpa3_n

* nmos gate chains, fast rise and late fall
xna2_p na2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weaker pull-up delays the fall of na
xna2_n na2 d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stronger pull-down speeds the rise of na
xna3_p na na2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.1 pF of switch gate rises in 50 ps
xna3_n na na2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weaker pull-down, fall 60 ps at tt, crossing near 1.6 V
xnb2_p nb2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xna2_p
xnb2_n nb2 db1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xna2_n
xnb3_p nb nb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xna3_p
xnb3_n nb nb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xna3_n

* wire loads to the switches
cpa pa vss 20f
cpb pb vss 20f
cna na vss 20f
cnb nb vss 20f

.ends tx_predriver
