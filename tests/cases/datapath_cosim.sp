* Data path co-simulation check

.param vdd=1.8
.include ../../benches/datapath_cosim.spice

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* CK250 through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rclock clock_source ck250 50
cclock ck250 0 20f

* Reset released mid-way through a low phase of ck250
vreset reset_source 0 pwl(0 0 16.975n 0 17.025n {vdd})
rreset reset_source rst_n 50
creset rst_n 0 5f

* PRBS enabled
rprbs vdd prbs_en 50
cprbs prbs_en 0 5f

xdatapath ck250 rst_n prbs_en dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd vss datapath_cosim tco=0.8n

* Next-stage loads
cload_m0 dm0 0 10f
cload_m1 dm1 0 10f
cload_m2 dm2 0 10f
cload_m3 dm3 0 10f
cload_m4 dm4 0 10f
cload_m5 dm5 0 10f
cload_m6 dm6 0 10f
cload_m7 dm7 0 10f
cload_l0 dl0 0 10f
cload_l1 dl1 0 10f
cload_l2 dl2 0 10f
cload_l3 dl3 0 10f
cload_l4 dl4 0 10f
cload_l5 dl5 0 10f
cload_l6 dl6 0 10f
cload_l7 dl7 0 10f

.control
tran 5p 100n 0 10p
set filetype=binary
write datapath_cosim.raw v(ck250) v(rst_n) v(dm0) v(dm1) v(dm2) v(dm3) v(dm4) v(dm5) v(dm6) v(dm7) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7)
.endc

.end
