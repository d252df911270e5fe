VCO frequency and supply current at both band ends and three vlo levels, and idle current

.param band=0 vlo_level=0.37 kick=1 en_start={vdd}
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}

* SUPPLY
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd 0.5
Vss vss 0 0
Ven en_src 0 pwl(0 {en_start} 0.1n {en_start} 0.15n {vdd})
Ren en_src en 1k
Vref vref_src 0 0.345
Rref vref_src vref 1k
Cref vref 0 5p
Vlo vlo_src 0 {vlo_level}
Rlo vlo_src vlo 0.2

* BAND CODE
Rband0 band_src0 band0 1k
Rband1 band_src1 band1 1k
Rband2 band_src2 band2 1k
Rband3 band_src3 band3 1k
Rband4 band_src4 band4 1k
Vband0 band_src0 0 {vdd*b0}
Vband1 band_src1 0 {vdd*b1}
Vband2 band_src2 0 {vdd*b2}
Vband3 band_src3 0 {vdd*b3}
Vband4 band_src4 0 {vdd*b4}

* VCO
Xtank lo_p lo_n vlo tank
Xcore lo_p lo_n band0 band1 band2 band3 band4 en vref vdd vss vco_core
Xbuffer lo_p lo_n clk en en vdd vss lo_buffer
Cdiv clk 0 10f
Cnext_p lo_p 0 20f
Cnext_n lo_n 0 20f

* KICK
* lo_p is pulled low for 150 ps so that the pair starts in the large-signal regime, as the
* startup block does in the macro.
Vkick kick_src 0 pulse(0 {vdd*kick} 0.2n 50p 50p 150p 100n)
Rkick kick_src kick 50
Xkick lo_p kick vss vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1

.include $ROOT/spice/tank.spice
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(lo_p) v(lo_n) i(vlo)

* RUNNING TANK
foreach code 0 31
  foreach millivolts 330 370 410
    let level = $millivolts / 1000
    alterparam band = $code
    alterparam vlo_level = $&level
    reset
    if $code = 0
      tran 2p 16n 0 2p
    else
      tran 2p 17.5n 0 2p
    end
    let vd = v(lo_p) - v(lo_n)
    let t_first = -1
    let t_last = -1
    meas tran t_first when vd=0 rise=1 td=7n
    meas tran t_last when vd=0 rise=21 td=7n
    let i_mean = 0
    meas tran i_mean avg i(vlo) from=$&t_first to=$&t_last
    let frequency = 20 / (t_last - t_first)
    let current = -i_mean
    echo "f_b{$code}_v{$millivolts} = $&frequency"
    echo "i_b{$code}_v{$millivolts} = $&current"
    destroy all
  end
end

* IDLE PAIR
* en rises at 0.1 ns here and nothing kicks the tank. With en high from the operating point,
* the pair would start by itself within about 2 ns. The current is read 11 to 13 ns after en,
* once the core's gate bias has come up, which is when the start-up block kicks the tank.
alterparam band = 31
alterparam vlo_level = 0.33
alterparam kick = 0
alterparam en_start = 0
reset
tran 2p 13.1n 0 2p
let vd_size = abs(v(lo_p) - v(lo_n))
let swing_idle = 1
meas tran swing_idle max vd_size from=0 to=13.1n
let i_idle = 0
meas tran i_idle avg i(vlo) from=11.1n to=13.1n
if swing_idle > 0.01
  echo "error: the idle tank swings $&swing_idle V"
end
let current = -i_idle
echo "i_idle_v330 = $&current"
.endc
.end
