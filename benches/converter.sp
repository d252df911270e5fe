SC converter at one code, 610 MHz, resistive stand-in for the VCO
.include $ROOT/spice/sc_module.spice
.include $ROOT/spice/converter.spice

.param code=31
.param rload=60
.param rfull=8
.param fsw=610e6
.param per={1/fsw}
.param tstop=40n

* CODE DECODE
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}

* RAIL
vsup vsrc 0 {vdd}
rsup vsrc vrl 0.5
lsup vrl vdd 0.2n
cdec vdd 0 100p

* CLOCK AND ENABLES
vclk ckin 0 pulse(0 {vdd} 0.2n 50p 50p {per/2-50p} {per})
rclk ckin clk 50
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

xconv vdd 0 vlo clk mod_en0 mod_en1 mod_en2 mod_en3 mod_en4 converter

* VCO STAND-IN
vil vlo vload 0
rl vload 0 {rload}

* Start near the expected level to shorten the settling.
.ic v(vlo)={0.5*vdd*rload/(rload+31*rfull/code)}
.option method=gear reltol=1e-4 rshunt=1e10
.save v(vlo) v(vdd) v(vsrc) i(vsup) i(vil) v(xconv.xnoc.ph1) v(xconv.xnoc.ph2)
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

* DEAD TIME ON THE PHASE BUS, BOTH EDGES
let half = vdd_mean/2
let fall1 = -1
let rise2 = -1
let fall2 = -1
let rise1 = -1
meas tran fall1 when v(xconv.xnoc.ph1)=$&half fall=1 from=$&t2 to=$&tend
meas tran rise2 when v(xconv.xnoc.ph2)=$&half rise=1 from=$&fall1 to=$&tend
meas tran fall2 when v(xconv.xnoc.ph2)=$&half fall=1 from=$&t2 to=$&tend
meas tran rise1 when v(xconv.xnoc.ph1)=$&half rise=1 from=$&fall2 to=$&tend
let dead12 = rise2 - fall1
let dead21 = rise1 - fall2

let ripple = (vlo_max - vlo_min)*1e3
let drift = (vlo_late - vlo_early)*1e3
let rout = (0.5*vdd_mean - vlo_mean)/iload
let pload = vlo_mean*iload*1e3
let prail_mw = prail*1e3
let pover_mw = (prail - 0.5*vdd_mean*iload)*1e3
let dead_ps = min(dead12, dead21)*1e12
echo "vlo_mean_v = $&vlo_mean"
echo "ripple_mv = $&ripple"
echo "rout_ohm = $&rout"
echo "p_rail_mw = $&prail_mw"
echo "p_load_mw = $&pload"
echo "p_overhead_mw = $&pover_mw"
echo "dead_ps = $&dead_ps"
echo "vlo_drift_mv = $&drift"
.endc
.end
