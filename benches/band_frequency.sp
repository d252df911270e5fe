VCO frequency and core current at one band code
.param band=0
.param vlo=0.37
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}

* SUPPLY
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
* lo_p is pulled low for 150 ps so that the pair starts in the large-signal
* regime, as the startup block does in the macro.
Vkick kick_src 0 pulse(0 {vdd} 0.2n 50p 50p 150p 100n)
Rkick kick_src kick 50
Xkick lo_p kick vss vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1

.include $ROOT/spice/tank.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(lo_p) v(lo_n) i(Vlo)
tran 2p 18n 0 2p

* Twenty periods after 7 ns of settling
let vd = v(lo_p) - v(lo_n)
let t_first = 0
let t_last = 0
meas tran t_first when vd=0 rise=1 td=7n
meas tran t_last when vd=0 rise=21 td=7n
if t_last > t_first
  let f_lo_ghz = 20 / (t_last - t_first) / 1e9
  meas tran i_lo avg i(Vlo) from=$&t_first to=$&t_last
  let i_vco_ma = -1e3 * i_lo
  echo "f_lo_ghz = $&f_lo_ghz"
  echo "i_vco_ma = $&i_vco_ma"
else
  * signoff voids a run that prints an error line, so a stalled tank cannot pass.
  echo "error: fewer than 21 LO periods after 7 ns"
end
.endc
.end
