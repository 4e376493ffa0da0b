* Supply decoupling

* MOS capacitors of 7 x 4 um, 0.22 pF each in inversion (7.9 fF/um2 at tt), about 36 um2 drawn
* with their contacts. A cell's channel, contacted on both sides, adds about 150 ohm, or well
* under 0.1 ohm over an array, with a corner near 5 GHz. The kit's model leaves it out, and so
* the damping comes from the package's 0.2 ohm a pin alone. The five arrays hold 0.23 mm2 of
* gate, about 0.29 mm2 drawn.
.subckt tx_decap vdd_ser vss_ser vdd_drv vss_drv vdd_aux vss_aux

* Serializer and predrivers
* A symbol on which both bridges switch draws about 2.3 pC, so 50 mV needs 46 pF, but so small a
* capacitor rings with the domain's two pins (2 nH, 0.4 ohm) near 500 MHz with a Q of 16, where
* PRBS7's lines and the 500 MHz retiming fall.
xser vss_ser vdd_ser vss_ser vss_ser sky130_fd_pr__nfet_01v8 w=7 l=4 m=4500 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1 nF, 113 MHz against 2 nH, 1.4 ohm, Q 3.5 and 5 ohm at the peak, 0.126 mm2 of gate

* Output stage
* Its tails steer a constant current, so only the switches' edges and the enable load it.
xdrv vss_drv vdd_drv vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=7 l=4 m=900 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 200 pF, 252 MHz against 2 nH, 3.2 ohm, Q 8, 0.025 mm2 of gate

* Comparator
* Idle while data flows, but without an array its domain rang at 5 GHz on every pad edge, 43 mV
* from its mean in the lane at tt. The charge of one decision was not measured.
xaux vss_aux vdd_aux vss_aux vss_aux sky130_fd_pr__nfet_01v8 w=7 l=4 m=900 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 200 pF, 252 MHz against 2 nH, 3.2 ohm, Q 8, 0.025 mm2 of gate

* Between the domains
* The predrivers' gate charge enters the output stage and returns through both domains' pins,
* a 1 nH loop that rings with about 1 pF of switch gate near 5 GHz and moved both grounds by up
* to 167 mV against the board in the wake bench at ss_cold. These arrays return it inside the IP.
xcross_ser vss_drv vdd_ser vss_drv vss_drv sky130_fd_pr__nfet_01v8 w=7 l=4 m=900 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 200 pF, 200 times the switch gates, 0.025 mm2 of gate
xcross_drv vss_ser vdd_drv vss_ser vss_ser sky130_fd_pr__nfet_01v8 w=7 l=4 m=900 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as xcross_ser

.ends tx_decap
