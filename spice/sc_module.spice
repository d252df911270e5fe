* SC MODULE
* Two antiphase cells, weight in half-LSB units. Copies made with m share
* one mismatch draw, which is acceptable for the switches and flying caps.
.subckt sc_module vdd vss vlo p1 p1n p2 p2n weight=1
xa vdd vss vlo p1 p1n p2 p2n sc_cell m={weight}
xb vdd vss vlo p2 p2n p1 p1n sc_cell m={weight}
.ends sc_module
