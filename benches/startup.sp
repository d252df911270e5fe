Start-up of the LO supply and the VCO from en

.param vlo_init=0
.param t_en={vlo_init > 0 ? 0.1n : 5n}

* RAIL
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd_l 0.5
Lrail vdd_l vdd 0.2n
Cdecap vdd 0 100p
Vss vss 0 0

* CONTROL AND REFERENCE
Ven en_src 0 pulse(0 {vdd} {t_en} 50p 50p 1u 2u)
Ren en_src en 1k
Rpre vdd pre_en 1k
Vref vref_src 0 0.345
Rref vref_src vref_lo 1k

* LO SUPPLY
* 150 pF of cap_cmim stands for the converter output capacitor.
Xcout vlo vss cap_cmim w=100e-6 l=100e-6 m=10

* VCO AT CODE 31
Vsense vlo tap 0
Xtank lo_p lo_n tap tank
Xcore lo_p lo_n vdd vdd vdd vdd vdd en vref_lo vdd vss vco_core
Xbuffer lo_p lo_n lo_clk arm en vdd vss lo_buffer
Cnext_p lo_p 0 20f
Cnext_n lo_n 0 20f

* DIVIDER
* The start-up block sees LO/16, as in the macro. The phase generators that load I and Q
* in the macro are left out, because the converter is not part of this bench.
Xdivider lo_clk en clk_i clk_q clk vdd vss divider

Xstart vdd vss vlo vref_lo en pre_en clk lo_p arm startup

.include $ROOT/spice/tank.spice
.include $ROOT/spice/divider.spice
.ic v(vlo)={vlo_init}
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(lo_p) v(lo_n) v(vlo) v(en) v(vdd) v(xcore.gate_bias) i(vsense)
tran 5p 80n 0 5p
let swing = v(lo_p) - 2 * v(vlo)
let t_en = 0
let t_osc = 0
let i_vco = 0
meas tran t_en when v(en)=0.6 rise=1
meas tran t_osc when swing=0.05 rise=1 td=0.2n
meas tran vlo_peak max v(vlo)
meas tran drain_peak_p max v(lo_p)
meas tran drain_peak_n max v(lo_n)
meas tran vlo_end avg v(vlo) from=70n to=80n
meas tran bias_v avg v(xcore.gate_bias) from=70n to=80n
meas tran rail_v avg v(vdd) from=70n to=80n
meas tran i_vco avg i(vsense) from=70n to=80n
let tosc = (t_osc - t_en) * 1e9
let dpk = max(drain_peak_p, drain_peak_n)
let i_vco_ma = i_vco * 1e3
let failed = 0
if t_osc <= t_en
  let failed = failed + 1
end
if i_vco = 0
  let failed = failed + 1
end
echo "t_osc_ns = $&tosc"
echo "vlo_peak_v = $&vlo_peak"
echo "drain_peak_v = $&dpk"
echo "vlo_end_v = $&vlo_end"
echo "core_bias_v = $&bias_v"
echo "i_vco_ma = $&i_vco_ma"
echo "failed_measures = $&failed"
.endc
.end
