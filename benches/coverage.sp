VCO frequency coverage and pushing at both band ends

.param vlo=0.37

* SUPPLY
Vrail vdd_src 0 {vdd}
Rrail vdd_src vdd 0.5
Vss vss 0 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vref vref_src 0 0.345
Rref vref_src vref 1k
Cref vref 0 5p
Vlo vlo_src 0 {vlo}
Vstep vlo_src vlo_step 0
Rlo vlo_step vlo 0.2

* BAND CODE
Rband0 band_src0 band0 1k
Rband1 band_src1 band1 1k
Rband2 band_src2 band2 1k
Rband3 band_src3 band3 1k
Rband4 band_src4 band4 1k
Vband0 band_src0 0 {vdd}
Vband1 band_src1 0 {vdd}
Vband2 band_src2 0 {vdd}
Vband3 band_src3 0 {vdd}
Vband4 band_src4 0 {vdd}

* VCO
Xtank lo_p lo_n vlo tank
Xcore lo_p lo_n band0 band1 band2 band3 band4 en vref vdd vss vco_core
Xbuffer lo_p lo_n clk en en vdd vss lo_buffer
Cdiv clk 0 10f
Cnext_p lo_p 0 20f
Cnext_n lo_n 0 20f

* KICK
* lo_p is pulled low for 150 ps so that the pair starts in the large-signal
* regime, as the startup block does in the macro.
Vkick kick_src 0 pulse(0 {vdd} 0.2n 50p 50p 150p 100n)
Rkick kick_src kick 50
Xkick lo_p kick vss vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1

.include $ROOT/spice/tank.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(lo_p) v(lo_n) v(xcore.gate_p) v(xcore.gate_n) v(xcore.gate_b0) v(xcore.gate_b1) v(xcore.gate_b2) v(xcore.gate_b3) v(xcore.gate_b4) v(xcore.sw_p0) v(xcore.sw_n0) v(xcore.sw_p1) v(xcore.sw_n1) v(xcore.sw_p2) v(xcore.sw_n2) v(xcore.sw_p3) v(xcore.sw_n3) v(xcore.sw_p4) v(xcore.sw_n4)
set filetype=binary
let f = vector(4)
let fail = 0
let run = 0

* The band sources start at the rail (code 31) and drop to code 0 after two runs.
foreach code 31 0
  if $code = 0
    alter Vband0 dc = 0
    alter Vband1 dc = 0
    alter Vband2 dc = 0
    alter Vband3 dc = 0
    alter Vband4 dc = 0
  end
  foreach step 0 0.02
    alter Vstep dc = -$step
    tran 2p 18n 0 2p
    if $step = 0
      write cov_raw_$code
    end
    let vd = v(lo_p) - v(lo_n)
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=7n
    meas tran t_last when vd=0 rise=21 td=7n
    set t_first_value = "$&t_first"
    set t_last_value = "$&t_last"
    setplot const
    if $t_last_value > $t_first_value
      let f[run] = 20 / ($t_last_value - $t_first_value)
    else
      let fail = fail + 1
    end
    let run = run + 1
    destroy all
  end
end

let fl = f[0] / 1e9
let fh = f[2] / 1e9
let push_low = (f[1] - f[0]) / 0.02 / 1e6
let push_high = (f[3] - f[2]) / 0.02 / 1e6
let push = abs(push_low)
if abs(push_high) > push
  let push = abs(push_high)
end
echo "f_low_ghz = $&fl"
echo "f_high_ghz = $&fh"
echo "pushing_mhz_per_v = $&push"
echo "pushing_low_band_mhz_per_v = $&push_low"
echo "pushing_high_band_mhz_per_v = $&push_high"
echo "failed_measures = $&fail"
.endc
.end
