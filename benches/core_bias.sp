VCO core bias: stability of the reference loop and start-up of the gate bias
.param vref_v=0.345

* SUPPLY AND CONTROLS
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd 0.5
Vss vss 0 0
Ven en_src 0 dc {vdd} pwl(0 0 1n 0 1.05n {vdd})
Ren en_src en 1k
Vref vref_src 0 dc {vref_v} ac 1 pwl(0 {vref_v} 60n {vref_v} 60.05n {vref_v+0.01})
Rref vref_src vref 1k
Cref vref 0 5p

* CORE AT REST
* The tank nodes sit at the LO supply, so the pair does not oscillate and only the bias moves.
Vlo vlo 0 0.37
Rp lo_p vlo 1
Rn lo_n vlo 1
Xcore lo_p lo_n vss vss vss vss vss en vref vdd vss vco_core

.option method=gear reltol=1e-4

.control
set num_threads=1

* START-UP AND STEP RESPONSE
save v(xcore.gate_bias) v(xcore.fb) v(en) v(vref) i(vrail)
tran 20p 100n
meas tran bias_final avg v(xcore.gate_bias) from=50n to=60n
meas tran fb_before avg v(xcore.fb) from=50n to=60n
meas tran fb_after avg v(xcore.fb) from=90n to=100n
meas tran fb_peak max v(xcore.fb) from=60n to=100n
meas tran i_rail avg i(vrail) from=50n to=60n
let low = 0.98 * bias_final
meas tran t_settle when v(xcore.gate_bias)=low rise=1
let bias_settle_ns = (t_settle - 1n) * 1e9
let step = fb_after - fb_before
let bias_overshoot_pct = 100 * (fb_peak - fb_after) / step
let i_bias_ua = -1e6 * i_rail

* CLOSED-LOOP RESPONSE FROM THE REFERENCE
op
ac dec 40 1e5 1e10
let gain = mag(v(xcore.fb) / v(vref))
let gain_dc = gain[0]
let gain_max = vecmax(gain)
let bias_peaking_db = 20 * log10(gain_max / gain_dc)
let half = gain_dc / sqrt(2)
meas ac f_3db when gain=half fall=1
let bias_bandwidth_mhz = f_3db / 1e6

echo "gate_bias_v = $&tran1.bias_final"
echo "i_bias_ua = $&tran1.i_bias_ua"
echo "bias_settle_ns = $&tran1.bias_settle_ns"
echo "bias_overshoot_pct = $&tran1.bias_overshoot_pct"
echo "bias_peaking_db = $&bias_peaking_db"
echo "bias_bandwidth_mhz = $&bias_bandwidth_mhz"
.endc
.end
