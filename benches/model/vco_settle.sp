VCO frequency after a start from enable and a step of vlo, vlo held by a source
.param vlo_low=0.33 vlo_high=0.39 band=31
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}

* SUPPLY AND CONTROLS
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd 0.5
Vss vss 0 0
Ven en_src 0 pwl(0 0 5n 0 5.05n {vdd})
Ren en_src en 1k
Vref vref_src 0 0.345
Rref vref_src vref 1k
Cref vref 0 5p
Vlo vlo_src 0 pwl(0 {vlo_low} 60n {vlo_low} 62n {vlo_high})
Rlo vlo_src vlo 0.2

* BAND CODE
Vband0 band0 0 {vdd*b0}
Vband1 band1 0 {vdd*b1}
Vband2 band2 0 {vdd*b2}
Vband3 band3 0 {vdd*b3}
Vband4 band4 0 {vdd*b4}

* VCO
Xtank lo_p lo_n vlo tank
Xcore lo_p lo_n band0 band1 band2 band3 band4 en vref vdd vss vco_core
Xbuffer lo_p lo_n clk en en vdd vss lo_buffer
Cdiv clk 0 10f
Cnext_p lo_p 0 20f
Cnext_n lo_n 0 20f

* KICK
* At 20 ns, about when the start-up block kicks the tank in a wake
Vkick kick_src 0 pulse(0 {vdd} 20n 50p 50p 150p 1u)
Rkick kick_src kick 50
Xkick lo_p kick vss vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1

.include $ROOT/spice/tank.spice
.option method=trap reltol=1e-3 klu rshunt=1e10

.control
set num_threads=1
save v(lo_p) v(lo_n) i(vlo) v(xcore.gate_bias)
tran 5p 220n 0 8p
set filetype=binary
write vco_settle.raw
rusage totcputime
.endc
.end
