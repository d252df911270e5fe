Converter output resistance of each module and of the whole converter at two LO frequencies
.include $ROOT/spice/divider.spice
.include $ROOT/spice/sc_module.spice
.include $ROOT/spice/converter.spice

* SEGMENTS
* One transient runs seven segments: the whole converter at a 2.2 GHz and at a 2.7 GHz LO,
* then modules 4 down to 0 alone at 2.44 GHz. Lengths are in LO cycles. Every window is two
* switching periods (eight LO cycles), so the ripple drops out of the averages. At the 1.0 V
* corners the bootstrapped switch gates take about 20 switching periods to settle from a cold
* start, so the first segment warms up for ten. The readings then lie within about 2 percent
* of those from 60 ns runs at slow_cold.
.param flo_a=2.2e9 flo_b=2.7e9 flo_c=2.44e9
.param warmup=40 settle_b=16 settle_c=12 window=8
.param cycles_a={warmup+window} cycles_b={settle_b+window} cycles_c={settle_c+window}
.param t_a=0.3n
.param t_b={t_a+cycles_a/flo_a}
.param t_c={t_b+cycles_b/flo_b}
.param span_c={cycles_c/flo_c}
.param t_end={t_c+5*span_c}
.param edge=50p

* LOAD
* vlo is held near 0.37 V by a source through 2 ohm, so the output node settles within a
* switching period at every code. A resistor to ground sized for the same level would leave
* a time constant of about 25 ns at code 1 with the 150 pF output capacitor. The sink levels
* assume the typical output resistance of about 200 ohm over the code.
.param rload=2
.param vtarget=0.37
.param vl_full={vtarget-rload*(vdd/2-vtarget)/6.5}
.param vl_0={vtarget-rload*(vdd/2-vtarget)/200}
.param vl_1={vtarget-rload*(vdd/2-vtarget)/100}
.param vl_2={vtarget-rload*(vdd/2-vtarget)/50}
.param vl_3={vtarget-rload*(vdd/2-vtarget)/25}
.param vl_4={vtarget-rload*(vdd/2-vtarget)/12.5}

.csparam t_b={t_b}
.csparam t_c={t_c}
.csparam span_c={span_c}
.csparam window_a={window/flo_a}
.csparam window_b={window/flo_b}
.csparam window_c={window/flo_c}

* RAILS
* The divider has its own rail, as in the converter bench.
vsup vsrc 0 {vdd}
rsup vsrc vrl 0.5
lsup vrl vdd 0.2n
cdec vdd 0 100p
vdiv vdiv 0 {vdd}

* LO AND DIVIDER
* Three pulse trains in series, each with a fixed count, change the LO frequency between segments.
vclk_a lo_a 0 pulse(0 {vdd} {t_a} {edge} {edge} {0.5/flo_a-edge} {1/flo_a} {cycles_a})
vclk_b lo_b lo_a pulse(0 {vdd} {t_b} {edge} {edge} {0.5/flo_b-edge} {1/flo_b} {cycles_b})
vclk_c lo_src lo_b pulse(0 {vdd} {t_c} {edge} {edge} {0.5/flo_c-edge} {1/flo_c} {5*cycles_c})
rclk lo_src clk_lo 50
ven en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
ren en_src en 1k
xdiv clk_lo en clk_i clk_q clk_cmp vdiv 0 divider
cflag clk_i 0 10f
ccmp clk_cmp 0 30f

* MODULE ENABLES
* Every module runs through both whole-converter segments, then alone in its own segment.
ven4 e4 0 pwl(0 {vdd} {t_c+span_c} {vdd} {t_c+span_c+edge} 0)
ven3 e3 0 pwl(0 {vdd} {t_c} {vdd} {t_c+edge} 0 {t_c+span_c} 0 {t_c+span_c+edge} {vdd}
+ {t_c+2*span_c} {vdd} {t_c+2*span_c+edge} 0)
ven2 e2 0 pwl(0 {vdd} {t_c} {vdd} {t_c+edge} 0 {t_c+2*span_c} 0 {t_c+2*span_c+edge} {vdd}
+ {t_c+3*span_c} {vdd} {t_c+3*span_c+edge} 0)
ven1 e1 0 pwl(0 {vdd} {t_c} {vdd} {t_c+edge} 0 {t_c+3*span_c} 0 {t_c+3*span_c+edge} {vdd}
+ {t_c+4*span_c} {vdd} {t_c+4*span_c+edge} 0)
ven0 e0 0 pwl(0 {vdd} {t_c} {vdd} {t_c+edge} 0 {t_c+4*span_c} 0 {t_c+4*span_c+edge} {vdd})
ren0 e0 mod_en0 1k
ren1 e1 mod_en1 1k
ren2 e2 mod_en2 1k
ren3 e3 mod_en3 1k
ren4 e4 mod_en4 1k

xconv vdd 0 vlo clk_i clk_q mod_en0 mod_en1 mod_en2 mod_en3 mod_en4 converter

* VCO STAND-IN
vil vlo vload 0
rl vload vsink {rload}
vsink vsink 0 pwl(0 {vl_full} {t_c} {vl_full} {t_c+edge} {vl_4}
+ {t_c+span_c} {vl_4} {t_c+span_c+edge} {vl_3}
+ {t_c+2*span_c} {vl_3} {t_c+2*span_c+edge} {vl_2}
+ {t_c+3*span_c} {vl_2} {t_c+3*span_c+edge} {vl_1}
+ {t_c+4*span_c} {vl_1} {t_c+4*span_c+edge} {vl_0})

.ic v(vlo)={vtarget}
.option method=gear reltol=1e-4 rshunt=1e10
.save v(vlo) v(vdd) i(vil)
.tran 2p {t_end} 0 4p

.control
set num_threads=1
run

* OUTPUT RESISTANCE PER SEGMENT
* Each window is also read in halves, and a segment whose halves differ by over 2 percent
* has not settled.
let ends = vector(7)
let spans = vector(7)
let ends[0] = t_b
let spans[0] = window_a
let ends[1] = t_c
let spans[1] = window_b
let k = 2
while k < 7
  let ends[k] = t_c + (k - 1) * span_c
  let spans[k] = window_c
  let k = k + 1
end

let rout = vector(7)
let spread = vector(7)
let k = 0
while k < 7
  let t_to = ends[k]
  let t_from = t_to - spans[k]
  let t_mid = t_to - spans[k] / 2
  let vlo_mean = -1
  let vdd_mean = -1
  let iload = -1
  meas tran vlo_mean avg v(vlo) from=$&t_from to=$&t_to
  meas tran vdd_mean avg v(vdd) from=$&t_from to=$&t_to
  meas tran iload avg i(vil) from=$&t_from to=$&t_to
  let rout[k] = (vdd_mean / 2 - vlo_mean) / iload
  let vlo_first = -1
  let vlo_second = -1
  let iload_first = -1
  let iload_second = -1
  meas tran vlo_first avg v(vlo) from=$&t_from to=$&t_mid
  meas tran vlo_second avg v(vlo) from=$&t_mid to=$&t_to
  meas tran iload_first avg i(vil) from=$&t_from to=$&t_mid
  meas tran iload_second avg i(vil) from=$&t_mid to=$&t_to
  let rout_first = (vdd_mean / 2 - vlo_first) / iload_first
  let rout_second = (vdd_mean / 2 - vlo_second) / iload_second
  let spread[k] = (rout_second - rout_first) / rout[k]
  let spread_segment = spread[k]
  echo "vlo_segment_$&k = $&vlo_mean"
  echo "spread_segment_$&k = $&spread_segment"
  let k = k + 1
end

let rout_f2200 = rout[0]
let rout_f2700 = rout[1]
echo "rout_full_f2200 = $&rout_f2200"
echo "rout_full_f2700 = $&rout_f2700"
let k = 0
while k < 5
  let rout_module = rout[6 - k]
  echo "rout_m$&k = $&rout_module"
  let k = k + 1
end
if vecmax(abs(spread)) > 0.02
  echo "error: the output resistance drifts by over 2 percent within a window"
end
.endc
.end
