* Transmitter lane with PRBS7 through the channel

* The header sets vdd, code_msb, code_lsb, code_comparator, tco (the logic's clock to
* output at the corner) and stop (the transient's length). The co-simulated data path is
* found as tx_datapath.vvp in the run folder.
.include ../circuits/tx_serializer.spice
.include ../circuits/tx_lane.spice
.include datapath_cosim.spice

* Board supplies and package
* vser, vdrv and vaux are the board's ideal sources. The serializer with the predrivers, the
* output stage with its ladder, and the comparator each reach theirs through their own supply
* and ground pins, and tx_lane carries their decoupling. The data path stands in for the
* logic, which has its own supply, and is fed ideally.
vser board_ser 0 {vdd}
vdrv board_drv 0 {vdd}
vaux board_aux 0 {vdd}
.include package.spice
xpackage_ser board_ser 0 vdd_ser vss_ser bench_package
xpackage_drv board_drv 0 vdd_drv vss_drv bench_package
xpackage_aux board_aux 0 vdd_aux vss_aux bench_package
vlogic vdd_logic 0 {vdd}

* Bias and references
.include bench_iref.spice
xiref iref vdd_drv bench_iref
vref_top ref_top_source 0 1.025
vref_bot ref_bot_source 0 0.775
rref_top ref_top_source ref_top 50 $ output impedance of the reference buffer that the bench stands in for
rref_bot ref_bot_source ref_bot 50 $ the same

* Bench clocks from one time base, 50 ps edges through 50 ohm
vck250 ck250_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vp0 p0_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vp90 p90_source 0 pulse(0 {vdd} 1.5n 50p 50p 0.95n 2n)
vp180 p180_source 0 pulse(0 {vdd} 0n 50p 50p 0.95n 2n)
vp270 p270_source 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rck250 ck250_source ck250 50
rp0 p0_source p0 50
rp90 p90_source p90 50
rp180 p180_source p180 50
rp270 p270_source p270 50

* Data path, PRBS7 from reset release at 8 ns, outputs delayed by the clock to output
vrst rst_source 0 pwl(0 0 8n 0 8.05n {vdd})
vprbs prbs_source 0 {vdd}
rrst rst_source rst_n 1k
rprbs prbs_source prbs_en 1k
xlogic ck250_source rst_n prbs_en dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd_logic 0 datapath_cosim tco={tco}

* Trim codes from the logic, through the standard-cell output resistance
vtm4 tm4 0 {vdd*floor(code_msb/16)}
vtm3 tm3 0 {vdd*(floor(code_msb/8) - 2*floor(code_msb/16))}
vtm2 tm2 0 {vdd*(floor(code_msb/4) - 2*floor(code_msb/8))}
vtm1 tm1 0 {vdd*(floor(code_msb/2) - 2*floor(code_msb/4))}
vtm0 tm0 0 {vdd*(code_msb - 2*floor(code_msb/2))}
vtl4 tl4 0 {vdd*floor(code_lsb/16)}
vtl3 tl3 0 {vdd*(floor(code_lsb/8) - 2*floor(code_lsb/16))}
vtl2 tl2 0 {vdd*(floor(code_lsb/4) - 2*floor(code_lsb/8))}
vtl1 tl1 0 {vdd*(floor(code_lsb/2) - 2*floor(code_lsb/4))}
vtl0 tl0 0 {vdd*(code_lsb - 2*floor(code_lsb/2))}
vtc4 tc4 0 {vdd*floor(code_comparator/16)}
vtc3 tc3 0 {vdd*(floor(code_comparator/8) - 2*floor(code_comparator/16))}
vtc2 tc2 0 {vdd*(floor(code_comparator/4) - 2*floor(code_comparator/8))}
vtc1 tc1 0 {vdd*(floor(code_comparator/2) - 2*floor(code_comparator/4))}
vtc0 tc0 0 {vdd*(code_comparator - 2*floor(code_comparator/2))}
rtm4 tm4 trim_m4 1k
rtm3 tm3 trim_m3 1k
rtm2 tm2 trim_m2 1k
rtm1 tm1 trim_m1 1k
rtm0 tm0 trim_m0 1k
rtl4 tl4 trim_l4 1k
rtl3 tl3 trim_l3 1k
rtl2 tl2 trim_l2 1k
rtl1 tl1 trim_l1 1k
rtl0 tl0 trim_l0 1k
rtc4 tc4 ctrim4 1k
rtc3 tc3 ctrim3 1k
rtc2 tc2 ctrim2 1k
rtc1 tc1 ctrim1 1k
rtc0 tc0 ctrim0 1k

* Controls from the logic: driver on, comparator idle
ven en_source 0 {vdd}
vcomp_en comp_en_source 0 0
vsel sel_source 0 0
vneg neg_source 0 0
vswap swap_source 0 0
vshort short_source 0 0
vcomp_clk comp_clk_source 0 0
ren en_source en 1k
rcomp_en comp_en_source comp_en 1k
rsel sel_source sel 1k
rneg neg_source neg 1k
rswap swap_source swap 1k
rshort short_source short 1k
rcomp_clk comp_clk_source comp_clk 1k

* Lane: serializer, predrivers, output stage, ladder and comparator
xlane dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck250 p0 p90 p180 p270
+ trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 en iref
+ ref_top ref_bot comp_en sel neg swap short ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 comp_clk comp_out
+ padp padn vdd_ser vss_ser vdd_drv vss_drv vdd_aux vss_aux tx_lane
ccomp_out comp_out 0 5f

* Pads, channel and far end
.include ../channel/flex_channel.spice
cpadp padp 0 200f
cpadn padn 0 200f
xchannel padp padn farp farn flex_channel
cfarp farp 0 200f
cfarn farn 0 200f
rfar farp farn 100

.csparam stop_s = {stop}

* KLU takes a third off the run's CPU time with the same waveforms. Device bypass is left off,
* because with it the operating point at ff_cold landed at a false 0.35 V common mode after
* gmin stepping. The co-simulation's code models make ngspice reduce trtol to 1. Keep it
* there, because with 3 or 7 the far-end edges move by up to 11 ps against a run in 2.5 ps
* steps, and with 1 by under 4 ps. With the package in place KLU stopped on a too small time
* step 0.1 ns into the run at ff_cold, and 1 Tohm from every node to ground (pA) lets it through.
.option klu rshunt=1e12

.control
* Transient, written to lane.raw in the run folder
save v(padp) v(padn) v(farp) v(farn) i(vser) i(vdrv)
+ v(vdd_ser) v(vss_ser) v(vdd_drv) v(vss_drv) v(vdd_aux) v(vss_aux)
tran 10p $&stop_s
write lane.raw v(padp) v(padn) v(farp) v(farn) i(vser) i(vdrv)
+ v(vdd_ser) v(vss_ser) v(vdd_drv) v(vss_drv) v(vdd_aux) v(vss_aux)
rusage time
.endc

.end
