* Trimmed pmos top source

.subckt tx_driver_top top on4b on3b on2b on1b on0b enb pgate vdd

* fixed part, 0.75 of nominal
xfixed_sw s_fixed enb vdd vdd sky130_fd_pr__pfet_01v8 w=186 l=0.15 nf=93 ad=53.94 as=53.94 pd=372.58 ps=372.58 $ 30 mV drop at full current
xfixed top pgate s_fixed vdd sky130_fd_pr__pfet_01v8_lvt w=186 l=0.35 nf=93 ad=53.94 as=53.94 pd=372.58 ps=372.58 $ 93 fingers of 14.3 uA, lvt leaves pgate in the amplifier's range at ss_cold

* binary segments, 2 to 32 fingers
xseg4_sw s4 on4b vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches the fixed part's switch
xseg4 top pgate s4 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 16/31 of the trim span
xseg3_sw s3 on3b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches the fixed part's switch
xseg3 top pgate s3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8/31 of the trim span
xseg2_sw s2 on2b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the fixed part's switch
xseg2 top pgate s2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4/31 of the trim span
xseg1_sw s1 on1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the fixed part's switch
xseg1 top pgate s1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2/31 of the trim span
xseg0_sw s0 on0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the fixed part's switch
xseg0 top pgate s0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/31 of the trim span

.ends tx_driver_top
