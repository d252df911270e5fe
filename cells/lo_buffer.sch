v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CCP 150 fF against about 25 fF of gate,
so the DC level and swing of the tank
do not matter} 60 -560 0 0 0.2 0.2 {}
T {M1P, M1PN first stage, self-biased at its
threshold, sized for gain at slow_hot, where
the divider runs from 0.6 V of tank swing
RFP 20 kohm feedback, corner near 80 MHz} 60 -480 0 0 0.2 0.2 {}
T {MPUP holds amp_p high
while en is low,
minimum width} 430 -420 0 0 0.2 0.2 {}
T {M2P, M2PN 6 um each. The first stage swings
only about 0.2 to 0.7 V at the 1.0 V rail when
the LO is small, so the NMOS needs the larger
drive for a full swing at slow_cold.} 680 -560 0 0 0.2 0.2 {}
T {L2P, L2N here and L1P, L1N on the dummy side,
weak (1.5/0.75 um) cross-coupled inverters between
clk_raw and clk_dummy, so both sides switch at
the crossing of lo_p and lo_n and the duty does
not follow the half-sine of one drain.} 1180 -560 0 0 0.2 0.2 {}
T {M3P, M3PN (3/2 um) restore the level into
clk_rest. NAND with arm (M5PA 6 um, M5PB 1 um,
M5NA and M5NB 8 um in series) into clk_n, then
the driver M6P (12 um), M6PN (6 um) for the
divider ring, about 25 um of gate. While arm is
low, clk is held low, so the divider sees no
edge until the start-up block has kicked the tank.} 1700 -560 0 0 0.2 0.2 {}
T {dummy side, the same devices,
so lo_n sees the same load as lo_p} -60 -560 0 1 0.2 0.2 {}
T {dummy second stage and L1P, L1N, the same
devices as on the lo_p side, keep the
Miller load equal} -680 -480 0 1 0.2 0.2 {}
T {M3N, M3NN (3/2 um) into dummy_rest,
loaded by CDR (5 um square) as clk_rest
is by the NAND, so both tank nodes see
the same load} -1300 -480 0 1 0.2 0.2 {}
T {MFT footer for both first
stages, about 30 mV drop} 100 240 0 0 0.2 0.2 {}
T {With en low, MPUP, MPUN and the open footer hold both first stages high, so clk_raw rests
low. A TSPC stage whose clock rests high draws 39 uA at fast_cold and 85 C, against 0.05 uA
with the clock low. Holding the coupled gates low in place of MPUP and MPUN drew about 50 uA
per side through RFP and RFN. After en, arm holds clk low until the start-up block has kicked
the tank.} -400 350 0 0 0.2 0.2 {}
T {MHL1, MHL2 (6 um) cut the cross-coupled
pair from vdd while en is low. With both
first stages held high, L1P and L2P would
fight M2NN and M2PN: 720 uA at fast_cold
and 85 C} 1000 -300 0 0 0.2 0.2 {}
T {MENP, MENN minimum
inverter, en_b for
MHL1 and MHL2} 60 -300 0 0 0.2 0.2 {}
N -1880 -320 -1560 -320 {}
N -1560 -320 -1240 -320 {}
N -1240 -320 -760 -320 {}
N -760 -320 -480 -320 {}
N -480 -320 -380 -320 {}
N -380 -320 20 -320 {}
N 20 -320 380 -320 {}
N 20 -320 20 -280 {}
N 20 -280 20 -250 {}
N 20 -220 20 -205 {}
N 20 -205 20 -190 {}
N 20 -205 60 -205 {}
N -20 -250 -20 -205 {}
N -20 -205 -20 -160 {}
N -20 -205 -60 -205 {}
N 20 -160 20 -130 {}
N 20 -130 20 -110 {}
N 380 -320 480 -320 {}
N 480 -320 760 -320 {}
N 760 -320 1240 -320 {}
N 1240 -320 1560 -320 {}
N 1560 -320 1860 -320 {}
N 1860 -320 2060 -320 {}
N 2060 -320 2340 -320 {}
N -1880 320 -1760 320 {}
N -1760 320 -1560 320 {}
N -1560 320 -1240 320 {}
N -1240 320 -940 320 {}
N -940 320 -760 320 {}
N -760 320 -560 320 {}
N -560 320 -500 320 {}
N -500 320 0 320 {}
N 0 320 500 320 {}
N 500 320 560 320 {}
N 560 320 760 320 {}
N 760 320 940 320 {}
N 940 320 1240 320 {}
N 1240 320 1560 320 {}
N 1560 320 1860 320 {}
N 1860 320 2340 320 {}
N 90 0 110 0 {}
N 170 0 230 0 {}
N 230 0 280 0 {}
N 280 -130 280 -50 {}
N 280 -50 280 0 {}
N 280 0 280 130 {}
N 280 -130 340 -130 {}
N 280 130 340 130 {}
N 280 -50 300 -50 {}
N 360 -50 380 -50 {}
N 380 -100 380 -50 {}
N 380 -50 380 0 {}
N 380 0 380 100 {}
N 380 -130 380 -160 {}
N 380 -160 380 -320 {}
N 380 160 380 220 {}
N 380 220 0 220 {}
N 380 130 500 130 {}
N 500 130 500 320 {}
N 380 0 480 0 {}
N 480 0 560 0 {}
N 560 0 620 0 {}
N 480 -320 480 -250 {}
N 480 -250 480 -220 {}
N 480 -190 480 0 {}
N 620 -130 620 0 {}
N 620 0 620 130 {}
N 620 -130 720 -130 {}
N 620 130 720 130 {}
N 760 -320 760 -160 {}
N 760 -160 760 -130 {}
N 760 -100 760 0 {}
N 760 0 760 100 {}
N 760 130 760 160 {}
N 760 160 760 320 {}
N 760 0 940 0 {}
N 940 0 1240 0 {}
N 1240 -320 1240 -280 {}
N 1240 -280 1240 -250 {}
N 1240 -220 1240 -160 {}
N 1280 -250 1320 -250 {}
N 1240 -160 1240 -130 {}
N 1240 -100 1240 0 {}
N 1240 0 1240 100 {}
N 1240 130 1240 160 {}
N 1240 160 1240 320 {}
N 1280 -130 1320 -130 {}
N 1280 130 1320 130 {}
N 1240 0 1520 0 {}
N 1520 -130 1520 0 {}
N 1520 0 1520 130 {}
N 1560 -320 1560 -160 {}
N 1560 -160 1560 -130 {}
N 1560 -100 1560 0 {}
N 1560 0 1560 100 {}
N 1560 130 1560 160 {}
N 1560 160 1560 320 {}
N 1560 0 1820 0 {}
N 1820 -200 1820 0 {}
N 1820 0 1820 50 {}
N 1860 -320 1860 -230 {}
N 1860 -230 1860 -200 {}
N 2060 -320 2060 -230 {}
N 2060 -230 2060 -200 {}
N 1860 -170 1860 -120 {}
N 2060 -170 2060 -120 {}
N 1860 -120 2060 -120 {}
N 1860 -120 1860 20 {}
N 2100 -200 2140 -200 {}
N 1860 50 1940 50 {}
N 1860 80 1860 200 {}
N 1740 230 1820 230 {}
N 1860 230 1860 260 {}
N 1860 260 1860 320 {}
N 2060 -120 2300 -120 {}
N 2300 -130 2300 -120 {}
N 2300 -120 2300 130 {}
N 2340 -320 2340 -160 {}
N 2340 -160 2340 -130 {}
N 2340 -100 2340 0 {}
N 2340 0 2340 100 {}
N 2340 130 2340 160 {}
N 2340 160 2340 320 {}
N 2340 0 2460 0 {}
N -90 0 -110 0 {}
N -170 0 -230 0 {}
N -230 0 -280 0 {}
N -280 -130 -280 -50 {}
N -280 -50 -280 0 {}
N -280 0 -280 130 {}
N -280 -130 -340 -130 {}
N -280 130 -340 130 {}
N -280 -50 -300 -50 {}
N -360 -50 -380 -50 {}
N -380 -100 -380 -50 {}
N -380 -50 -380 0 {}
N -380 0 -380 100 {}
N -380 -130 -380 -160 {}
N -380 -160 -380 -320 {}
N -380 160 -380 220 {}
N -380 220 0 220 {}
N -380 130 -500 130 {}
N -500 130 -500 320 {}
N -380 0 -480 0 {}
N -480 0 -560 0 {}
N -560 0 -620 0 {}
N -480 -320 -480 -250 {}
N -480 -250 -480 -220 {}
N -480 -190 -480 0 {}
N -620 -130 -620 0 {}
N -620 0 -620 130 {}
N -620 -130 -720 -130 {}
N -620 130 -720 130 {}
N -760 -320 -760 -160 {}
N -760 -160 -760 -130 {}
N -760 -100 -760 0 {}
N -760 0 -760 100 {}
N -760 130 -760 160 {}
N -760 160 -760 320 {}
N -760 0 -940 0 {}
N -940 0 -1240 0 {}
N -1240 -320 -1240 -280 {}
N -1240 -280 -1240 -250 {}
N -1240 -220 -1240 -160 {}
N -1280 -250 -1320 -250 {}
N -1240 -160 -1240 -130 {}
N -1240 -100 -1240 0 {}
N -1240 0 -1240 100 {}
N -1240 130 -1240 160 {}
N -1240 160 -1240 320 {}
N -1280 -130 -1320 -130 {}
N -1280 130 -1320 130 {}
N -1240 0 -1520 0 {}
N -1520 -130 -1520 0 {}
N -1520 0 -1520 130 {}
N -1560 -320 -1560 -160 {}
N -1560 -160 -1560 -130 {}
N -1560 -100 -1560 0 {}
N -1560 0 -1560 100 {}
N -1560 130 -1560 160 {}
N -1560 160 -1560 320 {}
N -1560 0 -1760 0 {}
N -1760 0 -1760 30 {}
N -1760 90 -1760 320 {}
N 0 220 0 230 {}
N 0 260 0 290 {}
N 0 290 0 320 {}
N -140 260 -40 260 {}
C {devices/iopin.sym} 90 0 0 1 {name=p_lo_p lab=lo_p}
C {devices/iopin.sym} -90 0 0 0 {name=p_lo_n lab=lo_n}
C {devices/opin.sym} 2460 0 0 0 {name=p_clk lab=clk}
C {devices/ipin.sym} 1740 230 0 0 {name=p_arm lab=arm}
C {devices/ipin.sym} -140 260 0 0 {name=p_en lab=en}
C {devices/iopin.sym} -1880 -320 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -1880 320 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 260 0 0 {name=MFT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 0 3 0 {name=CCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -130 0 0 {name=M1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 130 0 0 {name=M1PN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 330 -50 1 0 {name=RFP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=19.7k}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -220 0 0 {name=MPUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l4 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -130 0 0 {name=M2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 130 0 0 {name=M2PN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -130 0 1 {name=L2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 130 0 1 {name=L2N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l5 lab=clk_dummy}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l6 lab=clk_dummy}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -130 0 0 {name=M3P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 130 0 0 {name=M3PN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -200 0 0 {name=M5PA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -200 0 1 {name=M5PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 -200 0 1 {name=l7 lab=arm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 50 0 0 {name=M5NA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 50 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 230 0 0 {name=M5NB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -130 0 0 {name=M6P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 130 0 0 {name=M6PN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -140 0 1 1 {name=CCN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -130 0 1 {name=M1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 130 0 1 {name=M1NN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -330 -50 3 1 {name=RFN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=19.7k}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -220 0 1 {name=MPUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -440 -220 0 1 {name=l8 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -130 0 1 {name=M2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 130 0 1 {name=M2NN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 -130 0 0 {name=L1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 130 0 0 {name=L1N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1320 -130 0 0 {name=l10 lab=clk_raw}
C {devices/lab_pin.sym} -1320 130 0 0 {name=l11 lab=clk_raw}
C {sg13g2_pr/sg13_lv_pmos.sym} -1540 -130 0 1 {name=M3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 130 0 1 {name=M3NN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1760 60 0 1 {name=CDR model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 270 0 0 0 {name=l14 lab=gate_p}
C {devices/lab_wire.sym} -270 0 0 1 {name=l15 lab=gate_n}
C {devices/lab_wire.sym} 650 -130 0 0 {name=l16 lab=amp_p}
C {devices/lab_wire.sym} -650 -130 0 1 {name=l17 lab=amp_n}
C {devices/lab_wire.sym} 330 220 0 0 {name=l18 lab=vss_sw}
C {devices/lab_wire.sym} 860 0 0 0 {name=l19 lab=clk_raw}
C {devices/lab_wire.sym} -860 0 0 1 {name=l20 lab=clk_dummy}
C {devices/lab_wire.sym} 1660 0 0 0 {name=l21 lab=clk_rest}
C {devices/lab_wire.sym} -1660 0 0 1 {name=l22 lab=dummy_rest}
C {devices/lab_wire.sym} 2220 -120 0 0 {name=l23 lab=clk_n}
C {devices/lab_wire.sym} 1860 190 1 0 {name=l24 lab=arm_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -250 0 1 {name=MHL2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l25 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 -250 0 0 {name=MHL1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1320 -250 0 0 {name=l26 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -205 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} 60 -205 0 1 {name=l28 lab=en_b}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l29 lab=vss}
