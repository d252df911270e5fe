* SC CONVERTER
.subckt converter vdd vss vlo clk_i clk_q mod_en0 mod_en1 mod_en2 mod_en3 mod_en4

* PHASE GENERATORS
xnoc_i vdd vss clk_i ph1_i ph2_i noc
xnoc_q vdd vss clk_q ph1_q ph2_q noc

* BINARY-WEIGHTED MODULES, 1 TO 16 HALF-LSB UNITS
xm0 vdd vss vlo ph1_i ph2_i ph1_q ph2_q mod_en0 sc_module weight=1
xm1 vdd vss vlo ph1_i ph2_i ph1_q ph2_q mod_en1 sc_module weight=2
xm2 vdd vss vlo ph1_i ph2_i ph1_q ph2_q mod_en2 sc_module weight=4
xm3 vdd vss vlo ph1_i ph2_i ph1_q ph2_q mod_en3 sc_module weight=8
xm4 vdd vss vlo ph1_i ph2_i ph1_q ph2_q mod_en4 sc_module weight=16

* output capacitor, 150 pF in 40 MIM squares
xcout vlo vss cap_cmim w=50u l=50u m=40
.ends converter
