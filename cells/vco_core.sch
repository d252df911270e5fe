v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Class-D VCO core with capacitively coupled gates, 5-bit bank and bias} -2400 -1320 0 0 0.4 0.4 {}
T {The reference amplifier forces vref across RSET (2.1 kohm), so MPR carries
vref / RSET, about 164 uA, and MPO (twice MPR) feeds about 330 uA into MB
whatever the rail.

MT tail 4/1 um, switched by en_b. Input pair MA1, MA2 4/0.5 um at the
0.345 V reference. NMOS mirror MLA, MLB 1/1 um. COTA 10 um square is
the compensation. MOFF holds the output at vdd in power-down, which
turns MPR and MPO off.} -1260 -450 0 0 0.2 0.2 {}
T {RBF about 2.1 kohm with CBF 20 um square
filters vref for the bank bias, with no DC
load on the reference. 21 kohm held the switch
nodes off their bias for about 100 ns after
the precharge stepped the tank.} -2140 80 0 0 0.2 0.2 {}
T {MPI, MNI enable inverter} -2400 80 0 0 0.2 0.2 {}
T {M1, M2 500/0.13 um in 64 fingers of 7.8 um. Their
on-resistance sets the swing at slow_hot.} -310 -770 0 0 0.2 0.2 {}
T {CC1, CC2 42 um square, coupling share about 0.72.
This gives more swing at slow_hot and keeps the
gate peak under 1.25 V.} -310 -700 0 0 0.2 0.2 {}
T {RG1, RG2 about 1.3 kohm gate feed: the gate swing
loses little in it, and the gates follow the bias
within a few ns of en, before the first kick.} -310 -610 0 0 0.2 0.2 {}
T {MB 10/0.13 um bias diode at the pair length, tracks the
pair's threshold and mobility. CG decouples the bias.
MPD holds the gates at 0 V in power-down.} -310 80 0 0 0.2 0.2 {}
T {C1 23.4 um square fixed tank capacitor,
centres the band of the extracted core} 380 -900 0 0 0.2 0.2 {}
T {Bank unit 7 um square per side with a 36 um switch (5 fingers), both times 2^bit. The switch is sized
for its on-drive at slow_cold, with its nodes biased near vlo.
RA, RB about 10 kohm bias the switch nodes from vbank.
RD about 5 kohm with CD 12 um square times 2^bit hold the switch gate at AC ground, so that it does not
rise above the rail and the band does not depend on the driver of the band pins.} 800 -1010 0 0 0.2 0.2 {}
T {bit 0, weight 1
MS0 36/0.13 um, ng=5, m=1} 690 -40 0 0 0.2 0.2 {}
T {bit 1, weight 2
MS1 36/0.13 um, ng=5, m=2} 1170 -40 0 0 0.2 0.2 {}
T {bit 2, weight 4
MS2 36/0.13 um, ng=5, m=4} 1650 -40 0 0 0.2 0.2 {}
T {bit 3, weight 8
MS3 36/0.13 um, ng=5, m=8} 2130 -40 0 0 0.2 0.2 {}
T {bit 4, weight 16
MS4 36/0.13 um, ng=5, m=16} 2610 -40 0 0 0.2 0.2 {}
T {MS0} 910 -455 0 0 0.2 0.2 {}
T {MS1} 1390 -455 0 0 0.2 0.2 {}
T {MS2} 1870 -455 0 0 0.2 0.2 {}
T {MS3} 2350 -455 0 0 0.2 0.2 {}
T {MS4} 2830 -455 0 0 0.2 0.2 {}
N -2400 -1100 -2200 -1100 {}
N -2200 -1100 -1680 -1100 {}
N -1680 -1100 -1300 -1100 {}
N -1300 -1100 -1100 -1100 {}
N -1100 -1100 -880 -1100 {}
N -880 -1100 -740 -1100 {}
N -2400 50 -2200 50 {}
N -2200 50 -2000 50 {}
N -2000 50 -1840 50 {}
N -1840 50 -1680 50 {}
N -1680 50 -1520 50 {}
N -1520 50 -1300 50 {}
N -1300 50 -520 50 {}
N -520 50 -340 50 {}
N -340 50 -160 50 {}
N -160 50 0 50 {}
N 0 50 200 50 {}
N 200 50 340 50 {}
N 340 50 520 50 {}
N 520 50 900 50 {}
N 900 50 1380 50 {}
N 1380 50 1860 50 {}
N 1860 50 2340 50 {}
N 2340 50 2820 50 {}
N -2200 -1100 -2200 -990 {}
N -2200 -990 -2200 -960 {}
N -2200 -930 -2200 -880 {}
N -2200 -880 -2200 -830 {}
N -2200 -800 -2200 -770 {}
N -2200 -770 -2200 50 {}
N -2240 -960 -2240 -880 {}
N -2240 -880 -2240 -800 {}
N -2340 -880 -2240 -880 {}
N -2200 -880 -1720 -880 {}
N -1680 -1100 -1680 -910 {}
N -1680 -910 -1680 -880 {}
N -1680 -850 -1680 -820 {}
N -1840 -820 -1680 -820 {}
N -1680 -820 -1520 -820 {}
N -1840 -820 -1840 -770 {}
N -1520 -820 -1520 -770 {}
N -1840 -740 -1770 -740 {}
N -1590 -740 -1520 -740 {}
N -2100 -740 -2000 -740 {}
N -2000 -740 -1880 -740 {}
N -1840 -710 -1840 -660 {}
N -1840 -660 -1840 -590 {}
N -1520 -710 -1520 -620 {}
N -1520 -620 -1520 -590 {}
N -1840 -530 -1840 -480 {}
N -1840 -480 -1680 -480 {}
N -1680 -480 -1520 -480 {}
N -1520 -530 -1520 -480 {}
N -1680 -480 -1680 -450 {}
N -1680 -420 -1680 -390 {}
N -1680 -390 -1680 50 {}
N -1720 -420 -1760 -420 {}
N -1840 -560 -1880 -560 {}
N -1520 -560 -1480 -560 {}
N -1800 -560 -1600 -560 {}
N -1600 -560 -1560 -560 {}
N -1600 -620 -1600 -560 {}
N -1600 -620 -1520 -620 {}
N -1840 -660 -1200 -660 {}
N -1200 -660 -880 -660 {}
N -880 -660 -740 -660 {}
N -1480 -740 -1300 -740 {}
N -1300 -850 -1300 -740 {}
N -1300 -740 -1300 -590 {}
N -1300 -530 -1300 50 {}
N -1300 -1100 -1300 -910 {}
N -1300 -910 -1300 -880 {}
N -1260 -880 -1200 -880 {}
N -1200 -880 -1140 -880 {}
N -1200 -880 -1200 -660 {}
N -1100 -1100 -1100 -910 {}
N -1100 -910 -1100 -880 {}
N -1100 -850 -1100 -780 {}
N -1100 -780 -1040 -780 {}
N -880 -1100 -880 -910 {}
N -880 -910 -880 -880 {}
N -880 -850 -880 -660 {}
N -960 -880 -920 -880 {}
N -740 -1100 -740 -810 {}
N -740 -750 -740 -660 {}
N -2000 -740 -2000 -690 {}
N -2000 -630 -2000 -580 {}
N -2000 -580 -2000 -430 {}
N -2080 -580 -2000 -580 {}
N -2000 -370 -2000 50 {}
N -340 -250 -340 -220 {}
N -340 -220 -340 50 {}
N 340 -250 340 -220 {}
N 340 -220 340 50 {}
N -340 -280 -340 -450 {}
N -340 -450 -340 -550 {}
N -340 -550 -340 -800 {}
N 340 -280 340 -450 {}
N 340 -450 340 -550 {}
N 340 -550 340 -680 {}
N -340 -450 -120 -450 {}
N -120 -450 120 -370 {}
N 340 -450 120 -450 {}
N 120 -450 -120 -370 {}
N -120 -310 -120 -250 {}
N -300 -250 -120 -250 {}
N -120 -250 -120 -220 {}
N 120 -310 120 -250 {}
N 120 -250 300 -250 {}
N 120 -250 120 -220 {}
N -120 -160 -120 -130 {}
N 120 -160 120 -130 {}
N -160 -130 -120 -130 {}
N -120 -130 0 -130 {}
N 0 -130 120 -130 {}
N 120 -130 200 -130 {}
N -160 -130 -160 -60 {}
N -160 -30 -160 0 {}
N -160 0 -160 50 {}
N -250 -30 -200 -30 {}
N 0 -130 0 -90 {}
N 0 -90 0 -60 {}
N -40 -90 0 -90 {}
N -40 -90 -40 -30 {}
N 0 -30 0 0 {}
N 0 0 0 50 {}
N 200 -130 200 -60 {}
N 200 0 200 50 {}
N -520 -550 -340 -550 {}
N 340 -550 520 -550 {}
N -340 -800 600 -800 {}
N 600 -800 800 -800 {}
N 800 -800 1280 -800 {}
N 1280 -800 1760 -800 {}
N 1760 -800 2240 -800 {}
N 2240 -800 2720 -800 {}
N 2720 -800 3020 -800 {}
N 340 -680 600 -680 {}
N 600 -680 1000 -680 {}
N 1000 -680 1480 -680 {}
N 1480 -680 1960 -680 {}
N 1960 -680 2440 -680 {}
N 2440 -680 2920 -680 {}
N 2920 -680 3020 -680 {}
N 600 -800 600 -770 {}
N 600 -710 600 -680 {}
N 740 -330 800 -330 {}
N 800 -330 1000 -330 {}
N 1000 -330 1280 -330 {}
N 1280 -330 1480 -330 {}
N 1480 -330 1760 -330 {}
N 1760 -330 1960 -330 {}
N 1960 -330 2240 -330 {}
N 2240 -330 2440 -330 {}
N 2440 -330 2720 -330 {}
N 2720 -330 2920 -330 {}
N 800 -800 800 -650 {}
N 1000 -680 1000 -650 {}
N 800 -590 800 -480 {}
N 800 -480 870 -480 {}
N 800 -480 800 -430 {}
N 1000 -590 1000 -480 {}
N 930 -480 1000 -480 {}
N 1000 -480 1000 -430 {}
N 900 -480 900 -530 {}
N 800 -370 800 -330 {}
N 1000 -370 1000 -330 {}
N 900 -440 900 -200 {}
N 860 -200 900 -200 {}
N 900 -200 900 -150 {}
N 740 -200 800 -200 {}
N 900 -90 900 50 {}
N 1280 -800 1280 -650 {}
N 1480 -680 1480 -650 {}
N 1280 -590 1280 -480 {}
N 1280 -480 1350 -480 {}
N 1280 -480 1280 -430 {}
N 1480 -590 1480 -480 {}
N 1410 -480 1480 -480 {}
N 1480 -480 1480 -430 {}
N 1380 -480 1380 -530 {}
N 1280 -370 1280 -330 {}
N 1480 -370 1480 -330 {}
N 1380 -440 1380 -200 {}
N 1340 -200 1380 -200 {}
N 1380 -200 1380 -150 {}
N 1220 -200 1280 -200 {}
N 1380 -90 1380 50 {}
N 1760 -800 1760 -650 {}
N 1960 -680 1960 -650 {}
N 1760 -590 1760 -480 {}
N 1760 -480 1830 -480 {}
N 1760 -480 1760 -430 {}
N 1960 -590 1960 -480 {}
N 1890 -480 1960 -480 {}
N 1960 -480 1960 -430 {}
N 1860 -480 1860 -530 {}
N 1760 -370 1760 -330 {}
N 1960 -370 1960 -330 {}
N 1860 -440 1860 -200 {}
N 1820 -200 1860 -200 {}
N 1860 -200 1860 -150 {}
N 1700 -200 1760 -200 {}
N 1860 -90 1860 50 {}
N 2240 -800 2240 -650 {}
N 2440 -680 2440 -650 {}
N 2240 -590 2240 -480 {}
N 2240 -480 2310 -480 {}
N 2240 -480 2240 -430 {}
N 2440 -590 2440 -480 {}
N 2370 -480 2440 -480 {}
N 2440 -480 2440 -430 {}
N 2340 -480 2340 -530 {}
N 2240 -370 2240 -330 {}
N 2440 -370 2440 -330 {}
N 2340 -440 2340 -200 {}
N 2300 -200 2340 -200 {}
N 2340 -200 2340 -150 {}
N 2180 -200 2240 -200 {}
N 2340 -90 2340 50 {}
N 2720 -800 2720 -650 {}
N 2920 -680 2920 -650 {}
N 2720 -590 2720 -480 {}
N 2720 -480 2790 -480 {}
N 2720 -480 2720 -430 {}
N 2920 -590 2920 -480 {}
N 2850 -480 2920 -480 {}
N 2920 -480 2920 -430 {}
N 2820 -480 2820 -530 {}
N 2720 -370 2720 -330 {}
N 2920 -370 2920 -330 {}
N 2820 -440 2820 -200 {}
N 2780 -200 2820 -200 {}
N 2820 -200 2820 -150 {}
N 2660 -200 2720 -200 {}
N 2820 -90 2820 50 {}
C {devices/iopin.sym} 3020 -800 0 0 {name=p1 lab=lo_p}
C {devices/iopin.sym} 3020 -680 0 0 {name=p2 lab=lo_n}
C {devices/ipin.sym} 740 -200 0 0 {name=p3 lab=band0}
C {devices/ipin.sym} 1220 -200 0 0 {name=p4 lab=band1}
C {devices/ipin.sym} 1700 -200 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} 2180 -200 0 0 {name=p6 lab=band3}
C {devices/ipin.sym} 2660 -200 0 0 {name=p7 lab=band4}
C {devices/ipin.sym} -2340 -880 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -2100 -740 0 0 {name=p9 lab=vref}
C {devices/iopin.sym} -2400 -1100 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -2400 50 0 1 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2220 -960 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2220 -800 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -2120 -880 0 0 {name=l1 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -880 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -1830 -820 0 1 {name=l2 lab=ota_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -1860 -740 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1770 -740 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -740 0 1 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1590 -740 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1820 -560 0 1 {name=MLA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 -560 0 0 {name=MLB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -1780 -560 0 1 {name=l5 lab=ota_mir}
C {devices/lab_wire.sym} -1830 -660 0 1 {name=l6 lab=ota_out}
C {devices/lab_wire.sym} -1440 -740 0 0 {name=l7 lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -880 0 1 {name=MPR l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1300 -560 0 0 {name=RSET w=1e-6 l=8.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.1k}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -880 0 0 {name=MPO l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1040 -780 0 1 {name=l8 lab=gate_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -880 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -960 -880 0 0 {name=l9 lab=en}
C {sg13g2_pr/cap_cmim.sym} -740 -780 2 1 {name=COTA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -2000 -660 0 0 {name=RBF w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.1k}
C {devices/lab_pin.sym} -2080 -580 0 0 {name=l10 lab=vbank}
C {sg13g2_pr/cap_cmim.sym} -2000 -400 0 0 {name=CBF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -250 0 1 {name=M1 l=0.13u w=500u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -250 0 0 {name=M2 l=0.13u w=500u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -120 -340 0 1 {name=CC1 model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -340 0 0 {name=CC2 model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -280 -250 0 1 {name=l11 lab=gate_p}
C {devices/lab_wire.sym} 280 -250 0 0 {name=l12 lab=gate_n}
C {sg13g2_pr/rppd.sym} -120 -190 0 1 {name=RG1 w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.3k}
C {sg13g2_pr/rppd.sym} 120 -190 0 0 {name=RG2 w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.3k}
C {devices/lab_wire.sym} -10 -130 0 0 {name=l13 lab=gate_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -30 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l14 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -30 0 0 {name=MB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -30 0 0 {name=CG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -200 -800 0 0 {name=l15 lab=lo_p}
C {devices/lab_wire.sym} 440 -680 0 0 {name=l16 lab=lo_n}
C {sg13g2_pr/cap_cmim.sym} 600 -740 0 0 {name=C1 model=cap_cmim w=23.4e-6 l=23.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l17 lab=vbank}
C {sg13g2_pr/cap_cmim.sym} 800 -620 0 0 {name=CA0 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -620 0 1 {name=CB0 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -460 3 0 {name=MS0 l=0.13u w=36u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 900 -530 1 0 {name=l18 lab=vss}
C {devices/lab_wire.sym} 805 -480 0 1 {name=l19 lab=sw_p0}
C {devices/lab_wire.sym} 995 -480 0 0 {name=l20 lab=sw_n0}
C {sg13g2_pr/rppd.sym} 800 -400 0 1 {name=RA0 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=RB0 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 830 -200 3 0 {name=RD0 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=5.3k}
C {devices/lab_wire.sym} 900 -260 1 0 {name=l21 lab=gate_b0}
C {sg13g2_pr/cap_cmim.sym} 900 -120 0 0 {name=CD0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 -620 0 0 {name=CA1 model=cap_cmim w=7e-6 l=7e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 -620 0 1 {name=CB1 model=cap_cmim w=7e-6 l=7e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -460 3 0 {name=MS1 l=0.13u w=36u ng=5 m=2 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1380 -530 1 0 {name=l22 lab=vss}
C {devices/lab_wire.sym} 1285 -480 0 1 {name=l23 lab=sw_p1}
C {devices/lab_wire.sym} 1475 -480 0 0 {name=l24 lab=sw_n1}
C {sg13g2_pr/rppd.sym} 1280 -400 0 1 {name=RA1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 1480 -400 0 0 {name=RB1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 1310 -200 3 0 {name=RD1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=5.3k}
C {devices/lab_wire.sym} 1380 -260 1 0 {name=l25 lab=gate_b1}
C {sg13g2_pr/cap_cmim.sym} 1380 -120 0 0 {name=CD1 model=cap_cmim w=12e-6 l=12e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 -620 0 0 {name=CA2 model=cap_cmim w=7e-6 l=7e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 -620 0 1 {name=CB2 model=cap_cmim w=7e-6 l=7e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -460 3 0 {name=MS2 l=0.13u w=36u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 1860 -530 1 0 {name=l26 lab=vss}
C {devices/lab_wire.sym} 1765 -480 0 1 {name=l27 lab=sw_p2}
C {devices/lab_wire.sym} 1955 -480 0 0 {name=l28 lab=sw_n2}
C {sg13g2_pr/rppd.sym} 1760 -400 0 1 {name=RA2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 1960 -400 0 0 {name=RB2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 1790 -200 3 0 {name=RD2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=5.3k}
C {devices/lab_wire.sym} 1860 -260 1 0 {name=l29 lab=gate_b2}
C {sg13g2_pr/cap_cmim.sym} 1860 -120 0 0 {name=CD2 model=cap_cmim w=12e-6 l=12e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2240 -620 0 0 {name=CA3 model=cap_cmim w=7e-6 l=7e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 -620 0 1 {name=CB3 model=cap_cmim w=7e-6 l=7e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -460 3 0 {name=MS3 l=0.13u w=36u ng=5 m=8 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 2340 -530 1 0 {name=l30 lab=vss}
C {devices/lab_wire.sym} 2245 -480 0 1 {name=l31 lab=sw_p3}
C {devices/lab_wire.sym} 2435 -480 0 0 {name=l32 lab=sw_n3}
C {sg13g2_pr/rppd.sym} 2240 -400 0 1 {name=RA3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 2440 -400 0 0 {name=RB3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 2270 -200 3 0 {name=RD3 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=5.3k}
C {devices/lab_wire.sym} 2340 -260 1 0 {name=l33 lab=gate_b3}
C {sg13g2_pr/cap_cmim.sym} 2340 -120 0 0 {name=CD3 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2720 -620 0 0 {name=CA4 model=cap_cmim w=7e-6 l=7e-6 m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2920 -620 0 1 {name=CB4 model=cap_cmim w=7e-6 l=7e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -460 3 0 {name=MS4 l=0.13u w=36u ng=5 m=16 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {devices/lab_pin.sym} 2820 -530 1 0 {name=l34 lab=vss}
C {devices/lab_wire.sym} 2725 -480 0 1 {name=l35 lab=sw_p4}
C {devices/lab_wire.sym} 2915 -480 0 0 {name=l36 lab=sw_n4}
C {sg13g2_pr/rppd.sym} 2720 -400 0 1 {name=RA4 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 2920 -400 0 0 {name=RB4 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/rppd.sym} 2750 -200 3 0 {name=RD4 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=5.3k}
C {devices/lab_wire.sym} 2820 -260 1 0 {name=l37 lab=gate_b4}
C {sg13g2_pr/cap_cmim.sym} 2820 -120 0 0 {name=CD4 model=cap_cmim w=12e-6 l=12e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -420 0 0 {name=MFO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1760 -420 0 0 {name=lfo1 lab=en}
C {devices/lab_pin.sym} -1880 -560 0 0 {name=lfo2 lab=vss}
C {devices/lab_pin.sym} -1480 -560 0 1 {name=lfo3 lab=vss}
T {MFO 4 um footer of the mirror, about 20 mV.
With en low, MOFF holds ota_out high, and
without the footer 56 uA flowed back through
MA1 and MA2 into MLB (fast_cold, 85 C)} -1640 -410 0 0 0.2 0.2 {}
