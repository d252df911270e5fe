Phase noise estimate at 1 MHz offset, band 31, from .noise of the tank and switches through Leeson

* ngspice has no periodic noise analysis, so pn_1mhz_dbc_hz is an estimate.
* The tank and bank noise comes from .noise with the pair held off. The carrier
* comes from a short transient of the running VCO at 0.37 V. The conducting
* switch is a copy of one pair device biased at the measured gate peak with its
* drain near 0 V. Its noise voltage, in series with the tank loss while it
* conducts, gives the excess noise of the pair against the tank's series loss.

.param vlo=0.37

* RUNNING VCO
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd 0.5
Vss vss 0 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vref vref_src 0 0.345
Rref vref_src vref 1k
Cref vref 0 5p
Vlo vlo_src 0 {vlo}
Rlo vlo_src vlo 0.2
Vband band 0 {vdd}
Xtank lo_p lo_n vlo tank
Xcore lo_p lo_n band band band band band en vref vdd vss vco_core
Xbuffer lo_p lo_n clk en en vdd vss lo_buffer
Cdiv clk 0 10f
Cnext_p lo_p 0 20f
Cnext_n lo_n 0 20f
Vkick kick_src 0 pulse(0 {vdd} 0.2n 50p 50p 150p 100n)
Rkick kick_src kick 50
Xkick lo_p kick vss vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1

* QUIET COPY
* The core supply pin is grounded so that the pair gates sit at 0 V and only
* the tank, the bank switches and their bias resistors make noise.
Vquiet quiet 0 0
Xtank_q qp qn vlo_q tank
Vlo_q vlo_q 0 {vlo}
Xcore_q qp qn band band band band band quiet vref quiet vss vco_core
Xbuffer_q qp qn clk_q en en vdd vss lo_buffer
Cdiv_q clk_q 0 10f
Cnext_qp qp 0 20f
Cnext_qn qn 0 20f
Xkick_q qp vss vss vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1
Iin qn qp dc 0 ac 1

* TEMPERATURE FOR THE THERMAL NOISE REFERENCE
Btemp temp_c 0 V={temper}

* CONDUCTING SWITCH
* A 1 kohm feed keeps the drain near 0 V, so the drain noise is the switch's
* channel noise times its on-resistance.
.param v_gate_on=1.0
Vgon gon 0 {v_gate_on}
Vdon don_src 0 dc 0.1 ac 1
Rdon don_src don 1k
Xon don gon 0 0 sg13_lv_nmos w=500u l=0.13u ng=64 m=1

.include $ROOT/spice/tank.spice
.option method=gear reltol=1e-4

.control
set num_threads=1

* CARRIER
save v(lo_p) v(lo_n) v(xcore.gate_p)
tran 2p 14n 0 2p
meas tran gate_peak max v(xcore.gate_p) from=8n to=14n
let vd = v(lo_p) - v(lo_n)
let t_first = 0
let t_last = 0
meas tran t_first when vd=0 rise=1 td=8n
meas tran t_last when vd=0 rise=11 td=8n
let f_osc = 10 / (t_last - t_first)
meas tran vd_max max vd from=8n to=14n
meas tran vd_min min vd from=8n to=14n
let v_amp = (vd_max - vd_min) / 2

* The transient's state is dropped, so the operating point below starts afresh
* with the switch copy at the measured gate peak.
set gate_on = "$&gate_peak"
alterparam v_gate_on = $gate_on
reset

op
let temp_c = v(temp_c)

* TANK IMPEDANCE
ac lin 801 1.5e9 3.5e9
let z = mag(v(qp) - v(qn))
let z_peak = vecmax(z)
* The peak is taken midway between the crossings of 99.9 percent of it, because
* a WHEN at the maximum itself finds no crossing.
let z_top = 0.999 * z_peak
meas ac f_top_lo when z=z_top rise=1
meas ac f_top_hi when z=z_top fall=1
let f_res = 0.5 * (f_top_lo + f_top_hi)
let z_half = z_peak / sqrt(2)
let f_lo = 0
let f_hi = 0
meas ac f_lo when z=z_half rise=1
meas ac f_hi when z=z_half fall=1
let q_loaded = f_res / (f_hi - f_lo)
set f_res_value = "$&f_res"

* TANK NOISE
noise v(qp, qn) Iin lin 1 $f_res_value $f_res_value 1
setplot noise1
let in_sq = inoise_spectrum * inoise_spectrum

* SWITCH NOISE
noise v(don) Vdon lin 1 $f_res_value $f_res_value 1
setplot noise2
let vsw_sq = onoise_spectrum * onoise_spectrum

* LEESON
let k_t = 1.380649e-23 * (273.15 + op1.temp_c)
let gon_check = op1.v(gon)
let z_r = ac1.z_peak
let q_l = ac1.q_loaded
let p_sig = tran1.v_amp * tran1.v_amp / (2 * z_r)
let excess = noise1.in_sq * z_r / (4 * k_t)
let r_series = z_r / (1 + q_l * q_l)
let n_mos = noise2.vsw_sq / (4 * k_t * r_series)
let noise_factor = 1 + n_mos
let ratio = ac1.f_res / (2 * q_l * 1e6)
let pn = 10 * log10(2 * noise_factor * excess * k_t / p_sig * (1 + ratio * ratio))
let f_osc_ghz = tran1.f_osc / 1e9
let f_res_ghz = ac1.f_res / 1e9
let failed = 0
if tran1.t_last <= tran1.t_first
  let failed = failed + 1
end
if ac1.f_hi <= ac1.f_lo
  let failed = failed + 1
end
echo "pn_1mhz_dbc_hz = $&pn"
echo "pn figure is an estimate from .noise through Leeson, not a periodic noise analysis"
echo "noise_factor = $&noise_factor"
echo "switch_noise_nv = $&noise2.onoise_spectrum"
echo "f_osc_ghz = $&f_osc_ghz"
echo "f_tank_ghz = $&f_res_ghz"
echo "v_amp_diff_v = $&tran1.v_amp"
echo "tank_r_ohm = $&z_r"
echo "q_loaded = $&q_l"
echo "noise_over_r_thermal = $&excess"
echo "gate_peak_v = $&tran1.gate_peak"
echo "switch_gate_v = $&gon_check"
echo "failed_measures = $&failed"
.endc
.end
