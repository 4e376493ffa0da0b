* Transmitter lane hierarchy

.subckt tx_lane dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ ck250 p0 p90 p180 p270
+ trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 en iref
+ ref_top ref_bot comp_en sel neg swap short ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 comp_clk comp_out
+ padp padn vdd_ser vss_ser vdd_drv vss_drv vdd_aux vss_aux

* Serializer with its clock buffers
xserializer dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ ck250 p0 p90 p180 p270 qm qmb ql qlb vdd_ser vss_ser tx_serializer

* Predrivers
* The MSB bridge takes two predrivers in parallel, because its switches are twice the LSB's.
xpredriver_m0 qm qmb pa_m pb_m na_m nb_m vdd_ser vss_ser tx_predriver
xpredriver_m1 qm qmb pa_m pb_m na_m nb_m vdd_ser vss_ser tx_predriver
xpredriver_l ql qlb pa_l pb_l na_l nb_l vdd_ser vss_ser tx_predriver

* Output stage
xdriver pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l
+ trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0
+ en iref tc padp padn vdd_drv vss_drv tx_driver

* Trim reference and comparator
* The ladder returns to the output stage's ground, which the CMFB compares its centre tap against.
xladder ref_top ref_bot t1p t3p tc t3n t1n vss_drv tx_ladder
xcomparator padp padn t1p t1n t3p t3n tc comp_en sel neg swap short
+ ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 comp_clk comp_out vdd_aux vss_aux tx_comparator

* Decoupling
xdecap vdd_ser vss_ser vdd_drv vss_drv vdd_aux vss_aux tx_decap

.ends tx_lane
