* SC CONVERTER
.subckt converter vdd vss vlo clk mod_en0 mod_en1 mod_en2 mod_en3 mod_en4

* phase generator and module drivers
xnoc vdd vss clk mod_en0 mod_en1 mod_en2 mod_en3 mod_en4
+ p1_0 p1n_0 p2_0 p2n_0 p1_1 p1n_1 p2_1 p2n_1 p1_2 p1n_2 p2_2 p2n_2
+ p1_3 p1n_3 p2_3 p2n_3 p1_4 p1n_4 p2_4 p2n_4 noc

* binary-weighted modules, 1 to 16 half-LSB units per phase
xm0 vdd vss vlo p1_0 p1n_0 p2_0 p2n_0 sc_module weight=1
xm1 vdd vss vlo p1_1 p1n_1 p2_1 p2n_1 sc_module weight=2
xm2 vdd vss vlo p1_2 p1n_2 p2_2 p2n_2 sc_module weight=4
xm3 vdd vss vlo p1_3 p1n_3 p2_3 p2n_3 sc_module weight=8
xm4 vdd vss vlo p1_4 p1n_4 p2_4 p2n_4 sc_module weight=16

* output capacitor, 150 pF in 40 MIM squares
xcout vlo vss cap_cmim w=50u l=50u m=40
.ends converter
