v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock buffer, ckb leads ck by one gate} -200 -770 0 0 0.2 0.2 {}
T {NOR pair, direct cross-coupling.
10 um PMOS, so x1 rises quickly
once x2 has fallen} 480 -785 0 0 0.2 0.2 {}
T {1 um NMOS pull x1 down
at the clock edge} 460 -140 0 0 0.2 0.2 {}
T {fast rise of ph1_n,
so ph1 falls early} 940 -760 0 0 0.2 0.2 {}
T {4 um NMOS into RB1 (rppd, 2.1 kohm):
ph1_n falls as an RC, so ph1 rises late.
This RC sets most of the dead time and
spreads 1.5 times over the corners,
against 2.2 times for gate delays} 1460 -320 0 0 0.2 0.2 {}
T {drives the phase bus,
31 driver units} 1160 -700 0 0 0.2 0.2 {}
T {wire estimate,
phase bus} 1320 -370 0 0 0.2 0.2 {}
T {The lower half is the same circuit
mirrored: x2 from ck and x1,
driving ph2.} -220 600 0 0 0.25 0.25 {}
N -280 -800 20 -800 {lab=vdd}
N 20 -800 220 -800 {lab=vdd}
N 220 -800 420 -800 {lab=vdd}
N 420 -800 920 -800 {lab=vdd}
N 920 -800 1120 -800 {lab=vdd}
N 1120 -800 1420 -800 {lab=vdd}
N -280 0 20 0 {lab=vss}
N 20 0 220 0 {lab=vss}
N 220 0 420 0 {lab=vss}
N 420 0 580 0 {lab=vss}
N 580 0 920 0 {lab=vss}
N 920 0 1120 0 {lab=vss}
N 1120 0 1420 0 {lab=vss}
N -280 800 420 800 {lab=vdd}
N 420 800 920 800 {lab=vdd}
N 920 800 1120 800 {lab=vdd}
N 1120 800 1420 800 {lab=vdd}
N -360 -800 -280 -800 {lab=vdd}
N -360 -800 -360 800 {lab=vdd}
N -360 800 -280 800 {lab=vdd}
N 20 -630 20 -700 {lab=vdd}
N 20 -700 20 -800 {lab=vdd}
N 20 -600 50 -600 {lab=vdd}
N 50 -600 50 -700 {lab=vdd}
N 20 -700 50 -700 {lab=vdd}
N 20 -570 20 -400 {lab=ckb}
N 20 -400 20 -230 {lab=ckb}
N 20 -170 20 -100 {lab=vss}
N 20 -100 20 0 {lab=vss}
N 20 -200 50 -200 {lab=vss}
N 50 -200 50 -100 {lab=vss}
N 20 -100 50 -100 {lab=vss}
N -20 -600 -60 -600 {lab=clk}
N -60 -600 -60 -400 {lab=clk}
N -60 -400 -60 -200 {lab=clk}
N -60 -200 -20 -200 {lab=clk}
N -200 -400 -60 -400 {lab=clk}
N 20 -400 140 -400 {lab=ckb}
N 180 -600 140 -600 {lab=ckb}
N 140 -600 140 -400 {lab=ckb}
N 140 -400 140 -200 {lab=ckb}
N 140 -200 180 -200 {lab=ckb}
N 220 -630 220 -700 {lab=vdd}
N 220 -700 220 -800 {lab=vdd}
N 220 -600 250 -600 {lab=vdd}
N 250 -600 250 -700 {lab=vdd}
N 220 -700 250 -700 {lab=vdd}
N 220 -570 220 -400 {lab=ck}
N 220 -400 220 -230 {lab=ck}
N 220 -170 220 -100 {lab=vss}
N 220 -100 220 0 {lab=vss}
N 220 -200 250 -200 {lab=vss}
N 250 -200 250 -100 {lab=vss}
N 220 -100 250 -100 {lab=vss}
N 220 -400 290 -400 {lab=ck}
N 420 -680 420 -720 {lab=vdd}
N 420 -720 420 -800 {lab=vdd}
N 420 -650 450 -650 {lab=vdd}
N 450 -650 450 -720 {lab=vdd}
N 420 -720 450 -720 {lab=vdd}
N 420 -620 420 -530 {lab=n1_mid}
N 420 -500 450 -500 {lab=vdd}
N 450 -500 450 -650 {lab=vdd}
N 340 -650 380 -650 {lab=ckb}
N 420 -470 420 -350 {lab=x1}
N 420 -350 420 -230 {lab=x1}
N 420 -350 580 -350 {lab=x1}
N 580 -350 580 -230 {lab=x1}
N 420 -170 420 -100 {lab=vss}
N 420 -100 420 0 {lab=vss}
N 420 -200 450 -200 {lab=vss}
N 450 -200 450 -100 {lab=vss}
N 420 -100 450 -100 {lab=vss}
N 580 -170 580 -100 {lab=vss}
N 580 -100 580 0 {lab=vss}
N 580 -200 610 -200 {lab=vss}
N 610 -200 610 -100 {lab=vss}
N 580 -100 610 -100 {lab=vss}
N 340 -200 380 -200 {lab=ckb}
N 740 -290 500 -290 {lab=x2}
N 500 -290 340 -290 {lab=x2}
N 340 -290 340 -500 {lab=x2}
N 340 -500 380 -500 {lab=x2}
N 500 -290 500 -200 {lab=x2}
N 500 -200 540 -200 {lab=x2}
N 580 -350 700 -350 {lab=x1}
N 700 -350 880 -350 {lab=x1}
N 700 -350 700 290 {lab=x1}
N 740 350 740 -290 {lab=x2}
N 920 -630 920 -700 {lab=vdd}
N 920 -700 920 -800 {lab=vdd}
N 920 -600 950 -600 {lab=vdd}
N 950 -600 950 -700 {lab=vdd}
N 920 -700 950 -700 {lab=vdd}
N 880 -600 880 -350 {lab=x1}
N 880 -350 880 -300 {lab=x1}
N 920 -570 920 -450 {lab=ph1_n}
N 920 -450 920 -330 {lab=ph1_n}
N 920 -270 920 -230 {lab=s1}
N 920 -170 920 -100 {lab=vss}
N 920 -100 920 0 {lab=vss}
N 920 -300 950 -300 {lab=vss}
N 950 -300 950 -100 {lab=vss}
N 920 -100 950 -100 {lab=vss}
N 920 -450 1060 -450 {lab=ph1_n}
N 1060 -600 1080 -600 {lab=ph1_n}
N 1060 -600 1060 -450 {lab=ph1_n}
N 1060 -450 1060 -300 {lab=ph1_n}
N 1060 -300 1080 -300 {lab=ph1_n}
N 1120 -630 1120 -700 {lab=vdd}
N 1120 -700 1120 -800 {lab=vdd}
N 1120 -600 1150 -600 {lab=vdd}
N 1150 -600 1150 -700 {lab=vdd}
N 1120 -700 1150 -700 {lab=vdd}
N 1120 -570 1120 -450 {lab=ph1}
N 1120 -450 1120 -330 {lab=ph1}
N 1120 -270 1120 -100 {lab=vss}
N 1120 -100 1120 0 {lab=vss}
N 1120 -300 1150 -300 {lab=vss}
N 1150 -300 1150 -100 {lab=vss}
N 1120 -100 1150 -100 {lab=vss}
N 1120 -450 1300 -450 {lab=ph1}
N 1300 -450 1400 -450 {lab=ph1}
N 420 680 420 720 {lab=vdd}
N 420 720 420 800 {lab=vdd}
N 420 650 450 650 {lab=vdd}
N 450 650 450 720 {lab=vdd}
N 420 720 450 720 {lab=vdd}
N 420 620 420 530 {lab=n2_mid}
N 420 500 450 500 {lab=vdd}
N 450 500 450 650 {lab=vdd}
N 340 650 380 650 {lab=ck}
N 420 470 420 350 {lab=x2}
N 420 350 420 230 {lab=x2}
N 420 350 580 350 {lab=x2}
N 580 350 580 230 {lab=x2}
N 420 170 420 100 {lab=vss}
N 420 100 420 0 {lab=vss}
N 420 200 450 200 {lab=vss}
N 450 200 450 100 {lab=vss}
N 420 100 450 100 {lab=vss}
N 580 170 580 100 {lab=vss}
N 580 100 580 0 {lab=vss}
N 580 200 610 200 {lab=vss}
N 610 200 610 100 {lab=vss}
N 580 100 610 100 {lab=vss}
N 340 200 380 200 {lab=ck}
N 700 290 500 290 {lab=x1}
N 500 290 340 290 {lab=x1}
N 340 290 340 500 {lab=x1}
N 340 500 380 500 {lab=x1}
N 500 290 500 200 {lab=x1}
N 500 200 540 200 {lab=x1}
N 580 350 740 350 {lab=x2}
N 740 350 880 350 {lab=x2}
N 920 630 920 700 {lab=vdd}
N 920 700 920 800 {lab=vdd}
N 920 600 950 600 {lab=vdd}
N 950 600 950 700 {lab=vdd}
N 920 700 950 700 {lab=vdd}
N 880 600 880 350 {lab=x2}
N 880 350 880 300 {lab=x2}
N 920 570 920 450 {lab=ph2_n}
N 920 450 920 330 {lab=ph2_n}
N 920 270 920 230 {lab=s2}
N 920 170 920 100 {lab=vss}
N 920 100 920 0 {lab=vss}
N 920 300 950 300 {lab=vss}
N 950 300 950 100 {lab=vss}
N 920 100 950 100 {lab=vss}
N 920 450 1060 450 {lab=ph2_n}
N 1060 600 1080 600 {lab=ph2_n}
N 1060 600 1060 450 {lab=ph2_n}
N 1060 450 1060 300 {lab=ph2_n}
N 1060 300 1080 300 {lab=ph2_n}
N 1120 630 1120 700 {lab=vdd}
N 1120 700 1120 800 {lab=vdd}
N 1120 600 1150 600 {lab=vdd}
N 1150 600 1150 700 {lab=vdd}
N 1120 700 1150 700 {lab=vdd}
N 1120 570 1120 450 {lab=ph2}
N 1120 450 1120 330 {lab=ph2}
N 1120 270 1120 100 {lab=vss}
N 1120 100 1120 0 {lab=vss}
N 1120 300 1150 300 {lab=vss}
N 1150 300 1150 100 {lab=vss}
N 1120 100 1150 100 {lab=vss}
N 1120 450 1300 450 {lab=ph2}
N 1300 450 1400 450 {lab=ph2}
C {devices/iopin.sym} -280 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -280 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -400 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 1400 -450 0 0 {name=p4 lab=ph1}
C {devices/opin.sym} 1400 450 0 0 {name=p5 lab=ph2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPCKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNCKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPCK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 290 -400 2 0 {name=l1 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=MPN1A l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPN1B l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNN1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MNN1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -650 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 2 1 {name=MPN2A l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 2 1 {name=MPN2B l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 2 1 {name=MNN2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 2 1 {name=MNN2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 650 0 0 {name=l4 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 200 0 0 {name=l5 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MPB1A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MNB1A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 -200 0 0 {name=RB1 w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MPB1B l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MNB1B l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 1300 -420 0 0 {name=CWPH1 m=1 value=10f}
C {devices/lab_pin.sym} 1300 -390 3 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 2 1 {name=MPB2A l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 2 1 {name=MNB2A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 200 2 1 {name=RB2 w=0.5u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 2 1 {name=MPB2B l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 2 1 {name=MNB2B l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 1300 420 2 0 {name=CWPH2 m=1 value=10f}
C {devices/lab_pin.sym} 1300 390 1 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 640 -350 0 0 {name=l8 sig_type=std_logic lab=x1}
C {devices/lab_wire.sym} 640 350 0 0 {name=l9 sig_type=std_logic lab=x2}
C {devices/lab_wire.sym} 80 -400 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_wire.sym} 420 -580 0 1 {name=l11 sig_type=std_logic lab=n1_mid}
C {devices/lab_wire.sym} 420 580 0 1 {name=l12 sig_type=std_logic lab=n2_mid}
C {devices/lab_wire.sym} 990 -450 0 0 {name=l13 sig_type=std_logic lab=ph1_n}
C {devices/lab_wire.sym} 990 450 0 0 {name=l14 sig_type=std_logic lab=ph2_n}
C {devices/lab_wire.sym} 920 -250 0 1 {name=l15 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 920 250 0 1 {name=l16 sig_type=std_logic lab=s2}
