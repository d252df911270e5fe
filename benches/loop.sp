Agrilo loop: wake from reset, then the same transient resumes for the settled record
.param band=0
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=1
.param t_off=1u t_on2=2u

.include $ROOT/benches/rig.inc

* Trapezoidal integration keeps the tank's amplitude. With reltol 1e-3 and KLU the run
* takes about a quarter of the CPU time of gear at 1e-4 (DR9), and the LO moves by 0.1 percent.
* KLU needs the 10 Gohm shunts to find the operating point at -20 C.
.option method=trap reltol=1e-3 klu rshunt=1e10

.control
set num_threads=1
set filetype=binary
save time v(lo_p) v(lo_n) v(vlo) v(en) v(vdd_core) v(xdut.clk_i) v(xdut.xstartup.kick) v(xdut.clk_cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.below) v(xdut.above) v(xdut.pre_en)

* Wake for 250 ns from en at 5 ns, then resume the same transient for the 150 ns record
stop when time > 256n
tran 5p 406n 0 10p
echo "wake run stopped at 256 ns"
delete all
resume
write loop.raw
rusage totcputime
.endc
.end
