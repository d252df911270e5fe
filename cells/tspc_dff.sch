v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock device on the rail side, so
n1 is already high when d falls} 60 -360 0 0 0.2 0.2 {}
T {pulls a up within the
low phase at 3.6 GHz, ss 1.0 V} 60 -215 0 0 0.2 0.2 {}
T {sets a low as soon as d rises} 60 -30 0 0 0.2 0.2 {}
T {precharges b in the low phase,
this sets the top speed at slow_cold} 300 -360 0 0 0.2 0.2 {}
T {evaluate, clocked
device at the foot} 300 -150 0 0 0.2 0.2 {}
T {lifts qn within
the high phase} 540 -245 0 0 0.2 0.2 {}
T {holds qn high, so q rests
low, while en is low} 700 -245 0 0 0.2 0.2 {}
T {pull qn down within
the high phase} 560 -60 0 0 0.2 0.2 {}
T {drives the other flip-flop
and one output buffer} 940 -245 0 0 0.2 0.2 {}
T {With these sizes a Johnson ring of two divides correctly up to 4.1 GHz at
slow_cold and 4.3 GHz at slow_hot. The clock input is 12.7 um of gate.} -260 380 0 0 0.25 0.25 {}
N -280 -400 20 -400 {lab=vdd}
N 20 -400 260 -400 {lab=vdd}
N 260 -400 520 -400 {lab=vdd}
N 520 -400 680 -400 {lab=vdd}
N 680 -400 900 -400 {lab=vdd}
N 900 -400 1100 -400 {lab=vdd}
N -280 300 20 300 {lab=vss}
N 20 300 260 300 {lab=vss}
N 260 300 520 300 {lab=vss}
N 520 300 900 300 {lab=vss}
N 900 300 1100 300 {lab=vss}
N 20 -330 20 -360 {lab=vdd}
N 20 -360 20 -400 {lab=vdd}
N 20 -300 50 -300 {lab=vdd}
N 50 -300 50 -360 {lab=vdd}
N 20 -360 50 -360 {lab=vdd}
N 20 -270 20 -210 {lab=n1}
N 20 -180 50 -180 {lab=vdd}
N 50 -180 50 -300 {lab=vdd}
N 20 -150 20 -100 {lab=a}
N 20 -100 20 -70 {lab=a}
N 20 -10 20 20 {lab=vss}
N 20 20 20 300 {lab=vss}
N 20 -40 50 -40 {lab=vss}
N 50 -40 50 20 {lab=vss}
N 20 20 50 20 {lab=vss}
N -280 -110 -60 -110 {lab=d}
N -20 -180 -60 -180 {lab=d}
N -60 -180 -60 -110 {lab=d}
N -60 -110 -60 -40 {lab=d}
N -60 -40 -20 -40 {lab=d}
N 20 -100 220 -100 {lab=a}
N 260 -330 260 -360 {lab=vdd}
N 260 -360 260 -400 {lab=vdd}
N 260 -300 290 -300 {lab=vdd}
N 290 -300 290 -360 {lab=vdd}
N 260 -360 290 -360 {lab=vdd}
N 260 -270 260 -200 {lab=b}
N 260 -200 260 -130 {lab=b}
N 260 -70 260 -30 {lab=n2}
N 260 30 260 60 {lab=vss}
N 260 60 260 300 {lab=vss}
N 260 -100 290 -100 {lab=vss}
N 290 -100 290 0 {lab=vss}
N 260 0 290 0 {lab=vss}
N 290 0 290 60 {lab=vss}
N 260 60 290 60 {lab=vss}
N 260 -200 440 -200 {lab=b}
N 440 -300 440 -200 {lab=b}
N 440 -200 440 0 {lab=b}
N 440 -300 480 -300 {lab=b}
N 440 0 480 0 {lab=b}
N 520 -330 520 -360 {lab=vdd}
N 520 -360 520 -400 {lab=vdd}
N 520 -300 550 -300 {lab=vdd}
N 550 -300 550 -360 {lab=vdd}
N 520 -360 550 -360 {lab=vdd}
N 680 -330 680 -360 {lab=vdd}
N 680 -360 680 -400 {lab=vdd}
N 680 -300 710 -300 {lab=vdd}
N 710 -300 710 -360 {lab=vdd}
N 680 -360 710 -360 {lab=vdd}
N 520 -270 520 -200 {lab=qn}
N 520 -200 520 -130 {lab=qn}
N 680 -270 680 -200 {lab=qn}
N 520 -200 680 -200 {lab=qn}
N 680 -200 780 -200 {lab=qn}
N 780 -200 840 -200 {lab=qn}
N 780 -200 780 200 {lab=qn}
N 780 200 1060 200 {lab=qn}
N 520 -70 520 -30 {lab=n3}
N 520 30 520 60 {lab=vss}
N 520 60 520 300 {lab=vss}
N 520 -100 550 -100 {lab=vss}
N 550 -100 550 0 {lab=vss}
N 520 0 550 0 {lab=vss}
N 550 0 550 60 {lab=vss}
N 520 60 550 60 {lab=vss}
N 460 -100 480 -100 {lab=clk}
N 840 -300 860 -300 {lab=qn}
N 840 -300 840 -200 {lab=qn}
N 840 -200 840 -100 {lab=qn}
N 840 -100 860 -100 {lab=qn}
N 900 -330 900 -360 {lab=vdd}
N 900 -360 900 -400 {lab=vdd}
N 900 -300 930 -300 {lab=vdd}
N 930 -300 930 -360 {lab=vdd}
N 900 -360 930 -360 {lab=vdd}
N 900 -270 900 -200 {lab=q}
N 900 -200 900 -130 {lab=q}
N 900 -200 1060 -200 {lab=q}
N 900 -70 900 -40 {lab=vss}
N 900 -40 900 300 {lab=vss}
N 900 -100 930 -100 {lab=vss}
N 930 -100 930 -40 {lab=vss}
N 900 -40 930 -40 {lab=vss}
N -40 -300 -20 -300 {lab=clk}
N 200 -300 220 -300 {lab=clk}
N 200 0 220 0 {lab=clk}
N 620 -300 640 -300 {lab=en}
C {devices/ipin.sym} -280 -50 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -280 -110 0 0 {name=p2 lab=d}
C {devices/opin.sym} 1060 -200 0 0 {name=p3 lab=q}
C {devices/opin.sym} 1060 200 0 0 {name=p4 lab=qn}
C {devices/ipin.sym} -280 100 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -280 -400 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -280 300 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MN3 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MP4 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP7 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l4 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l5 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=MP10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=MN11 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 120 -100 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 360 -200 0 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_wire.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 260 -50 0 1 {name=l9 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 520 -50 0 1 {name=l10 sig_type=std_logic lab=n3}
