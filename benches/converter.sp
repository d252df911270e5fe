SC converter at one code, clocked by the divider, resistive stand-in for the VCO
.include $ROOT/spice/divider.spice
.include $ROOT/spice/sc_module.spice
.include $ROOT/spice/converter.spice

.param code=31
.param rload=60
.param rfull=8
.param flo=2.44e9
.param tstop=40n

* CODE DECODE
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

* RAILS
* The divider has its own rail, so p_rail_mw counts the converter alone.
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

* MODULE ENABLES
ven0 e0 0 {vdd*b0}
ven1 e1 0 {vdd*b1}
ven2 e2 0 {vdd*b2}
ven3 e3 0 {vdd*b3}
ven4 e4 0 {vdd*b4}
ren0 e0 mod_en0 1k
ren1 e1 mod_en1 1k
ren2 e2 mod_en2 1k
ren3 e3 mod_en3 1k
ren4 e4 mod_en4 1k

xconv vdd 0 vlo clk_i clk_q mod_en0 mod_en1 mod_en2 mod_en3 mod_en4 converter

* VCO STAND-IN
vil vlo vload 0
rl vload 0 {rload}

* Start near the expected level to shorten the settling.
.ic v(vlo)={0.5*vdd*rload/(rload+31*rfull/max(code,1))}
.option method=gear reltol=1e-4 rshunt=1e10
.save v(vlo) v(vdd) v(vsrc) i(vsup) i(vil)
.save v(xconv.ph1_i) v(xconv.ph2_i) v(xconv.ph1_q) v(xconv.ph2_q)
.tran 2p {tstop} 0 4p

.control
set num_threads=1
run
let tend = time[length(time)-1]
let t1 = tend - 10n
let t2 = tend - 5n

let vlo_mean = -1
let vlo_max = -1
let vlo_early = -1
let vlo_late = -1
let vlo_min = -1
let vdd_mean = -1
let prail = -1
let iload = -1
meas tran vlo_mean avg v(vlo) from=$&t1 to=$&tend
meas tran vlo_early avg v(vlo) from=$&t1 to=$&t2
meas tran vlo_late avg v(vlo) from=$&t2 to=$&tend
meas tran vlo_max max v(vlo) from=$&t2 to=$&tend
meas tran vlo_min min v(vlo) from=$&t2 to=$&tend
meas tran vdd_mean avg v(vdd) from=$&t1 to=$&tend
let psup = -v(vsrc)*i(vsup)
meas tran prail avg psup from=$&t1 to=$&tend
meas tran iload avg i(vil) from=$&t1 to=$&tend

* RIPPLE TONES
* Single-bin DFT over the last eight switching periods (f_sw is 610 MHz from the 2.44 GHz LO), peak amplitude of each tone
let tdft = tend - 8 / 610e6
* The window mean is taken out first, because a window edge off by one time step lets
* about 0.2 mV of the 0.5 V level leak into each bin.
let vlo_dft_mean = -1
meas tran vlo_dft_mean avg v(vlo) from=$&tdft to=$&tend
let vac = v(vlo) - vlo_dft_mean
let wt2 = 2 * pi * 1220e6 * time
let wt4 = 2 * pi * 2440e6 * time
let c2v = vac * cos(wt2)
let s2v = vac * sin(wt2)
let c4v = vac * cos(wt4)
let s4v = vac * sin(wt4)
let c2 = 0
let s2 = 0
let c4 = 0
let s4 = 0
meas tran c2 avg c2v from=$&tdft to=$&tend
meas tran s2 avg s2v from=$&tdft to=$&tend
meas tran c4 avg c4v from=$&tdft to=$&tend
meas tran s4 avg s4v from=$&tdft to=$&tend
let ripple_2fsw_mv = 2e3 * sqrt(c2 * c2 + s2 * s2)
let ripple_4fsw_mv = 2e3 * sqrt(c4 * c4 + s4 * s4)

* DEAD TIME ON BOTH PHASE BUSES, BOTH EDGES
let half = vdd_mean/2
let fall1 = -1
let rise2 = -1
let fall2 = -1
let rise1 = -1
meas tran fall1 when v(xconv.ph1_i)=$&half fall=1 from=$&t2 to=$&tend
meas tran rise2 when v(xconv.ph2_i)=$&half rise=1 from=$&fall1 to=$&tend
meas tran fall2 when v(xconv.ph2_i)=$&half fall=1 from=$&t2 to=$&tend
meas tran rise1 when v(xconv.ph1_i)=$&half rise=1 from=$&fall2 to=$&tend
let dead_i12 = rise2 - fall1
let dead_i21 = rise1 - fall2
let fall1 = -1
let rise2 = -1
let fall2 = -1
let rise1 = -1
meas tran fall1 when v(xconv.ph1_q)=$&half fall=1 from=$&t2 to=$&tend
meas tran rise2 when v(xconv.ph2_q)=$&half rise=1 from=$&fall1 to=$&tend
meas tran fall2 when v(xconv.ph2_q)=$&half fall=1 from=$&t2 to=$&tend
meas tran rise1 when v(xconv.ph1_q)=$&half rise=1 from=$&fall2 to=$&tend
let dead_q12 = rise2 - fall1
let dead_q21 = rise1 - fall2
let dead_min = min(min(dead_i12, dead_i21), min(dead_q12, dead_q21))
let dead_max = max(max(dead_i12, dead_i21), max(dead_q12, dead_q21))

let ripple = (vlo_max - vlo_min)*1e3
let drift = (vlo_late - vlo_early)*1e3
let rout = (0.5*vdd_mean - vlo_mean)/iload
let pload = vlo_mean*iload*1e3
let prail_mw = prail*1e3
let pover_mw = (prail - 0.5*vdd_mean*iload)*1e3
let dead_ps = dead_min*1e12
let dead_max_ps = dead_max*1e12
echo "vlo_mean_v = $&vlo_mean"
echo "ripple_mv = $&ripple"
echo "ripple_2fsw_mv = $&ripple_2fsw_mv"
echo "ripple_4fsw_mv = $&ripple_4fsw_mv"
echo "rout_ohm = $&rout"
echo "p_rail_mw = $&prail_mw"
echo "p_load_mw = $&pload"
echo "p_overhead_mw = $&pover_mw"
echo "dead_ps = $&dead_ps"
echo "dead_max_ps = $&dead_max_ps"
echo "vlo_drift_mv = $&drift"

* PHASE GENERATORS ALONE
* At code 0 no driver toggles, so the rail carries the two phase generators and their bus loads.
alterparam code=0
reset
tran 2p 15n 0 4p
let tend = time[length(time)-1]
let t1 = tend - 8 / 610e6
let psup = -v(vsrc)*i(vsup)
let pgen = -1
meas tran pgen avg psup from=$&t1 to=$&tend
let p_phase_mw = pgen*1e3
echo "p_phase_mw = $&p_phase_mw"
.endc
.end
