Agrilo second wake without reset: en falls for 50 ns and rises again with rst_n held high
.param band=0
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=1
.param t_off=105n t_on2=155n

.include $ROOT/benches/rig.inc

* Same integration settings as the loop bench
.option method=trap reltol=1e-3 klu rshunt=1e10

.control
set num_threads=1
set xtrtol=7
set filetype=binary
save time v(lo_p) v(lo_n) v(vlo) v(en) v(vdd_core) v(xdut.clk_i) v(xdut.xstartup.kick) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.pre_en)
tran 5p 371n 0 8p
write rewake.raw
rusage totcputime
.endc
.end
