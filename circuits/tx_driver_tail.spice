* Trimmed nmos tail

.subckt tx_driver_tail tail on4 on3 on2 on1 on0 en nbias vss

* fixed part, 0.75 of nominal
xfixed tail nbias s_fixed vss sky130_fd_pr__nfet_01v8 w=93 l=0.5 nf=93 ad=26.97 as=26.97 pd=186.58 ps=186.58 $ 93 fingers of 14.3 uA
xfixed_sw s_fixed en vss vss sky130_fd_pr__nfet_01v8 w=93 l=0.15 nf=93 ad=26.97 as=26.97 pd=186.58 ps=186.58 $ 12 mV drop, small beside the tail's 0.6 V

* binary segments, 2 to 32 fingers
xseg4 tail nbias s4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16/31 of the trim span
xseg4_sw s4 on4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches the fixed part's switch
xseg3 tail nbias s3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8/31 of the trim span
xseg3_sw s3 on3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the fixed part's switch
xseg2 tail nbias s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4/31 of the trim span
xseg2_sw s2 on2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the fixed part's switch
xseg1 tail nbias s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/31 of the trim span
xseg1_sw s1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the fixed part's switch
xseg0 tail nbias s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/31 of the trim span
xseg0_sw s0 on0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the fixed part's switch

.ends tx_driver_tail
