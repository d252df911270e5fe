v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NAND of phase and en, 0.5 um, light load on the phase bus.
en low holds p1 low and p1n high, so the module's switches stay open} -200 -690 0 0 0.2 0.2 {}
T {taper 2.25/1.1 um} 340 -610 0 0 0.2 0.2 {}
T {6/3 um, p1n drives S1
and the S3 boost switches} 540 -640 0 0 0.2 0.2 {}
T {6/3 um, p1 drives the S3
boost capacitor, and S4 and
the S2 boost of the other cell} 740 -660 0 0 0.2 0.2 {}
T {wire estimates} 870 -330 0 0 0.2 0.2 {}
T {Sizes are per half-LSB unit. The module
instantiates the driver with m equal to its
weight. The last three stages are about the
size of the two-phase driver's, because the
switches they drive are three quarters of the
two-phase cell. The lower half is the
same chain mirrored, for ph2.} 1020 -300 0 0 0.25 0.25 {}
N -200 -700 20 -700 {lab=vdd}
N 20 -700 140 -700 {lab=vdd}
N 140 -700 320 -700 {lab=vdd}
N 320 -700 520 -700 {lab=vdd}
N 520 -700 720 -700 {lab=vdd}
N 720 -700 1500 -700 {lab=vdd}
N -200 0 140 0 {lab=vss}
N 140 0 320 0 {lab=vss}
N 320 0 520 0 {lab=vss}
N 520 0 720 0 {lab=vss}
N 720 0 1500 0 {lab=vss}
N -260 -700 -200 -700 {lab=vdd}
N -260 -700 -260 700 {lab=vdd}
N -260 700 20 700 {lab=vdd}
N 140 700 320 700 {lab=vdd}
N 320 700 520 700 {lab=vdd}
N 520 700 720 700 {lab=vdd}
N 720 700 1500 700 {lab=vdd}
N 20 -580 20 -620 {lab=vdd}
N 20 -620 20 -700 {lab=vdd}
N 20 -550 50 -550 {lab=vdd}
N 50 -550 50 -620 {lab=vdd}
N 20 -620 50 -620 {lab=vdd}
N 140 -580 140 -620 {lab=vdd}
N 140 -620 140 -700 {lab=vdd}
N 140 -550 170 -550 {lab=vdd}
N 170 -550 170 -620 {lab=vdd}
N 140 -620 170 -620 {lab=vdd}
N 20 -520 20 -450 {lab=a1}
N 20 -450 140 -450 {lab=a1}
N 140 -520 140 -450 {lab=a1}
N 140 -450 140 -330 {lab=a1}
N 140 -270 140 -210 {lab=g1_mid}
N 140 -150 140 -80 {lab=vss}
N 140 -80 140 0 {lab=vss}
N 140 -300 170 -300 {lab=vss}
N 170 -300 170 -180 {lab=vss}
N 140 -180 170 -180 {lab=vss}
N 170 -180 170 -80 {lab=vss}
N 140 -80 170 -80 {lab=vss}
N -20 -550 -60 -550 {lab=en}
N -60 -550 -60 -180 {lab=en}
N -60 -180 -60 -100 {lab=en}
N -60 -100 -60 100 {lab=en}
N -60 100 -60 180 {lab=en}
N -60 180 -60 550 {lab=en}
N -60 -180 100 -180 {lab=en}
N -200 -100 -60 -100 {lab=en}
N -200 -400 80 -400 {lab=ph1}
N 100 -550 80 -550 {lab=ph1}
N 80 -550 80 -400 {lab=ph1}
N 80 -400 80 -300 {lab=ph1}
N 80 -300 100 -300 {lab=ph1}
N 140 -450 260 -450 {lab=a1}
N 280 -550 260 -550 {lab=a1}
N 260 -550 260 -450 {lab=a1}
N 260 -450 260 -180 {lab=a1}
N 260 -180 280 -180 {lab=a1}
N 320 -580 320 -620 {lab=vdd}
N 320 -620 320 -700 {lab=vdd}
N 320 -550 350 -550 {lab=vdd}
N 350 -550 350 -620 {lab=vdd}
N 320 -620 350 -620 {lab=vdd}
N 320 -520 320 -400 {lab=b1}
N 320 -400 320 -210 {lab=b1}
N 320 -150 320 -80 {lab=vss}
N 320 -80 320 0 {lab=vss}
N 320 -180 350 -180 {lab=vss}
N 350 -180 350 -80 {lab=vss}
N 320 -80 350 -80 {lab=vss}
N 320 -400 460 -400 {lab=b1}
N 480 -550 460 -550 {lab=b1}
N 460 -550 460 -400 {lab=b1}
N 460 -400 460 -180 {lab=b1}
N 460 -180 480 -180 {lab=b1}
N 520 -580 520 -620 {lab=vdd}
N 520 -620 520 -700 {lab=vdd}
N 520 -550 550 -550 {lab=vdd}
N 550 -550 550 -620 {lab=vdd}
N 520 -620 550 -620 {lab=vdd}
N 520 -520 520 -400 {lab=p1n}
N 520 -400 520 -210 {lab=p1n}
N 520 -150 520 -80 {lab=vss}
N 520 -80 520 0 {lab=vss}
N 520 -180 550 -180 {lab=vss}
N 550 -180 550 -80 {lab=vss}
N 520 -80 550 -80 {lab=vss}
N 520 -400 600 -400 {lab=p1n}
N 600 -400 660 -400 {lab=p1n}
N 600 -400 600 -100 {lab=p1n}
N 600 -100 800 -100 {lab=p1n}
N 800 -100 950 -100 {lab=p1n}
N 680 -550 660 -550 {lab=p1n}
N 660 -550 660 -400 {lab=p1n}
N 660 -400 660 -180 {lab=p1n}
N 660 -180 680 -180 {lab=p1n}
N 720 -580 720 -620 {lab=vdd}
N 720 -620 720 -700 {lab=vdd}
N 720 -550 750 -550 {lab=vdd}
N 750 -550 750 -620 {lab=vdd}
N 720 -620 750 -620 {lab=vdd}
N 720 -520 720 -400 {lab=p1}
N 720 -400 720 -210 {lab=p1}
N 720 -150 720 -80 {lab=vss}
N 720 -80 720 0 {lab=vss}
N 720 -180 750 -180 {lab=vss}
N 750 -180 750 -80 {lab=vss}
N 720 -80 750 -80 {lab=vss}
N 720 -400 860 -400 {lab=p1}
N 860 -400 950 -400 {lab=p1}
N 20 580 20 620 {lab=vdd}
N 20 620 20 700 {lab=vdd}
N 20 550 50 550 {lab=vdd}
N 50 550 50 620 {lab=vdd}
N 20 620 50 620 {lab=vdd}
N 140 580 140 620 {lab=vdd}
N 140 620 140 700 {lab=vdd}
N 140 550 170 550 {lab=vdd}
N 170 550 170 620 {lab=vdd}
N 140 620 170 620 {lab=vdd}
N 20 700 140 700 {lab=vdd}
N 20 520 20 450 {lab=a2}
N 20 450 140 450 {lab=a2}
N 140 520 140 450 {lab=a2}
N 140 450 140 330 {lab=a2}
N 140 270 140 210 {lab=g2_mid}
N 140 150 140 80 {lab=vss}
N 140 80 140 0 {lab=vss}
N 140 300 170 300 {lab=vss}
N 170 300 170 180 {lab=vss}
N 140 180 170 180 {lab=vss}
N 170 180 170 80 {lab=vss}
N 140 80 170 80 {lab=vss}
N -20 550 -60 550 {lab=en}
N -60 180 100 180 {lab=en}
N -200 400 80 400 {lab=ph2}
N 100 550 80 550 {lab=ph2}
N 80 550 80 400 {lab=ph2}
N 80 400 80 300 {lab=ph2}
N 80 300 100 300 {lab=ph2}
N 140 450 260 450 {lab=a2}
N 280 550 260 550 {lab=a2}
N 260 550 260 450 {lab=a2}
N 260 450 260 180 {lab=a2}
N 260 180 280 180 {lab=a2}
N 320 580 320 620 {lab=vdd}
N 320 620 320 700 {lab=vdd}
N 320 550 350 550 {lab=vdd}
N 350 550 350 620 {lab=vdd}
N 320 620 350 620 {lab=vdd}
N 320 520 320 400 {lab=b2}
N 320 400 320 210 {lab=b2}
N 320 150 320 80 {lab=vss}
N 320 80 320 0 {lab=vss}
N 320 180 350 180 {lab=vss}
N 350 180 350 80 {lab=vss}
N 320 80 350 80 {lab=vss}
N 320 400 460 400 {lab=b2}
N 480 550 460 550 {lab=b2}
N 460 550 460 400 {lab=b2}
N 460 400 460 180 {lab=b2}
N 460 180 480 180 {lab=b2}
N 520 580 520 620 {lab=vdd}
N 520 620 520 700 {lab=vdd}
N 520 550 550 550 {lab=vdd}
N 550 550 550 620 {lab=vdd}
N 520 620 550 620 {lab=vdd}
N 520 520 520 400 {lab=p2n}
N 520 400 520 210 {lab=p2n}
N 520 150 520 80 {lab=vss}
N 520 80 520 0 {lab=vss}
N 520 180 550 180 {lab=vss}
N 550 180 550 80 {lab=vss}
N 520 80 550 80 {lab=vss}
N 520 400 600 400 {lab=p2n}
N 600 400 660 400 {lab=p2n}
N 600 400 600 100 {lab=p2n}
N 600 100 800 100 {lab=p2n}
N 800 100 950 100 {lab=p2n}
N 680 550 660 550 {lab=p2n}
N 660 550 660 400 {lab=p2n}
N 660 400 660 180 {lab=p2n}
N 660 180 680 180 {lab=p2n}
N 720 580 720 620 {lab=vdd}
N 720 620 720 700 {lab=vdd}
N 720 550 750 550 {lab=vdd}
N 750 550 750 620 {lab=vdd}
N 720 620 750 620 {lab=vdd}
N 720 520 720 400 {lab=p2}
N 720 400 720 210 {lab=p2}
N 720 150 720 80 {lab=vss}
N 720 80 720 0 {lab=vss}
N 720 180 750 180 {lab=vss}
N 750 180 750 80 {lab=vss}
N 720 80 750 80 {lab=vss}
N 720 400 860 400 {lab=p2}
N 860 400 950 400 {lab=p2}
C {devices/iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -400 0 0 {name=p3 lab=ph1}
C {devices/ipin.sym} -200 400 0 0 {name=p4 lab=ph2}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=en}
C {devices/opin.sym} 950 -400 0 0 {name=p6 lab=p1}
C {devices/opin.sym} 950 -100 0 0 {name=p7 lab=p1n}
C {devices/opin.sym} 950 400 0 0 {name=p8 lab=p2}
C {devices/opin.sym} 950 100 0 0 {name=p9 lab=p2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -550 0 0 {name=MPG1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MPG1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=MNG1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -180 0 0 {name=MNG1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=MPD1 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=MND1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -550 0 0 {name=MPL1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=MNL1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -550 0 0 {name=MPH1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MNH1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 800 -70 0 0 {name=CW1N m=1 value=2.5f}
C {devices/lab_pin.sym} 800 -40 3 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 -370 0 0 {name=CW1P m=1 value=2.5f}
C {devices/lab_pin.sym} 860 -340 3 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 550 2 1 {name=MPG2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 2 1 {name=MPG2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 2 1 {name=MNG2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 180 2 1 {name=MNG2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 2 1 {name=MPD2 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 2 1 {name=MND2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 550 2 1 {name=MPL2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 2 1 {name=MNL2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 2 1 {name=MPH2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 180 2 1 {name=MNH2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 800 70 2 0 {name=CW2N m=1 value=2.5f}
C {devices/lab_pin.sym} 800 40 1 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/capa.sym} 860 370 2 0 {name=CW2P m=1 value=2.5f}
C {devices/lab_pin.sym} 860 340 1 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 200 -450 0 0 {name=l5 sig_type=std_logic lab=a1}
C {devices/lab_wire.sym} 200 450 0 0 {name=l6 sig_type=std_logic lab=a2}
C {devices/lab_wire.sym} 390 -400 0 0 {name=l7 sig_type=std_logic lab=b1}
C {devices/lab_wire.sym} 390 400 0 0 {name=l8 sig_type=std_logic lab=b2}
C {devices/lab_wire.sym} 140 -240 0 1 {name=l9 sig_type=std_logic lab=g1_mid}
C {devices/lab_wire.sym} 140 240 0 1 {name=l10 sig_type=std_logic lab=g2_mid}
