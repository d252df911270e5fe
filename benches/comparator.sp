* Comparator: trip point, decision time, rail and idle current

.param ripple=0
.option method=gear reltol=1e-4

* RUN PARAMETERS
* Run 1 ramps vin of instance r up and of instance f down through vref. Run 2 holds each at its own trip point plus or minus 1 mV.
.param vref_level=0.345
.param rise_start=0.337 rise_stop=0.353
.param fall_start=0.353 fall_stop=0.337
.param tramp=1.6u

* RAILS
vdd_r vdd_r 0 {vdd}
vdd_f vdd_f 0 {vdd}
vdd_i vdd_i 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 3.24n 6.579n)
rclk clk_src clk 50
vstop stop_src 0 0
rstop stop_src clk_stopped 50

* REFERENCES
* One source per instance, as each comparator has its own reference
.param rsrc=1k
.param cdec=5p
vref ref_src 0 {vref_level}
rref_r ref_src vref_r {rsrc}
rref_f ref_src vref_f {rsrc}
rref_i ref_src vref_i {rsrc}
cdec_r vref_r 0 {cdec}
cdec_f vref_f 0 {cdec}

* INPUTS
vin_r in_r_src 0 pwl(0 {rise_start} 0.2u {rise_start} {0.2u + tramp} {rise_stop})
vrip_r in_r_src in_r_rip sin(0 {ripple / 2} 1.22e9)
rin_r in_r_rip vin_r 50
vin_f in_f_src 0 pwl(0 {fall_start} 0.2u {fall_start} {0.2u + tramp} {fall_stop})
rin_f in_f_src vin_f 50

* DEVICES
* Instance r is decided high at the first edge of run 2, instance f low. Instance i idles with the clock stopped.
xr vin_r vref_r clk q_r qb_r vdd_r 0 comparator
xf vin_f vref_f clk q_f qb_f vdd_f 0 comparator
xi vref_i vref_i clk_stopped q_i qb_i vdd_i 0 comparator

* LOGIC INPUT STAND-INS
cq_r q_r 0 5f
cqb_r qb_r 0 5f
cq_f q_f 0 5f
cqb_f qb_f 0 5f

.ic v(q_r)=0 v(qb_r)={vdd} v(q_f)={vdd} v(qb_f)=0

.control
set num_threads=1
save clk in_r_src in_f_src vref_r q_r q_f vdd_r i(vdd_r) i(vdd_i)

* RUN 1, TRIP POINTS
tran 50p 1.85u
let half = mean(v(vdd_r)) / 2
let found = 1
let t_trip_r = -1
let t_trip_f = -1
meas tran t_trip_r when v(q_r)=$&half rise=1 td=0.1u
meas tran t_trip_f when v(q_f)=$&half fall=1 td=0.1u
if t_trip_r < 0.1u or t_trip_f < 0.1u
  let found = 0
  let t_trip_r = 1u
  let t_trip_f = 1u
end
* Read the ramp at its source, because the pin carries kickback spikes and the
* ripple, which is nearly synchronous with the clock, at the decision instant
meas tran trip_r find v(in_r_src) at=$&t_trip_r
meas tran trip_f find v(in_f_src) at=$&t_trip_f
meas tran ref_level avg v(vref_r) from=0.2u to=1.8u
* Each instance has its own mismatch, so the two trip points are two offset samples
let offset_mv = (trip_r - ref_level) * 1e3
let offset_f_mv = (trip_f - ref_level) * 1e3

* Rail current of one comparator over 200 clocks
let irail = 1
meas tran irail avg i(vdd_r) from=0.2u to=1.5158u
let i_vdd_ua = -irail * 1e6
let p_mw = -irail * mean(v(vdd_r)) * 1e3

* Idle comparator with the clock stopped low
let iidle = 1
meas tran iidle avg i(vdd_i) from=0.2u to=1.8u
let i_idle_ua = -iidle * 1e6

echo "trip_found = $&found"
echo "offset_mv = $&offset_mv"
echo "offset_f_mv = $&offset_f_mv"
echo "i_vdd_ua = $&i_vdd_ua"
echo "p_mw = $&p_mw"
echo "i_idle_ua = $&i_idle_ua"

* RUN 2, DECISION TIME AT 1 MV
let level_r = trip_r + 1m
let level_f = trip_f - 1m
alterparam rise_start = $&level_r
alterparam rise_stop = $&level_r
alterparam fall_start = $&level_f
alterparam fall_stop = $&level_f
reset
tran 10p 4n
let half = mean(v(vdd_r)) / 2
let found = 1
let t_clock = -1
let t_rise = -1
let t_fall = -1
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_rise when v(q_r)=$&half rise=1
meas tran t_fall when v(q_f)=$&half fall=1
if t_clock < 1n or t_rise < t_clock or t_fall < t_clock
  let found = 0
end
let t_decide_ns = max(t_rise, t_fall) * 1e9 - t_clock * 1e9
let t_decide_rise_ns = (t_rise - t_clock) * 1e9
let t_decide_fall_ns = (t_fall - t_clock) * 1e9

echo "t_decide_ns = $&t_decide_ns"
echo "t_decide_rise_ns = $&t_decide_rise_ns"
echo "t_decide_fall_ns = $&t_decide_fall_ns"
echo "decide_found = $&found"
quit
.endc
.end
