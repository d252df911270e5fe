v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CFLY 0.67 pF, a quarter of the
half-LSB unit, bottom plate on bot} 400 -10 0 0 0.2 0.2 {}
T {bottom plate, 1 percent of CFLY} 20 110 0 0 0.2 0.2 {}
T {wire estimate, top plate strap} 20 -40 0 0 0.2 0.2 {}
T {S1, PMOS width for R_full at slow_hot} 380 -390 0 0 0.2 0.2 {}
T {S2, bootstrapped, R_full at slow_hot} 620 -290 0 0 0.2 0.2 {}
T {S3, wider for its weaker
boost at slow_cold} 620 345 0 0 0.2 0.2 {}
T {S4, full rail drive from ground} 380 400 0 0 0.2 0.2 {}
T {S2 boost, about
10 times its gate} -440 -105 0 0 0.2 0.2 {}
T {holds g2 at vlo,
only refills leakage} -60 -380 0 0 0.2 0.2 {}
T {wire estimate, S2 gate} 330 -195 0 0 0.2 0.2 {}
T {S3 boost, covers the g3 charge sharing,
scaled with S3} -440 315 0 0 0.2 0.2 {}
T {refills the S3 gate charge
in half a period} -300 90 0 0 0.2 0.2 {}
T {passes the boost,
own well on b3} 130 190 0 0 0.2 0.2 {}
T {holds S3 off at 0 V} 90 400 0 0 0.2 0.2 {}
T {wire estimate, S3 gate} 330 285 0 0 0.2 0.2 {}
T {wire estimates, local phase straps} -860 -400 0 0 0.2 0.2 {}
T {CFLY is half of the two-phase cell, so the four cells of a module hold
the old flying capacitance. The switches and their boost circuits are
three quarters of the two-phase cell (1.5 times half), so that the full
converter reaches about 11 ohm at the 1.0 V rail, which the VCO current
at the slow corners (about 9.5 mA at band 31) needs.} -880 520 0 0 0.25 0.25 {}
N -900 -480 300 -480 {lab=vdd}
N 300 -480 920 -480 {lab=vdd}
N -900 480 60 480 {lab=vss}
N 60 480 300 480 {lab=vss}
N 300 480 920 480 {lab=vss}
N 300 -390 300 -420 {lab=vdd}
N 300 -420 300 -480 {lab=vdd}
N 300 -360 330 -360 {lab=vdd}
N 330 -360 330 -420 {lab=vdd}
N 300 -420 330 -420 {lab=vdd}
N 220 -360 260 -360 {lab=chg_n}
N 300 -330 300 -240 {lab=top}
N 300 -240 300 -90 {lab=top}
N 300 -90 300 -30 {lab=top}
N 180 -90 300 -90 {lab=top}
N 300 -240 580 -240 {lab=top}
N 300 30 300 90 {lab=bot}
N 300 90 300 240 {lab=bot}
N 300 240 300 330 {lab=bot}
N 180 90 300 90 {lab=bot}
N 300 240 580 240 {lab=bot}
N 300 390 300 420 {lab=vss}
N 300 420 300 480 {lab=vss}
N 300 360 330 360 {lab=vss}
N 330 360 330 420 {lab=vss}
N 300 420 330 420 {lab=vss}
N 220 360 260 360 {lab=dis}
N 580 -210 680 -210 {lab=vss}
N 580 270 680 270 {lab=vss}
N 580 -180 580 -150 {lab=vlo}
N 580 -150 800 -150 {lab=vlo}
N 800 -150 800 0 {lab=vlo}
N 800 0 800 330 {lab=vlo}
N 580 300 580 330 {lab=vlo}
N 580 330 800 330 {lab=vlo}
N 800 0 920 0 {lab=vlo}
N -460 -210 -100 -210 {lab=g2}
N -100 -210 480 -210 {lab=g2}
N 480 -210 540 -210 {lab=g2}
N -100 -240 -10 -240 {lab=vss}
N -900 -240 -780 -240 {lab=dis_n}
N -780 -240 -140 -240 {lab=dis_n}
N -900 -120 -720 -120 {lab=dis}
N -720 -120 -460 -120 {lab=dis}
N -460 -150 -460 -120 {lab=dis}
N -460 210 -100 210 {lab=b3}
N -100 210 60 210 {lab=b3}
N 60 210 80 210 {lab=b3}
N 60 240 80 240 {lab=b3}
N 80 240 80 210 {lab=b3}
N -100 180 -10 180 {lab=vss}
N -460 270 -460 300 {lab=chg}
N -900 300 -720 300 {lab=chg}
N -720 300 -460 300 {lab=chg}
N 60 270 60 300 {lab=g3}
N 60 270 480 270 {lab=g3}
N 480 270 540 270 {lab=g3}
N 60 330 80 330 {lab=vss}
N 80 330 80 390 {lab=vss}
N 60 360 60 390 {lab=vss}
N 60 390 60 480 {lab=vss}
N 60 390 80 390 {lab=vss}
N -900 420 -780 420 {lab=chg_n}
N -780 420 -180 420 {lab=chg_n}
N -180 420 0 420 {lab=chg_n}
N -180 420 -180 180 {lab=chg_n}
N -180 180 -140 180 {lab=chg_n}
N 0 420 0 330 {lab=chg_n}
N 0 330 0 240 {lab=chg_n}
N 0 330 20 330 {lab=chg_n}
N 0 240 20 240 {lab=chg_n}
C {devices/iopin.sym} -900 -480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 480 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 920 0 0 0 {name=p3 lab=vlo}
C {devices/ipin.sym} -900 300 0 0 {name=p4 lab=chg}
C {devices/ipin.sym} -900 420 0 0 {name=p5 lab=chg_n}
C {devices/ipin.sym} -900 -120 0 0 {name=p6 lab=dis}
C {devices/ipin.sym} -900 -240 0 0 {name=p7 lab=dis_n}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CFLY model=cap_cmim w=21.07u l=21.07u m=1 spiceprefix=X}
C {devices/capa.sym} 180 120 0 0 {name=CBOT m=1 value=6.65f}
C {devices/lab_pin.sym} 180 150 3 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 180 -60 0 0 {name=CTOP m=1 value=2f}
C {devices/lab_pin.sym} 180 -30 3 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -360 0 0 {name=MS1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l3 sig_type=std_logic lab=chg_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -210 0 0 {name=MS2 l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -210 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 270 0 0 {name=MS3 l=0.13u w=5.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 270 2 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 360 0 0 {name=MS4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 360 0 0 {name=l6 sig_type=std_logic lab=dis}
C {sg13g2_pr/cap_cmim.sym} -460 -180 0 0 {name=CB2 model=cap_cmim w=6.93u l=6.93u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -240 2 1 {name=MC2 l=0.13u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -310 3 0 {name=l7 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} -10 -240 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 -180 0 0 {name=CG2 m=1 value=0.5f}
C {devices/lab_pin.sym} 480 -150 3 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -460 240 0 0 {name=CB3 model=cap_cmim w=12.25u l=12.25u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 180 2 1 {name=MC3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 110 3 0 {name=l10 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} -10 180 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 240 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 330 0 0 {name=MN3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 480 300 0 0 {name=CG3 m=1 value=0.5f}
C {devices/lab_pin.sym} 480 330 3 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/capa.sym} -720 270 2 0 {name=CWCHG m=1 value=1f}
C {devices/lab_pin.sym} -720 240 1 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/capa.sym} -780 390 2 0 {name=CWCHGN m=1 value=1f}
C {devices/lab_pin.sym} -780 360 1 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/capa.sym} -720 -90 0 0 {name=CWDIS m=1 value=1f}
C {devices/lab_pin.sym} -720 -60 3 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/capa.sym} -780 -270 2 0 {name=CWDISN m=1 value=1f}
C {devices/lab_pin.sym} -780 -300 1 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 460 -240 0 0 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_wire.sym} 460 240 0 0 {name=l18 sig_type=std_logic lab=bot}
C {devices/lab_wire.sym} 400 -210 0 0 {name=l19 sig_type=std_logic lab=g2}
C {devices/lab_wire.sym} 400 270 0 0 {name=l20 sig_type=std_logic lab=g3}
C {devices/lab_wire.sym} -300 210 0 0 {name=l21 sig_type=std_logic lab=b3}
N -100 -270 -100 -310 {lab=vlo}
N -100 150 -100 110 {lab=vlo}
