Agrilo loop: wake from reset, then the same transient resumes for the settled record
.param band=0
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=1

.include $ROOT/benches/rig.inc

.control
set num_threads=1
set filetype=binary
save time v(lo_p) v(lo_n) v(vlo) v(en) v(vdd_core) v(xdut.clk_sw) v(xdut.clk_cmp) v(code0) v(code1) v(code2) v(code3) v(code4)

* Wake for 250 ns from en, then resume the same transient for the 150 ns record
stop when time > 255n
tran 2p 405n 0 4p
echo "wake run stopped at 255 ns"
delete all
resume
write loop.raw
rusage totcputime
.endc
.end
