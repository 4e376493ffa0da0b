* Serializer hierarchy

.subckt tx_serializer dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ ck250 p0 p90 p180 p270 qm qmb ql qlb vdd vss

* Clock buffers
* The phase buffers leave their complement outputs open, because the 4:1 mux takes each
* window's closing edge from the opposite phase.
xclkbuf_ck250 ck250 ck ckb vdd vss tx_clkbuf
xclkbuf_p0 p0 p0_buf p0_open vdd vss tx_clkbuf
xclkbuf_p90 p90 p90_buf p90_open vdd vss tx_clkbuf
xclkbuf_p180 p180 p180_buf p180_open vdd vss tx_clkbuf
xclkbuf_p270 p270 p270_buf p270_open vdd vss tx_clkbuf

* MSB stream, bits j and j+4 into latch mux j
xlatch_m0 dm0 dm4 ck ckb sm0 vdd vss tx_latch_mux2
xlatch_m1 dm1 dm5 ck ckb sm1 vdd vss tx_latch_mux2
xlatch_m2 dm2 dm6 ck ckb sm2 vdd vss tx_latch_mux2
xlatch_m3 dm3 dm7 ck ckb sm3 vdd vss tx_latch_mux2
xmux_m sm0 sm1 sm2 sm3 p0_buf p90_buf p180_buf p270_buf qm qmb vdd vss tx_mux4

* LSB stream
xlatch_l0 dl0 dl4 ck ckb sl0 vdd vss tx_latch_mux2
xlatch_l1 dl1 dl5 ck ckb sl1 vdd vss tx_latch_mux2
xlatch_l2 dl2 dl6 ck ckb sl2 vdd vss tx_latch_mux2
xlatch_l3 dl3 dl7 ck ckb sl3 vdd vss tx_latch_mux2
xmux_l sl0 sl1 sl2 sl3 p0_buf p90_buf p180_buf p270_buf ql qlb vdd vss tx_mux4

.ends tx_serializer
