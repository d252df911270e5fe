Agrilo wake from reset over 250 ns, for comparison with the model
.param band=31
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=1
.param t_off=1u t_on2=2u

.include $ROOT/benches/rig.inc

* Same integration settings as the loop bench
.option method=trap reltol=1e-3 klu rshunt=1e10

.control
set num_threads=1
set xtrtol=7
set filetype=binary
save time v(lo_p) v(lo_n) v(vlo) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.pre_en) v(ready)
tran 5p 250n 0 8p
write wake.raw
rusage totcputime
.endc
.end
