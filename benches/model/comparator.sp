Window comparators: trip points on slow ramps and the time constant of the input filter

.option method=gear reltol=1e-4 rshunt=1e10

* RAMPS
.param ref_lo=0.345 ref_hi=0.395
.param span=8m
.param t_ramp=0.1u t_length=0.4u
.param t_step=30n
.param period=6.579n
.csparam t_step={t_step}
.csparam t_area={t_step+9*period}
.csparam period={period}
.csparam start={t_ramp}

* RAIL AND CLOCK
* The clock is LO/16 of a 2.44 GHz LO.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rclk clk_src clk 50

* REFERENCES
* Each instance has its own 1 kohm and 5 pF, so that none sees the kickback of another.
vref_lo ref_lo_src 0 {ref_lo}
vref_hi ref_hi_src 0 {ref_hi}
rref_lo_rise ref_lo_src vref_lo_rise 1k
rref_lo_fall ref_lo_src vref_lo_fall 1k
rref_hi_rise ref_hi_src vref_hi_rise 1k
rref_hi_fall ref_hi_src vref_hi_fall 1k
cref_lo_rise vref_lo_rise 0 5p
cref_lo_fall vref_lo_fall 0 5p
cref_hi_rise vref_hi_rise 0 5p
cref_hi_fall vref_hi_fall 0 5p
rref_still ref_lo_src vref_still 1k
cref_still vref_still 0 5p

* INPUTS
* vlo is stiff in the macro, so every input comes through 1 ohm. Before its ramp, the input of
* xlo_rise steps by 10 mV for the filter time constant, and xstill sits halfway across that step.
vin_lo_rise in_lo_rise_src 0 pwl(0 {ref_lo-span-10m} {t_step} {ref_lo-span-10m} {t_step+20p} {ref_lo-span}
+ {t_ramp} {ref_lo-span} {t_ramp+t_length} {ref_lo+span})
vin_lo_fall in_lo_fall_src 0 pwl(0 {ref_lo+span} {t_ramp} {ref_lo+span} {t_ramp+t_length} {ref_lo-span})
vin_hi_rise in_hi_rise_src 0 pwl(0 {ref_hi-span} {t_ramp} {ref_hi-span} {t_ramp+t_length} {ref_hi+span})
vin_hi_fall in_hi_fall_src 0 pwl(0 {ref_hi+span} {t_ramp} {ref_hi+span} {t_ramp+t_length} {ref_hi-span})
rin_lo_rise in_lo_rise_src vin_lo_rise 1
rin_lo_fall in_lo_fall_src vin_lo_fall 1
rin_hi_rise in_hi_rise_src vin_hi_rise 1
rin_hi_fall in_hi_fall_src vin_hi_fall 1
vin_still in_still_src 0 {ref_lo-span-5m}
rin_still in_still_src vin_still 1

* COMPARATORS
* q is inside_lo or above, qb is below or inside_hi, as in the macro.
xlo_rise vin_lo_rise vref_lo_rise clk q_lo_rise qb_lo_rise vdd 0 comparator
xlo_fall vin_lo_fall vref_lo_fall clk q_lo_fall qb_lo_fall vdd 0 comparator
xhi_rise vin_hi_rise vref_hi_rise clk q_hi_rise qb_hi_rise vdd 0 comparator
xhi_fall vin_hi_fall vref_hi_fall clk q_hi_fall qb_hi_fall vdd 0 comparator
xstill vin_still vref_still clk q_still qb_still vdd 0 comparator

* LOGIC INPUT STAND-INS
cq_lo_rise q_lo_rise 0 5f
cqb_lo_rise qb_lo_rise 0 5f
cq_lo_fall q_lo_fall 0 5f
cqb_lo_fall qb_lo_fall 0 5f
cq_hi_rise q_hi_rise 0 5f
cqb_hi_rise qb_hi_rise 0 5f
cq_hi_fall q_hi_fall 0 5f
cqb_hi_fall qb_hi_fall 0 5f
cq_still q_still 0 5f
cqb_still qb_still 0 5f

.ic v(q_lo_rise)=0 v(qb_lo_rise)={vdd} v(q_lo_fall)={vdd} v(qb_lo_fall)=0
.ic v(q_hi_rise)=0 v(qb_hi_rise)={vdd} v(q_hi_fall)={vdd} v(qb_hi_fall)=0

.control
set num_threads=1
save v(clk) v(vdd) v(in_lo_rise_src) v(in_lo_fall_src) v(in_hi_rise_src) v(in_hi_fall_src)
save v(q_lo_rise) v(q_lo_fall) v(q_hi_rise) v(q_hi_fall) v(xlo_rise.vinf) v(xstill.vinf)
tran 200p 0.52u
let half = mean(v(vdd)) / 2

* TRIP POINTS
* Each ramp is read at its source when q flips, because the pin carries kickback.
let q_lo_rise_start = -1
let q_lo_fall_start = -1
let q_hi_rise_start = -1
let q_hi_fall_start = -1
meas tran q_lo_rise_start find v(q_lo_rise) at=$&start
meas tran q_lo_fall_start find v(q_lo_fall) at=$&start
meas tran q_hi_rise_start find v(q_hi_rise) at=$&start
meas tran q_hi_fall_start find v(q_hi_fall) at=$&start
if q_lo_rise_start > half or q_hi_rise_start > half or q_lo_fall_start < half or q_hi_fall_start < half
  echo "error: a comparator had flipped before its ramp began"
end

let t_lo_rise = -1
let t_lo_fall = -1
let t_hi_rise = -1
let t_hi_fall = -1
meas tran t_lo_rise when v(q_lo_rise)=$&half rise=1 td=$&start
meas tran t_lo_fall when v(q_lo_fall)=$&half fall=1 td=$&start
meas tran t_hi_rise when v(q_hi_rise)=$&half rise=1 td=$&start
meas tran t_hi_fall when v(q_hi_fall)=$&half fall=1 td=$&start
let level_lo_rise = -1
let level_lo_fall = -1
let level_hi_rise = -1
let level_hi_fall = -1
meas tran level_lo_rise find v(in_lo_rise_src) at=$&t_lo_rise
meas tran level_lo_fall find v(in_lo_fall_src) at=$&t_lo_fall
meas tran level_hi_rise find v(in_hi_rise_src) at=$&t_hi_rise
meas tran level_hi_fall find v(in_hi_fall_src) at=$&t_hi_fall

* FILTER TIME CONSTANT
* Kickback puts about 100 mV peak to peak on the filter node, which hides the 63 percent
* crossing. The response is taken against xstill, which sees nearly the same kickback, and the
* time constant is the area between the response and its final level over nine clock periods,
* which equals the time to 63 percent for a single RC.
let response = v(xlo_rise.vinf) - v(xstill.vinf)
let before_from = t_step - period
let after_from = start - period
let level_before = 0
let level_after = 0
meas tran level_before avg response from=$&before_from to=$&t_step
meas tran level_after avg response from=$&after_from to=$&start
let deficit = level_after - response
let area = 0
meas tran area integ deficit from=$&t_step to=$&t_area
let step_size = level_after - level_before
let tau = area / step_size
if step_size < 9m or step_size > 11m
  echo "error: the filter node stepped by $&step_size V"
end

echo "trip_lo_rise = $&level_lo_rise"
echo "trip_lo_fall = $&level_lo_fall"
echo "trip_hi_rise = $&level_hi_rise"
echo "trip_hi_fall = $&level_hi_fall"
echo "tau_filter = $&tau"
.endc
.end
