Agrilo band changes: one LSB while running, or a jump while en is low
.param band=15 band_next=16 t_step=256n
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=1
.param t_off=1u t_on2=2u
.param n0={band_next-2*floor(band_next/2)} n1={floor(band_next/2)-2*floor(band_next/4)}
.param n2={floor(band_next/4)-2*floor(band_next/8)} n3={floor(band_next/8)-2*floor(band_next/16)}
.param n4={floor(band_next/16)-2*floor(band_next/32)}
.csparam t_step={t_step}
.csparam v_n0={vdd*n0}
.csparam v_n1={vdd*n1}
.csparam v_n2={vdd*n2}
.csparam v_n3={vdd*n3}
.csparam v_n4={vdd*n4}

.include $ROOT/benches/rig.inc

* Same integration settings as the loop bench
.option method=trap reltol=1e-3 klu rshunt=1e10

.control
set num_threads=1
set xtrtol=7
set filetype=binary
save time v(lo_p) v(lo_n) v(vlo) v(en) v(vdd_core) v(xdut.clk_i) v(xdut.xstartup.kick) v(xdut.clk_cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.pre_en) v(band0) v(band4)

* The band pins move at t_step, with en high or, when t_off and t_on2 bracket it, with
* en low. The core filters each band pin through its own RD and CD.
stop when time > $&t_step
tran 5p 406n 0 8p
alter vb0 dc = $&v_n0
alter vb1 dc = $&v_n1
alter vb2 dc = $&v_n2
alter vb3 dc = $&v_n3
alter vb4 dc = $&v_n4
delete all
resume
write band_step.raw
rusage totcputime
.endc
.end
