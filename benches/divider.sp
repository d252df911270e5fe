Divider: I to Q spacing, division at 1.3 times the highest LO, power at 2.44 GHz

.include $ROOT/spice/divider.spice

.param frun=3.64e9
.param tedge=50p
.option method=gear reltol=1e-4 rshunt=1e10

* RAILS
* The divider has its own rail for the power figure, its loads another.
vdiv vdiv 0 {vdd}
vload vload 0 {vdd}

* LO STAND-IN AND ENABLE
* The ring leaves reset before the first LO edge, as in the macro.
vclk clk_src 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/frun-tedge} {1/frun})
rclk clk_src clk_lo 50
ven en_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
ren en_src en 1k

xdiv clk_lo en clk_i clk_q clk_cmp vdiv 0 divider

* PHASE GENERATOR LOADS
* Each phase bus carries the gate inputs of all 31 driver units. The drivers are disabled, so only their input load counts.
xnoc_i vload 0 clk_i ph1_i ph2_i noc
xnoc_q vload 0 clk_q ph1_q ph2_q noc
xdrv_i vload 0 ph1_i ph2_i 0 p1_i p1n_i p2_i p2n_i sc_driver m=31
xdrv_q vload 0 ph1_q ph2_q 0 p1_q p1n_q p2_q p2n_q sc_driver m=31

* COMPARATOR CLOCK AND START-UP FLAG LOADS
vin vin 0 0.37
vref vref 0 0.37
xcmp_lo vin vref clk_cmp inside_lo below vload 0 comparator
xcmp_hi vin vref clk_cmp above inside_hi vload 0 comparator
cflag clk_cmp 0 5f

.control
set num_threads=1
save clk_lo clk_i clk_q clk_cmp i(vdiv) vdiv

* DIVISION AT 1.3 TIMES THE HIGHEST LO
* 32 LO cycles after 3 ns must hold exactly 8 cycles of I and Q and 2 of clk_cmp.
tran 2p 15n
let half = mean(v(vdiv)) / 2
let div_ok = 1
let lo_first = -1
let lo_last = -1
meas tran lo_first when v(clk_lo)=$&half rise=1 td=3n
meas tran lo_last when v(clk_lo)=$&half rise=33 td=3n
let t_lo = (lo_last - lo_first) / 32
let f_high_ghz = 1e-9 / t_lo
compose cycles values 8 8 2
let index = 0
foreach node clk_i clk_q clk_cmp
  let count = cycles[index]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v($node)=$&half rise=1 td=3n
  let next = count + 1
  meas tran t_last when v($node)=$&half rise=$&next td=3n
  if t_first < 0 or t_last < 0
    let div_ok = 0
  else
    let ratio = (t_last - t_first) / t_lo / 32
    if abs(ratio - 1) > 0.002
      let div_ok = 0
    end
  end
  let index = index + 1
end
echo "f_high_ghz = $&f_high_ghz"
echo "div_ok = $&div_ok"

* SPACING AND POWER AT 2.44 GHZ
alterparam frun=2.44e9
reset
tran 2p 20n
let half = mean(v(vdiv)) / 2
let t_lo = 1 / 2.44e9
let iq_error = 0
let edge = 1
while edge <= 8
  let t_i = -1
  let t_q = -1
  meas tran t_i when v(clk_i)=$&half rise=$&edge td=6n
  meas tran t_q when v(clk_q)=$&half rise=1 td=$&t_i
  let error = abs(t_q - t_i - t_lo)
  if t_i < 0 or t_q < 0
    let error = 1
  end
  if error > iq_error
    let iq_error = error
  end
  let t_i = -1
  let t_q = -1
  meas tran t_i when v(clk_i)=$&half fall=$&edge td=6n
  meas tran t_q when v(clk_q)=$&half fall=1 td=$&t_i
  let error = abs(t_q - t_i - t_lo)
  if t_i < 0 or t_q < 0
    let error = 1
  end
  if error > iq_error
    let iq_error = error
  end
  let edge = edge + 1
end
let iq_error_ps = iq_error * 1e12

* 32 LO cycles, two periods of clk_cmp
let idiv = -1
meas tran idiv avg i(vdiv) from=6n to=19.115n
let p_divider_mw = -idiv * mean(v(vdiv)) * 1e3
echo "iq_error_ps = $&iq_error_ps"
echo "p_divider_mw = $&p_divider_mw"
rusage totcputime
quit
.endc
.end
