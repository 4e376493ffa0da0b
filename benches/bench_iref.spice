* Bench reference current

* iref follows the termination's resistor, as a bandgap voltage over an on-chip res_generic_po
* would give it: a bench voltage over a res_generic_po of the termination's own size (w=8 l=8.3),
* its current mirrored into iref by a controlled source. The voltage gives 96 uA at tt and 27 C,
* where that resistor is 50.36 ohm in the kit's models, so iref is 96 uA R(tt, 27 C)/R(corner,
* temperature). The stated value is 96 uA, not 100, because the far end's 100 ohm does not follow
* the resistor, so the untrimmed swing still rises about 10 % at ff_cold and falls about 11 % at
* ss_hot, and 96 uA centres that spread with the reference's +-10 % inside the trim's codes 3 to
* 28. iref_scale moves it by the reference's tolerance.
.param iref_scale = 1
.param iref_volts = 4.8346m

.subckt bench_iref out supply
vreference reference 0 {iref_volts}
xresistor reference sense sky130_fd_pr__res_generic_po w=8 l=8.3
vsense sense 0 0
fmirror supply out vsense {iref_scale}
.ends
