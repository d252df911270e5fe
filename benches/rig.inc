.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}

.include $ROOT/spice/tank.spice
.include $ROOT/spice/sc_module.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/converter.spice
.include $ROOT/spice/agrilo.spice
.model dcm_logic d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/dcm_ctrl.vvp"]

* RAIL
* 0.5 ohm and 0.2 nH of supply network with 100 pF of chip decoupling
vrail rail 0 {vdd}
rrail rail rail_l 0.5
lrail rail_l vdd_core 0.2n
cdecouple vdd_core 0 100p

* REFERENCES AND CONTROLS
vref_lo ref_lo_src 0 {vref_lo_v}
rref_lo ref_lo_src vref_lo 1k
cref_lo vref_lo 0 5p
vref_hi ref_hi_src 0 {vref_hi_v}
rref_hi ref_hi_src vref_hi 1k
cref_hi vref_hi 0 5p
* en rises at 5 ns, and falls from t_off to t_on2 in the rewake bench
ven en_src 0 pwl(0 0 5n 0 5.05n {vdd*en_on} {t_off} {vdd*en_on} {t_off+50p} 0 {t_on2} 0 {t_on2+50p} {vdd*en_on})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rst_src rst_n 1k
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}
vb3 band3 0 {vdd*b3}
vb4 band4 0 {vdd*b4}

* MACRO, TANK AND LOADS
xdut vdd_core 0 en rst_n band0 band1 band2 band3 band4 vref_lo vref_hi lo_p lo_n vlo
+ code0 code1 code2 code3 code4 ready alarm agrilo
xtank lo_p lo_n vlo tank
cnext_p lo_p 0 20f
cnext_n lo_n 0 20f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
cready ready 0 5f
calarm alarm 0 5f
