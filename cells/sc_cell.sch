v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -240 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=vlo}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=chg}
C {devices/ipin.sym} -300 -360 0 0 {name=p5 lab=chg_n}
C {devices/ipin.sym} -300 -400 0 0 {name=p6 lab=dis}
C {devices/ipin.sym} -300 -440 0 0 {name=p7 lab=dis_n}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=CFLY model=cap_cmim w=29.8u l=29.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l2 sig_type=std_logic lab=bot}
T {1.33 pF, one phase of the half-LSB unit, bottom plate on bot} 160 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 -200 0 0 {name=CBOT m=1 value=13.3f}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l3 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l4 sig_type=std_logic lab=vss}
T {wire estimate, bottom plate 1 percent of CFLY} 420 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 -200 0 0 {name=CTOP m=1 value=4f}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l6 sig_type=std_logic lab=vss}
T {wire estimate, top plate strap} 680 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MS1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l8 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {S1, PMOS width for R_full at slow_hot} 940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -200 0 0 {name=MS2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -230 0 0 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l12 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1160 -170 0 0 {name=l13 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {S2, bootstrapped, R_full at slow_hot} 1200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MS3 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l15 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l16 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l17 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {S3, wider for its weaker boost at slow_cold} 1460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -200 0 0 {name=MS4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -230 0 0 {name=l19 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l20 sig_type=std_logic lab=dis}
C {devices/lab_pin.sym} 1680 -170 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {S4, full rail drive from ground} 1720 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -200 0 0 {name=CB2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l23 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l24 sig_type=std_logic lab=dis}
T {S2 boost, about 10 times its gate} 1980 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l25 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l26 sig_type=std_logic lab=dis_n}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l27 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {holds g2 at vlo, only refills leakage} 160 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 -400 0 0 {name=CG2 m=1 value=1f}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l29 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 360 -370 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate, S2 gate} 420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -400 0 0 {name=CB3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l31 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l32 sig_type=std_logic lab=chg}
T {S3 boost, covers the g3 charge sharing} 680 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -400 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l33 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l34 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l35 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {refills the S3 gate charge in half a period} 940 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -400 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -370 0 0 {name=l37 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l38 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 1160 -430 0 0 {name=l39 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l40 sig_type=std_logic lab=b3}
T {passes the boost, own well on b3} 1200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l41 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l42 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {holds S3 off at 0 V} 1460 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1660 -400 0 0 {name=CG3 m=1 value=1f}
C {devices/lab_pin.sym} 1660 -430 0 0 {name=l45 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1660 -370 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire estimate, S3 gate} 1720 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 -400 0 0 {name=CWCHG m=1 value=2f}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l47 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate, local phase strap} 1980 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 -600 0 0 {name=CWCHGN m=1 value=2f}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l49 sig_type=std_logic lab=chg_n}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate, local phase strap} 160 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 -600 0 0 {name=CWDIS m=1 value=2f}
C {devices/lab_pin.sym} 360 -630 0 0 {name=l51 sig_type=std_logic lab=dis}
C {devices/lab_pin.sym} 360 -570 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate, local phase strap} 420 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 -600 0 0 {name=CWDISN m=1 value=2f}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l53 sig_type=std_logic lab=dis_n}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate, local phase strap} 680 -560 0 0 0.2 0.2 {}
