Converter ripple on vlo at code 8 with a resistive load near the VCO's
.include $ROOT/spice/divider.spice
.include $ROOT/spice/sc_module.spice
.include $ROOT/spice/converter.spice

.param flo=2.2e9
.param rcode=31
.param rload=50

* RAILS
vsup vsrc 0 {vdd}
rsup vsrc vrl 0.5
lsup vrl vdd 0.2n
cdec vdd 0 100p
vdiv vdiv 0 {vdd}

* LO AND DIVIDER
vclk lo_src 0 pulse(0 {vdd} 0.3n 50p 50p {0.5/flo-50p} {1/flo})
rclk lo_src clk_lo 50
ven en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
ren en_src en 1k
xdiv clk_lo en clk_i clk_q clk_cmp vdiv 0 divider
cflag clk_i 0 10f
ccmp clk_cmp 0 30f

* CODE 8, MODULE 3 ALONE
ven_on on_src 0 {vdd}
ven_off off_src 0 0
ren0 off_src mod_en0 1k
ren1 off_src mod_en1 1k
ren2 off_src mod_en2 1k
ren3 on_src mod_en3 1k
ren4 off_src mod_en4 1k
xconv vdd 0 vlo clk_i clk_q mod_en0 mod_en1 mod_en2 mod_en3 mod_en4 converter

* VCO STAND-IN
* 50 ohm carries about the VCO current at the middle of the window
vil vlo vload 0
rl vload 0 {rload}

.ic v(vlo)={0.5*vdd*rload/(rload+rcode)}
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(vlo) i(vil)
tran 2p 30n 0 4p
let tend = time[length(time)-1]
let t1 = tend - 8 / 550e6
let vlo_max = -1
let vlo_min = -1
let iload = -1
meas tran vlo_max max v(vlo) from=$&t1 to=$&tend
meas tran vlo_min min v(vlo) from=$&t1 to=$&tend
meas tran iload avg i(vil) from=$&t1 to=$&tend
let ripple_code8 = vlo_max - vlo_min
let iload_code8 = iload
echo "ripple_code8 = $&ripple_code8"
echo "iload_code8 = $&iload_code8"
.endc
.end
