Capacitance on vlo with the converter idle
.include $ROOT/spice/divider.spice
.include $ROOT/spice/sc_module.spice
.include $ROOT/spice/converter.spice

* The converter is idle, with every module off and no clock, and vlo is held at 0.37 V
* with a small signal on top.
vdd vdd 0 {vdd}
vclk_i clk_i 0 0
vclk_q clk_q 0 0
vlo vlo 0 dc 0.37 ac 1
xconv vdd 0 vlo clk_i clk_q 0 0 0 0 0 converter
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
ac lin 1 10meg 10meg
let c_out = -imag(i(vlo)) / (2 * pi * 10e6)
print c_out
.endc
.end
