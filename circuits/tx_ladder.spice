* Level reference ladder

.subckt tx_ladder top bot t1p t3p tc t3n t1n vss

* Reference pins to the outer taps
* A metal tie joins each reference pin to its outer tap, so the outer levels are exactly the
* references while the taps keep their own names for layout and LVS.
rtie_top top t1p sky130_fd_pr__res_generic_m1 w=1 l=1 $ net tie, 0.12 ohm
rtie_bot bot t1n sky130_fd_pr__res_generic_m1 w=1 l=1 $ net tie, 0.12 ohm

* Units 2:1:1:2 from top to bottom
* Each unit is four strips in parallel, so that the level ratio that training copies from the
* taps is set by their matching: the kit's res_high_po heads (6.3 %/sqrt(w)) and bodies
* (2.06 %/sqrt(w l)) give about 0.2 % a unit this way, against about 1 % for one strip of the
* same resistance, which put 3 inner/outer of the taps 0.8 to 1.1 % off on the train bench's
* mismatch samples at tt.
xunit1 t1p mid_top vss tx_ladder_unit
xunit2 mid_top t3p vss tx_ladder_unit
xunit3 t3p tc vss tx_ladder_unit
xunit4 tc t3n vss tx_ladder_unit
xunit5 t3n mid_bot vss tx_ladder_unit
xunit6 mid_bot t1n vss tx_ladder_unit

* Tap decoupling
* The inner taps are kept small on purpose, because a tap recovers from the comparator's
* sampling charge with the ladder's resistance times its capacitance. In the comparator bench's
* settling run at ss_cold (schematic) the inner path came within 0.1 mV 34 ns after a worst-case
* switch with 10 pF here, and 7.5 ns after it with 0.5 pF. With the comparator's larger sampling
* capacitors it took 8.39 ns on 1 kohm units, past half of Wc, and 6.5 ns on the present 0.5 kohm.
xdecap_t1p t1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against the reference line
xdecap_t3p t3p vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF, fast recovery from the sampling charge
xdecap_tc tc vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, the driver's common-mode reference
xdecap_t3n t3n vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF, fast recovery from the sampling charge
xdecap_t1n t1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against the reference line

* Wire loads to the comparator and the driver
cwire_t1p t1p vss 20f
cwire_t3p t3p vss 20f
cwire_tc tc vss 40f
cwire_t3n t3n vss 20f
cwire_t1n t1n vss 20f
.ends tx_ladder

* Ladder unit, 0.5 kohm
.subckt tx_ladder_unit a b vss
xstrip1 a b vss sky130_fd_pr__res_high_po w=2.82 l=16.6 $ 2.05 kohm a strip, 83 uA in the ladder, inner taps at 0.67 kohm
xstrip2 a b vss sky130_fd_pr__res_high_po w=2.82 l=16.6 $ same strip
xstrip3 a b vss sky130_fd_pr__res_high_po w=2.82 l=16.6 $ same strip
xstrip4 a b vss sky130_fd_pr__res_high_po w=2.82 l=16.6 $ same strip
.ends tx_ladder_unit
