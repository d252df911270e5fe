* SC MODULE
* Four cells, weight in half-LSB units. Copies made with m share one mismatch draw,
* which is acceptable for the switches and flying caps.
.subckt sc_module vdd vss vlo ph1_i ph2_i ph1_q ph2_q mod_en weight=1

* GATED DRIVERS
xdrv_i vdd vss ph1_i ph2_i mod_en p1_i p1n_i p2_i p2n_i sc_driver m={weight}
xdrv_q vdd vss ph1_q ph2_q mod_en p1_q p1n_q p2_q p2n_q sc_driver m={weight}

* I AND Q PAIRS, EACH IN ANTIPHASE
xci vdd vss vlo p1_i p1n_i p2_i p2n_i sc_cell m={weight}
xcib vdd vss vlo p2_i p2n_i p1_i p1n_i sc_cell m={weight}
xcq vdd vss vlo p1_q p1n_q p2_q p2n_q sc_cell m={weight}
xcqb vdd vss vlo p2_q p2n_q p1_q p1n_q sc_cell m={weight}
.ends sc_module
