Supply transfer of the VCO at band 31, 10 mV on vlo at about half the carrier

.param vlo=0.37
.param ripple=0.01
.param fmod=1.13e9

* SUPPLY
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd 0.5
Vss vss 0 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vref vref_src 0 0.345
Rref vref_src vref 1k
Cref vref 0 5p
Vlo vlo_src 0 sin({vlo} {ripple} {fmod})
Rlo vlo_src vlo 0.2

* VCO AT CODE 31
Vband band 0 {vdd}
Xtank lo_p lo_n vlo tank
Xcore lo_p lo_n band band band band band en vref vdd vss vco_core
Xbuffer lo_p lo_n clk en en vdd vss lo_buffer
Cdiv clk 0 10f
Cnext_p lo_p 0 20f
Cnext_n lo_n 0 20f

* KICK
Vkick kick_src 0 pulse(0 {vdd} 0.2n 50p 50p 150p 100n)
Rkick kick_src kick 50
Xkick lo_p kick vss vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1

.include $ROOT/spice/tank.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(lo_p) v(lo_n) v(vlo)
tran 1p 30n 10n 1p

* CARRIER FREQUENCY
let vd = v(lo_p) - v(lo_n)
let t_first = 0
let t_last = 0
meas tran t_first when vd=0 rise=1
meas tran t_last when vd=0 rise=41
let f0 = 40 / (t_last - t_first)
meas tran ripple_pp pp v(vlo)
set f0_value = "$&f0"
set ripple_value = "$&ripple_pp"
set failed_value = 0
if t_last <= t_first
  set failed_value = 1
end

* SINGLE-BIN DFT, HANN WINDOW
* The modulation frequency is the one applied by Vlo. Sidebands are taken
* relative to the carrier phase, so AM and PM separate as the even and odd
* parts of the upper and lower sidebands.
linearize v(lo_p) v(lo_n)
let x = v(lo_p) - v(lo_n)
let t = time - time[0]
let span = t[length(t) - 1]
let w = 0.5 - 0.5 * cos(2 * pi * t / span)
let f0 = $f0_value
let fm = 1.13e9
let fu = f0 + fm
let fl = f0 - fm
let a0 = mean(x * w * cos(2 * pi * f0 * t))
let b0 = -mean(x * w * sin(2 * pi * f0 * t))
let au = mean(x * w * cos(2 * pi * fu * t))
let bu = -mean(x * w * sin(2 * pi * fu * t))
let al = mean(x * w * cos(2 * pi * fl * t))
let bl = -mean(x * w * sin(2 * pi * fl * t))
let c2 = a0 * a0 + b0 * b0
let ur = (au * a0 + bu * b0) / c2
let ui = (bu * a0 - au * b0) / c2
let lr = (al * a0 + bl * b0) / c2
let li = (bl * a0 - al * b0) / c2

* AM AND PM PARTS
let am_r = (ur + lr) / 2
let am_i = (ui - li) / 2
let pm_r = (ur - lr) / 2
let pm_i = (ui + li) / 2
let am_mag = sqrt(am_r * am_r + am_i * am_i)
let pm_mag = sqrt(pm_r * pm_r + pm_i * pm_i)
let upper_dbc = 10 * log10(ur * ur + ui * ui)
let lower_dbc = 10 * log10(lr * lr + li * li)
let am_dbc = 20 * log10(am_mag)
let pm_dbc = 20 * log10(pm_mag)
let ripple_v = $ripple_value / 2
let am_per_v = 2 * am_mag / ripple_v
let fm_mhz_per_v = 2 * pm_mag * fm / ripple_v / 1e6
let f0_ghz = f0 / 1e9
let failed = $failed_value
echo "f0_ghz = $&f0_ghz"
echo "ripple_amplitude_v = $&ripple_v"
echo "upper_sideband_dbc = $&upper_dbc"
echo "lower_sideband_dbc = $&lower_dbc"
echo "am_sideband_dbc = $&am_dbc"
echo "pm_sideband_dbc = $&pm_dbc"
echo "am_transfer_per_v = $&am_per_v"
echo "fm_transfer_mhz_per_v = $&fm_mhz_per_v"
echo "failed_measures = $&failed"
.endc
.end
