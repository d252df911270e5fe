Agrilo loop: wake from reset, then the same transient resumes for the settled record
.param band=0
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=1
.param t_off=1u t_on2=2u

.include $ROOT/benches/rig.inc

* Integration settings from the error budget against a fine reference run (trapezoidal rule,
* reltol 1e-4, 2 ps step limit): the trapezoidal rule keeps the tank's amplitude, and an 8 ps
* step limit holds the LO within 0.2 percent. The logic's XSPICE devices make ngspice lower the
* truncation tolerance from 7 to 1, and the step control then moves both sidebands by 1.6 to
* 6.7 dB; xtrtol keeps the default of 7. KLU needs the 10 Gohm shunts to find the operating
* point at -20 C.
.option method=trap reltol=1e-3 klu rshunt=1e10

.control
set num_threads=1
set xtrtol=7
set filetype=binary
save time v(lo_p) v(lo_n) v(vlo) v(en) v(vdd_core) v(xdut.clk_i) v(xdut.xstartup.kick) v(xdut.clk_cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.below) v(xdut.above) v(xdut.pre_en) v(ready) v(alarm)

* Wake for 215 ns from en at 5 ns, then resume the same transient for the 150 ns record.
* A wake that has not settled 12.5 ns before the end of its span reads as the whole span,
* which is above the 200 ns limit.
stop when time > 220n
tran 5p 371n 0 8p
echo "wake run stopped at 220 ns"
delete all
resume
write loop.raw
rusage totcputime
.endc
.end
