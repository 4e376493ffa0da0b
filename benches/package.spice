* Supply package

* One domain's supply and ground pins, each through its bond wire and lead (1 nH and 0.2 ohm)
* to the board's ideal source, which the bench places.
.subckt bench_package board_supply board_ground vdd vss
lsupply board_supply supply_lead 1n
rsupply supply_lead vdd 0.2
lground board_ground ground_lead 1n
rground ground_lead vss 0.2
.ends
