Divider power-down current with en low, from each preset state of the ring
.include $ROOT/spice/divider.spice

.param state_i=0 state_q=0
.option method=gear reltol=1e-4 rshunt=1e10

* RAILS AND INPUTS
* The LO buffer output rests low while en is low, so the clock is held low through 50 ohm.
vdiv vdiv 0 {vdd}
vclk clk_src 0 0
rclk clk_src clk_lo 50
ven en_src 0 0
ren en_src en 1k

xdiv clk_lo en clk_i clk_q clk_cmp vdiv 0 divider

* RING PRESET
.ic v(xdiv.ring_i)={state_i*vdd} v(xdiv.qn_i)={(1-state_i)*vdd}
.ic v(xdiv.ring_q)={state_q*vdd} v(xdiv.qn_q)={(1-state_q)*vdd}

.control
set num_threads=1
save i(vdiv) xdiv.ring_i xdiv.ring_q

* Leakage is taken from a transient because a failed operating point falls back to one.
let i_max = 0
let i_min = 1
foreach state 00 10 11 01
  if $state = 00
    alterparam state_i=0
    alterparam state_q=0
  end
  if $state = 10
    alterparam state_i=1
    alterparam state_q=0
  end
  if $state = 11
    alterparam state_i=1
    alterparam state_q=1
  end
  if $state = 01
    alterparam state_i=0
    alterparam state_q=1
  end
  reset
  tran 20p 200n
  let idiv = 1
  meas tran idiv avg i(vdiv) from=100n to=200n
  let i_ua = -1e6 * idiv
  echo "i_div_ua_$state = $&i_ua"
  let i_max = max(i_max, i_ua)
  let i_min = min(i_min, i_ua)
end
let i_div_ua = i_max
let i_spread_ua = i_max - i_min
echo "i_div_ua = $&i_div_ua"
echo "i_spread_ua = $&i_spread_ua"
quit
.endc
.end
