Start-up of the LO supply from en: precharge current, detector level, kick and first swing

* RAIL
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd_l 0.5
Lrail vdd_l vdd 0.2n
Cdecap vdd 0 100p
Vss vss 0 0

* CONTROL AND REFERENCE
Ven en_src 0 pulse(0 {vdd} 5n 50p 50p 1u 2u)
Ren en_src en 1k
Rpre vdd pre_en 1k
Vref vref_src 0 0.345
Rref vref_src vref_lo 1k
Cref vref_lo 0 5p

* LO SUPPLY
* The converter holds the output capacitor, and it sits idle at the start code (6) with its
* clocks at rest, as in the macro until the divider runs.
Vclk_rest clk_rest 0 0
Rmod_on vdd mod_on 1k
Xconverter vdd vss vlo clk_rest clk_rest 0 mod_on mod_on 0 0 converter

* VCO AT CODE 31
Xtank lo_p lo_n vlo tank
Xcore lo_p lo_n vdd vdd vdd vdd vdd en vref_lo vdd vss vco_core
Xbuffer lo_p lo_n lo_clk arm en vdd vss lo_buffer
Cnext_p lo_p 0 20f
Cnext_n lo_n 0 20f

* DIVIDER
Xdivider lo_clk en clk_i clk_q clk vdd vss divider

* START-UP
* Vpre reads the precharge current where the cell meets vlo.
Vpre vlo_start vlo 0
Xstart vdd vss vlo_start vref_lo en pre_en clk lo_p arm startup

.include $ROOT/spice/tank.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/sc_module.spice
.include $ROOT/spice/converter.spice
.ic v(vlo)=0
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(lo_p) v(lo_n) v(vlo) v(en) v(vdd) i(vpre) v(xstart.kick)
tran 5p 45n 0 5p
let half = mean(v(vdd)) / 2
let tend = time[length(time) - 1]

* ENABLE AND PRECHARGE RAMP
let t_en = -1
meas tran t_en when v(en)=$&half rise=1
let t_low_from = -1
let t_low_to = -1
let t_high_from = -1
let t_high_to = -1
meas tran t_low_from when v(vlo)=0.14 rise=1 td=$&t_en
meas tran t_low_to when v(vlo)=0.16 rise=1 td=$&t_en
meas tran t_high_from when v(vlo)=0.29 rise=1 td=$&t_en
meas tran t_high_to when v(vlo)=0.31 rise=1 td=$&t_en
let i_low = 0
let i_high = 0
meas tran i_low avg i(vpre) from=$&t_low_from to=$&t_low_to
meas tran i_high avg i(vpre) from=$&t_high_from to=$&t_high_to

* DETECTOR TRIP
* The precharge counts as stopped once its current has halved. vlo is then within a few mV
* of its peak, while it is still about 25 mV lower when below crosses half the rail.
let i_half = i_high / 2
let t_stop = -1
meas tran t_stop when i(vpre)=$&i_half fall=1 td=$&t_high_to
let v_stop = -1
meas tran v_stop find v(vlo) at=$&t_stop
let vlo_peak = -1
meas tran vlo_peak max v(vlo) from=$&t_en to=$&tend

* KICK AND RESTART
* Once the tank runs it pulls vlo down, because the converter stays idle here, and the precharge
* starts again where its current reaches half again.
let t_kick_at = -1
meas tran t_kick_at when v(xstart.kick)=$&half rise=1 td=$&t_stop
let t_restart = -1
meas tran t_restart when i(vpre)=$&i_half rise=1 td=$&t_kick_at
let v_restart_at = -1
meas tran v_restart_at find v(vlo) at=$&t_restart

* FIRST SWING
let swing = v(lo_p) - 2 * v(vlo)
let t_swing = -1
meas tran t_swing when swing=0.05 rise=1 td=$&t_en
let t_late = tend - 2n
let swing_late = 0
meas tran swing_late max swing from=$&t_late to=$&tend

if i_high < i_low / 2
  echo "error: the precharge had stopped before vlo reached 0.31 V"
end
if t_stop >= t_swing
  echo "error: the tank swung before the detector tripped"
end
if swing_late < 0.05
  echo "error: the tank stopped after its first swing"
end

let t_trip = t_stop - t_en
let t_first = t_swing - t_en
let t_kick_delay = t_kick_at - t_stop
echo "i_pre_low = $&i_low"
echo "i_pre_high = $&i_high"
echo "v_detect = $&v_stop"
echo "t_trip = $&t_trip"
echo "t_osc = $&t_first"
echo "t_kick = $&t_kick_delay"
echo "v_restart = $&v_restart_at"
echo "vlo_peak = $&vlo_peak"
.endc
.end
