Agrilo power-down current from the rail with en held low
.param band=0
.param vref_lo_v=0.345 vref_hi_v=0.395 en_on=0
.param t_off=1u t_on2=2u
.param state_i=0 state_q=0

.include $ROOT/benches/rig.inc

* RING PRESET
* The reset holds the ring at 00 while en is low. The runs outside CI preset the other three
* states, which the reset must clear without a standing current.
.ic v(xdut.xdivider.ring_i)={state_i*vdd} v(xdut.xdivider.qn_i)={(1-state_i)*vdd}
.ic v(xdut.xdivider.ring_q)={state_q*vdd} v(xdut.xdivider.qn_q)={(1-state_q)*vdd}

.control
set num_threads=1
save time i(vrail) v(vlo)
tran 20p 300n

* Leakage is taken from a transient because a failed operating point falls back to one
meas tran i_rail avg i(vrail) from=200n to=300n
meas tran vlo_end find v(vlo) at=300n
let i_rail_ua = -1e6 * i_rail
echo "i_rail_ua = $&i_rail_ua"
rusage totcputime
.endc
.end
