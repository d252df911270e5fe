v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Filtered PMOS-input StrongARM with NAND SR latch} 200 20 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 100 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} 60 140 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} 60 180 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 60 220 0 0 {name=p4 lab=q}
C {devices/opin.sym} 60 260 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} 60 300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 340 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1
w=1.0e-6
l=3.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=vinf}
T {1 kohm with C1 gives 96 MHz} 220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 200 0 0 {name=C1 model=cap_cmim w=32.5e-6 l=32.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l3 sig_type=std_logic lab=vinf}
C {devices/lab_pin.sym} 460 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1.6 pF keeps kickback near 20 mV} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R2
w=1.0e-6
l=3.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 170 0 0 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 720 230 0 0 {name=l6 sig_type=std_logic lab=vreff}
T {same as R1 so kickback is common mode} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 200 0 0 {name=C2 model=cap_cmim w=32.5e-6 l=32.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l7 sig_type=std_logic lab=vreff}
C {devices/lab_pin.sym} 980 230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {same as C1} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MPC
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives tail and resets, 3x core} 1270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNC
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clock inverter} 1530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=MPT
l=0.13u
w=24.0u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 450 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 420 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 220 390 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 420 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {tail switch, 3x core} 230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 420 0 0 {name=MP1
l=0.6u
w=48.0u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 450 0 0 {name=l21 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 440 420 0 0 {name=l22 sig_type=std_logic lab=vinf}
C {devices/lab_pin.sym} 480 390 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 420 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {input pair, 28.8 um2 for 0.6 mV sigma} 490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 420 0 0 {name=MP2
l=0.6u
w=48.0u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 450 0 0 {name=l25 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 700 420 0 0 {name=l26 sig_type=std_logic lab=vreff}
C {devices/lab_pin.sym} 740 390 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 420 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {input pair, own instance for mismatch} 750 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 420 0 0 {name=MP3
l=0.2u
w=9.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 960 420 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l31 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {latch pmos, 1.8 um2, short for speed} 1010 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 420 0 0 {name=MP4
l=0.2u
w=9.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1260 390 0 0 {name=l35 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {latch pmos} 1270 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MN5
l=0.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 390 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l40 sig_type=std_logic lab=vss}
T {latch nmos, long so its mismatch counts less} 1530 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MN6
l=0.5u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 640 0 0 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 670 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l44 sig_type=std_logic lab=vss}
T {latch nmos} 230 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 640 0 0 {name=MN7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 610 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 640 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 480 670 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {reset, 3x core} 490 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MN8
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 610 0 0 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 640 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 740 670 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {reset} 750 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 640 0 0 {name=MN9
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l53 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 960 640 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l56 sig_type=std_logic lab=vss}
T {reset} 1010 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 640 0 0 {name=MN10
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 610 0 0 {name=l57 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l58 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {reset} 1270 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=MP11
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l61 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l62 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {isolates latch from SR} 1530 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MN11
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 830 0 0 {name=l65 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 180 860 0 0 {name=l66 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 890 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 860 0 0 {name=l68 sig_type=std_logic lab=vss}
T {isolates latch from SR, wider nmos for speed} 230 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 860 0 0 {name=MP12
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 890 0 0 {name=l69 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 440 860 0 0 {name=l70 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 830 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 860 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {matches MP11} 490 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 860 0 0 {name=MN12
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 830 0 0 {name=l73 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 700 860 0 0 {name=l74 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 890 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 860 0 0 {name=l76 sig_type=std_logic lab=vss}
T {matches MN11} 750 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 860 0 0 {name=MP13
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 890 0 0 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 960 860 0 0 {name=l78 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 860 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {nand q} 1010 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 860 0 0 {name=MP14
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 890 0 0 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l82 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 860 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {nand q} 1270 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 860 0 0 {name=MN13
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1480 860 0 0 {name=l86 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l87 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1520 860 0 0 {name=l88 sig_type=std_logic lab=vss}
T {stack of two} 1530 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1080 0 0 {name=MN14
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l89 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l90 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l92 sig_type=std_logic lab=vss}
T {stack of two} 230 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1080 0 0 {name=MP15
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1110 0 0 {name=l93 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 1080 0 0 {name=l94 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 480 1050 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1080 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {nand qb} 490 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1080 0 0 {name=MP16
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1110 0 0 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 700 1080 0 0 {name=l98 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1080 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {nand qb} 750 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1080 0 0 {name=MN15
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1050 0 0 {name=l101 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 960 1080 0 0 {name=l102 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1000 1110 0 0 {name=l103 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=l104 sig_type=std_logic lab=vss}
T {stack of two} 1010 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1080 0 0 {name=MN16
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1050 0 0 {name=l105 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l106 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1260 1110 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1080 0 0 {name=l108 sig_type=std_logic lab=vss}
T {stack of two} 1270 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1080 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 1050 0 0 {name=l109 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1500 1110 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire estimate 3f} 1520 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l111 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire estimate 2f} 220 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1300 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 460 1270 0 0 {name=l113 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire estimate 2f} 480 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1300 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l115 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire estimate 2f} 740 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1300 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 980 1270 0 0 {name=l117 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 1330 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire estimate 2f} 1000 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1300 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1240 1270 0 0 {name=l119 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1240 1330 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire estimate 3f} 1260 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1300 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l121 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire estimate 2f} 1520 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1520 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 1490 0 0 {name=l123 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 200 1550 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire estimate 2f} 220 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1520 0 0 {name=C3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1490 0 0 {name=l125 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 460 1550 0 0 {name=l126 sig_type=std_logic lab=vss}
T {30 fF lengthens integration, more gain before the latch} 480 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1520 0 0 {name=C4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1490 0 0 {name=l127 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 720 1550 0 0 {name=l128 sig_type=std_logic lab=vss}
T {same as C3} 740 1560 0 0 0.2 0.2 {}
