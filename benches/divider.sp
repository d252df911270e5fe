* Divider chain: LO buffer and four tspc_div2 stages

.param fin=3.43e9
.param frun={fin}
.option method=gear reltol=1e-4

* RAILS
* Chain a is the one measured for power. Chain b starts from the opposite state.
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* LO STAND-IN
va lo_a_src 0 sin({vdd/2} {vdd/2} {frun})
ra lo_a_src lo_a 50
vb lo_b_src 0 sin({vdd/2} {vdd/2} {frun})
rb lo_b_src lo_b 50

* LO BUFFER
xbpa ck_a lo_a vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xbna ck_a lo_a 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xbpb ck_b lo_b vddb vddb sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xbnb ck_b lo_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* CHAIN A
xa1 ck_a qa1 vdda 0 tspc_div2
xa2 qa1 qa2 vdda 0 tspc_div2
xa3 qa2 qa3 vdda 0 tspc_div2
xa4 qa3 qa4 vdda 0 tspc_div2
cphase_a qa2 0 30f
clogic_a qa4 0 20f

* CHAIN B
xb1 ck_b qb1 vddb 0 tspc_div2
xb2 qb1 qb2 vddb 0 tspc_div2
xb3 qb2 qb3 vddb 0 tspc_div2
xb4 qb3 qb4 vddb 0 tspc_div2
cphase_b qb2 0 30f
clogic_b qb4 0 20f

* START STATES
.ic v(xa1.qn)=0 v(xa1.a)=0 v(xa1.b)=0 v(xa2.qn)=0 v(xa2.a)=0 v(xa2.b)=0
.ic v(xa3.qn)=0 v(xa3.a)=0 v(xa3.b)=0 v(xa4.qn)=0 v(xa4.a)=0 v(xa4.b)=0
.ic v(xb1.qn)={vdd} v(xb1.a)={vdd} v(xb1.b)={vdd} v(xb2.qn)={vdd} v(xb2.a)={vdd} v(xb2.b)={vdd}
.ic v(xb3.qn)={vdd} v(xb3.a)={vdd} v(xb3.b)={vdd} v(xb4.qn)={vdd} v(xb4.a)={vdd} v(xb4.b)={vdd}

.control
set num_threads=1
save vdda ck_a qa1 qa2 qa3 qa4 ck_b qb1 qb2 qb3 qb4 i(vdda)

* SPEED RUN AT FIN
tran 4p 30n
let half = mean(v(vdda)) / 2
compose cycles values 64 32 16 8 4
let freq = vector(10) * 0
let index = 0
let found = 1
foreach node ck_a qa1 qa2 qa3 qa4 ck_b qb1 qb2 qb3 qb4
  let count = cycles[index % 5]
  let last = count + 1
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v($node)=$&half rise=1 td=3n
  meas tran tlast when v($node)=$&half rise=$&last td=3n
  if tlast > tfirst and tfirst > 0
    let freq[index] = count / (tlast - tfirst)
  else
    let found = 0
  end
  let index = index + 1
end

* EXACT DIVISION
* Each stage is timed over the same 64 input cycles, so one lost or extra edge moves its ratio by 1.6 percent.
let div_ok = found
let stage = 1
while stage < 5
  let ratio_a = freq[0] / freq[stage] / 2^stage
  let ratio_b = freq[5] / freq[stage + 5] / 2^stage
  if abs(ratio_a - 1) > 0.002 or abs(ratio_b - 1) > 0.002
    let div_ok = 0
  end
  let stage = stage + 1
end
let f_in_ghz = freq[0] / 1e9
let f_out1_ghz = freq[1] / 1e9
let f_out2_ghz = freq[2] / 1e9
let f_out3_ghz = freq[3] / 1e9
let f_out4_ghz = freq[4] / 1e9
let f_out4_b_ghz = freq[9] / 1e9
echo "f_in_ghz = $&f_in_ghz"
echo "f_out1_ghz = $&f_out1_ghz"
echo "f_out2_ghz = $&f_out2_ghz"
echo "f_out3_ghz = $&f_out3_ghz"
echo "f_out4_ghz = $&f_out4_ghz"
echo "f_out4_b_ghz = $&f_out4_b_ghz"
echo "div_ok = $&div_ok"

* POWER RUN AT 2.44 GHZ
* 80 input cycles after 5 ns, exactly five periods of the last stage
alterparam frun=2.44e9
reset
tran 4p 38n
let irail = -1
meas tran irail avg i(vdda) from=5n to=37.787n
let p_rail_mw = -irail * mean(v(vdda)) * 1e3
echo "p_rail_mw = $&p_rail_mw"
quit
.endc
.end
