v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2, qn feeds back to the input stage} 200 20 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 100 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 60 140 0 0 {name=p2 lab=q}
C {devices/iopin.sym} 60 180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 220 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input stage, feedback from qn} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=MP2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 230 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 480 170 0 0 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {clock load, about 1 fF/um} 490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 170 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {discharges a while clk high} 750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=MP4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge b in half a period} 1010 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MN5
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {stacked evaluate, 3.4 GHz at ss 1.0 V} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN6
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {stacked evaluate} 1530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=MP7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 450 0 0 {name=l25 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 180 420 0 0 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 390 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 420 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pulls qn up, drives 3 gates} 230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 420 0 0 {name=MN8
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 390 0 0 {name=l29 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 440 420 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 480 450 0 0 {name=l31 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 480 420 0 0 {name=l32 sig_type=std_logic lab=vss}
T {stacked pull-down} 490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 420 0 0 {name=MN9
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 390 0 0 {name=l33 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 700 420 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 740 450 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 420 0 0 {name=l36 sig_type=std_logic lab=vss}
T {stacked pull-down} 750 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 420 0 0 {name=MP10
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 960 420 0 0 {name=l38 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {output buffer for 30 fF} 1010 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 420 0 0 {name=MN11
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 390 0 0 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l42 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l44 sig_type=std_logic lab=vss}
T {output buffer} 1270 460 0 0 0.2 0.2 {}
