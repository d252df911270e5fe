Agrilo active power at the band code nearest 2.44 GHz
.param band=13
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=1
.param t_off=1u t_on2=2u

.include $ROOT/benches/rig.inc

* Same integration settings as the loop bench
.option method=trap reltol=1e-3 klu rshunt=1e10

.control
set num_threads=1
set xtrtol=7
save time v(lo_p) v(lo_n) v(rail) i(vrail)
tran 5p 250n 0 8p

* Average over 30 ns after a 215 ns wake
meas tran i_rail avg i(vrail) from=220n to=250n
meas tran v_rail avg v(rail) from=220n to=250n
let diff = v(lo_p) - v(lo_n)
meas tran t_first when diff=0 rise=1 td=220n
meas tran t_last when diff=0 rise=61 td=220n
let p_rail_mw = -1e3 * i_rail * v_rail
let f_lo_ghz = 60 / (t_last - t_first) / 1e9
echo "p_rail_mw = $&p_rail_mw"
echo "f_lo_ghz = $&f_lo_ghz"
rusage totcputime
.endc
.end
