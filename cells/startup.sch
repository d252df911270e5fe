v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Start-up with level detector, precharge and kick} -2200 -900 0 0 0.4 0.4 {}
T {CW_pre is a 20 fF wire estimate on the precharge gate.} -2200 -830 0 0 0.25 0.25 {}
T {MPEN, MNEN enable
inverter} -2200 -680 0 0 0.2 0.2 {}
T {Level detector. MT is the tail and the enable
switch in one, about 50 uA. MA input pair, one
8 um finger. MR three 8 um fingers, ratio 3 sets
the trip near 0.3 V. ML1, ML2 mirror load.} -1900 -680 0 0 0.2 0.2 {}
T {NOR with en_b, so below idles low and no
precharge flows at en. Pulling det_out up in
place of MUP drew 67 uA at ff and 85 C through
MR, MA and ML1. MPD1, MND1 skewed low,
det_out tops out near 0.8 V. MND2 holds below
low while disabled.} -1340 -740 0 0 0.2 0.2 {}
T {Precharge gate. MPG_0, MPG_1 8 um for a fast
turn-off of MPRE. MNG_0, MNG_1 series pull-down.} -800 -680 0 0 0.2 0.2 {}
T {MPRE switch only, 30 fingers
of 8 um, current set by RPRE.
RPRE about 40 ohm, limits the
precharge current.} -280 -700 0 0 0.2 0.2 {}
T {Run flag, first latch. MCP, MCN invert the divider clock clk
(LO/16). MSS sets seen when clk is first high after en, MSR
clears it while en is low, both 1 um to overpower the keepers.
MSFP, MSFN weak keepers 0.15/0.5 um. MSIP, MSIN inverter.} 0 -720 0 0 0.2 0.2 {}
T {Run flag, second latch. MRS1 and MRS2 in series set ran
once seen is set and clk is low again, that is at the first
falling edge of clk after en, so a single stray clock edge
before the LO runs does not set the flag. MRP clears it
while en is low. MFP, MFN weak keepers, MIP, MIN inverter.} 1060 -740 0 0 0.2 0.2 {}
T {Kick memory. MKS (1 um) sets kicked while kick_b is low.
MKC clears it when below is high and MKE while en is low
(0.5 um each). MKFP, MKFN weak keepers, MKIP, MKIN inverter.
kicked drives MDK, so a kick that fails is repeated only after
a whole timer period and a kick that works is never repeated.
MBP, MBN make below_b for the kick NAND.} 1760 -760 0 0 0.2 0.2 {}
T {Kick timer. MTC (1 um, switched by en_b) charges CT (20 um square)
through MTR and RT (rppd, about 23 kohm), so the first kick waits about
15 ns after en at every rail voltage, until the core's gate bias has
settled. MDR (2 um) empties the timer while en is low and MDC once ran
is set. MTR (1 um, gate ran) opens the charge path once ran is set, so
the timer no longer draws about 47 uA through RT while MDC holds it
empty. MDK (6 um) empties it after a kick and holds it empty until vlo
falls under the trip again.} 3060 -800 0 0 0.2 0.2 {}
T {Kick NAND, kicks when vlo is above
the trip and the timer has run out.
It takes below_b, a full logic level,
because det_out tops out near 0.8 V
at the 1.0 V rail and gave a weak kick.} 4620 -740 0 0 0.2 0.2 {}
T {Timer squaring. MTIP, MTIN and
MTDP, MTDN (0.6/0.3 um) turn the
slow RC ramp into timer_d. On the
bare ramp the kick rose over several
ns and could end before it reached
the rail at slow_cold.} 4120 -760 0 0 0.2 0.2 {}
T {MPK, MNK drive the 50 um
kick gate. MKICK, 7 fingers
of about 7 um, pulls lo_p low.} 5200 -700 0 0 0.2 0.2 {}
T {Arm flag. MAS (1 um) sets armed at the first kick,
MAC (1 um) clears it while en is low. MAFP, MAFN
weak keepers 0.15/0.5 um, MAIP, MAIN inverter.
MAOP, MAON (2/1 um) drive lo_arm, about 25 fF of
gate in the LO buffer, which holds the divider
clock low until the tank has been kicked.} 5800 -760 0 0 0.2 0.2 {}
N -2200 -520 -2050 -520 {}
N -2050 -520 -1650 -520 {}
N -1650 -520 -1190 -520 {}
N -1190 -520 -660 -520 {}
N -660 -520 -480 -520 {}
N -480 -520 -200 -520 {}
N -200 -520 140 -520 {}
N 140 -520 400 -520 {}
N 400 -520 620 -520 {}
N 620 -520 880 -520 {}
N 880 -520 1120 -520 {}
N 1120 -520 1340 -520 {}
N 1340 -520 1600 -520 {}
N 1600 -520 1880 -520 {}
N 1880 -520 2140 -520 {}
N 2140 -520 2380 -520 {}
N 2380 -520 2640 -520 {}
N 2640 -520 3780 -520 {}
N 3780 -520 4180 -520 {}
N 4180 -520 4400 -520 {}
N 4400 -520 4800 -520 {}
N 4800 -520 5000 -520 {}
N 5000 -520 5260 -520 {}
N 5260 -520 5900 -520 {}
N 5900 -520 6120 -520 {}
N 6120 -520 6380 -520 {}
N 6380 -520 6620 -520 {}
N -2200 0 -2050 0 {}
N -2050 0 -1770 0 {}
N -1770 0 -1530 0 {}
N -1530 0 -1190 0 {}
N -1190 0 -990 0 {}
N -990 0 -660 0 {}
N -660 0 -380 0 {}
N -380 0 140 0 {}
N 140 0 400 0 {}
N 400 0 620 0 {}
N 620 0 880 0 {}
N 880 0 1120 0 {}
N 1120 0 1340 0 {}
N 1340 0 1600 0 {}
N 1600 0 1880 0 {}
N 1880 0 2140 0 {}
N 2140 0 2380 0 {}
N 2380 0 2640 0 {}
N 2640 0 2880 0 {}
N 2880 0 3120 0 {}
N 3120 0 3340 0 {}
N 3340 0 3560 0 {}
N 3560 0 4000 0 {}
N 4000 0 4180 0 {}
N 4180 0 4400 0 {}
N 4400 0 4800 0 {}
N 4800 0 5260 0 {}
N 5260 0 5460 0 {}
N 5460 0 5900 0 {}
N 5900 0 6120 0 {}
N 6120 0 6380 0 {}
N 6380 0 6620 0 {}
N -2050 -520 -2050 -330 {}
N -2050 -330 -2050 -300 {}
N -2050 -270 -2050 -220 {}
N -2050 -220 -2050 -170 {}
N -2050 -140 -2050 -110 {}
N -2050 -110 -2050 0 {}
N -2090 -300 -2090 -220 {}
N -2090 -220 -2090 -140 {}
N -2190 -220 -2090 -220 {}
N -2050 -220 -1980 -220 {}
N -1650 -520 -1650 -450 {}
N -1650 -450 -1650 -420 {}
N -1650 -390 -1650 -360 {}
N -1740 -420 -1690 -420 {}
N -1770 -360 -1650 -360 {}
N -1650 -360 -1530 -360 {}
N -1770 -360 -1770 -320 {}
N -1770 -320 -1770 -290 {}
N -1530 -360 -1530 -320 {}
N -1530 -320 -1530 -290 {}
N -1890 -290 -1810 -290 {}
N -1490 -290 -1410 -290 {}
N -1770 -260 -1770 -200 {}
N -1770 -200 -1770 -150 {}
N -1530 -260 -1530 -200 {}
N -1530 -200 -1530 -150 {}
N -1770 -120 -1770 -90 {}
N -1770 -90 -1770 0 {}
N -1530 -120 -1530 -90 {}
N -1530 -90 -1530 0 {}
N -1730 -120 -1690 -120 {}
N -1690 -120 -1570 -120 {}
N -1690 -200 -1690 -120 {}
N -1770 -200 -1690 -200 {}
N -1530 -200 -1270 -200 {}
N -1190 -520 -1190 -500 {}
N -1190 -500 -1190 -470 {}
N -1190 -440 -1190 -340 {}
N -1280 -470 -1230 -470 {}
N -1190 -310 -1130 -310 {}
N -1190 -280 -1190 -260 {}
N -1190 -260 -1190 -150 {}
N -1190 -260 -990 -260 {}
N -1190 -120 -1190 -90 {}
N -1190 -90 -1190 0 {}
N -990 -260 -990 -150 {}
N -990 -120 -990 -90 {}
N -990 -90 -990 0 {}
N -1060 -120 -1030 -120 {}
N -1270 -310 -1270 -200 {}
N -1270 -200 -1270 -120 {}
N -1270 -310 -1230 -310 {}
N -1270 -120 -1230 -120 {}
N -990 -260 -740 -260 {}
N -740 -260 -700 -260 {}
N -740 -420 -740 -260 {}
N -740 -420 -700 -420 {}
N -660 -520 -660 -450 {}
N -660 -450 -660 -420 {}
N -480 -520 -480 -450 {}
N -480 -450 -480 -420 {}
N -440 -420 -400 -420 {}
N -660 -390 -660 -330 {}
N -480 -390 -480 -330 {}
N -660 -330 -480 -330 {}
N -660 -330 -660 -290 {}
N -660 -260 -600 -260 {}
N -660 -230 -660 -150 {}
N -660 -120 -660 -90 {}
N -660 -90 -660 0 {}
N -780 -120 -700 -120 {}
N -480 -330 -380 -330 {}
N -380 -330 -240 -330 {}
N -380 -330 -380 -300 {}
N -380 -240 -380 0 {}
N -200 -520 -200 -360 {}
N -200 -360 -200 -330 {}
N -200 -300 -200 -230 {}
N -200 -170 -200 -140 {}
N -200 -140 -260 -140 {}
N 140 -520 140 -450 {}
N 140 -450 140 -420 {}
N 140 -390 140 -270 {}
N 140 -270 140 -150 {}
N 140 -120 140 -90 {}
N 140 -90 140 0 {}
N 100 -420 100 -270 {}
N 100 -270 100 -120 {}
N 20 -270 100 -270 {}
N 140 -270 200 -270 {}
N 400 -520 400 -450 {}
N 400 -450 400 -420 {}
N 400 -390 400 -270 {}
N 400 -270 400 -150 {}
N 400 -120 400 -90 {}
N 400 -90 400 0 {}
N 330 -420 360 -420 {}
N 330 -120 360 -120 {}
N 400 -270 620 -270 {}
N 620 -520 620 -450 {}
N 620 -450 620 -420 {}
N 620 -390 620 -330 {}
N 620 -330 620 -270 {}
N 620 -270 620 -150 {}
N 620 -120 620 -90 {}
N 620 -90 620 0 {}
N 660 -420 660 -210 {}
N 660 -210 660 -120 {}
N 620 -330 840 -330 {}
N 840 -420 840 -330 {}
N 840 -330 840 -120 {}
N 880 -520 880 -450 {}
N 880 -450 880 -420 {}
N 880 -390 880 -210 {}
N 880 -210 880 -150 {}
N 880 -120 880 -90 {}
N 880 -90 880 0 {}
N 660 -210 880 -210 {}
N 880 -210 1060 -210 {}
N 1060 -210 1060 -260 {}
N 1060 -260 1080 -260 {}
N 1120 -520 1120 -450 {}
N 1120 -450 1120 -420 {}
N 1050 -420 1080 -420 {}
N 1120 -390 1120 -330 {}
N 1120 -330 1120 -290 {}
N 1120 -260 1190 -260 {}
N 1120 -230 1120 -150 {}
N 1050 -120 1080 -120 {}
N 1120 -120 1120 -90 {}
N 1120 -90 1120 0 {}
N 1120 -330 1340 -330 {}
N 1340 -520 1340 -450 {}
N 1340 -450 1340 -420 {}
N 1340 -390 1340 -330 {}
N 1340 -330 1340 -150 {}
N 1340 -120 1340 -90 {}
N 1340 -90 1340 0 {}
N 1380 -420 1380 -210 {}
N 1380 -210 1380 -120 {}
N 1340 -330 1560 -330 {}
N 1560 -420 1560 -330 {}
N 1560 -330 1560 -120 {}
N 1600 -520 1600 -450 {}
N 1600 -450 1600 -420 {}
N 1600 -390 1600 -210 {}
N 1600 -210 1600 -150 {}
N 1600 -120 1600 -90 {}
N 1600 -90 1600 0 {}
N 1380 -210 1600 -210 {}
N 1600 -210 1680 -210 {}
N 1880 -520 1880 -450 {}
N 1880 -450 1880 -420 {}
N 1880 -390 1880 -270 {}
N 1880 -270 1880 -150 {}
N 1880 -120 1880 -90 {}
N 1880 -90 1880 0 {}
N 1840 -420 1840 -270 {}
N 1840 -270 1840 -120 {}
N 1780 -270 1840 -270 {}
N 1880 -270 1940 -270 {}
N 2140 -520 2140 -450 {}
N 2140 -450 2140 -420 {}
N 2140 -390 2140 -210 {}
N 2140 -210 2140 -150 {}
N 2140 -120 2140 -90 {}
N 2140 -90 2140 0 {}
N 2180 -420 2180 -330 {}
N 2180 -330 2180 -120 {}
N 2340 -420 2340 -210 {}
N 2340 -210 2340 -120 {}
N 2140 -210 2340 -210 {}
N 2380 -520 2380 -450 {}
N 2380 -450 2380 -420 {}
N 2380 -390 2380 -330 {}
N 2380 -330 2380 -150 {}
N 2380 -120 2380 -90 {}
N 2380 -90 2380 0 {}
N 2180 -330 2380 -330 {}
N 2640 -520 2640 -450 {}
N 2640 -450 2640 -420 {}
N 2570 -420 2600 -420 {}
N 2640 -390 2640 -330 {}
N 2640 -330 2640 -150 {}
N 2570 -120 2600 -120 {}
N 2640 -120 2640 -90 {}
N 2640 -90 2640 0 {}
N 2380 -330 2640 -330 {}
N 2640 -330 2880 -330 {}
N 2880 -330 2880 -150 {}
N 2880 -120 2880 -90 {}
N 2880 -90 2880 0 {}
N 2810 -120 2840 -120 {}
N 2880 -330 3080 -330 {}
N 3080 -330 3080 -120 {}
N 3120 -150 3120 -210 {}
N 3120 -120 3120 -90 {}
N 3120 -90 3120 0 {}
N 3270 -120 3300 -120 {}
N 3340 -150 3340 -210 {}
N 3340 -120 3340 -90 {}
N 3340 -90 3340 0 {}
N 3490 -120 3520 -120 {}
N 3560 -150 3560 -210 {}
N 3560 -120 3560 -90 {}
N 3560 -90 3560 0 {}
N 3780 -520 3780 -510 {}
N 3780 -510 3780 -480 {}
N 3710 -480 3740 -480 {}
N 3780 -450 3780 -400 {}
N 3710 -370 3740 -370 {}
N 3780 -370 3860 -370 {}
N 3780 -340 3780 -300 {}
N 3780 -240 3780 -210 {}
N 3120 -210 3340 -210 {}
N 3340 -210 3560 -210 {}
N 3560 -210 3780 -210 {}
N 3780 -210 4000 -210 {}
N 4000 -210 4140 -210 {}
N 4000 -210 4000 -190 {}
N 4000 -130 4000 0 {}
N 4140 -420 4140 -210 {}
N 4140 -210 4140 -120 {}
N 4180 -520 4180 -450 {}
N 4180 -450 4180 -420 {}
N 4180 -390 4180 -270 {}
N 4180 -270 4180 -150 {}
N 4180 -120 4180 -90 {}
N 4180 -90 4180 0 {}
N 4180 -270 4360 -270 {}
N 4360 -420 4360 -270 {}
N 4360 -270 4360 -120 {}
N 4400 -520 4400 -450 {}
N 4400 -450 4400 -420 {}
N 4400 -390 4400 -270 {}
N 4400 -270 4400 -150 {}
N 4400 -120 4400 -90 {}
N 4400 -90 4400 0 {}
N 4400 -270 4580 -270 {}
N 4580 -420 4580 -270 {}
N 4580 -270 4580 -120 {}
N 4580 -420 4760 -420 {}
N 4580 -120 4760 -120 {}
N 4800 -520 4800 -450 {}
N 4800 -450 4800 -420 {}
N 5000 -520 5000 -450 {}
N 5000 -450 5000 -420 {}
N 5040 -420 5080 -420 {}
N 4800 -390 4800 -330 {}
N 5000 -390 5000 -330 {}
N 4800 -330 5000 -330 {}
N 4800 -330 4800 -290 {}
N 5000 -330 5220 -330 {}
N 4800 -260 4870 -260 {}
N 4700 -260 4760 -260 {}
N 4800 -230 4800 -150 {}
N 4800 -120 4800 -90 {}
N 4800 -90 4800 0 {}
N 5260 -520 5260 -450 {}
N 5260 -450 5260 -420 {}
N 5220 -420 5220 -330 {}
N 5220 -330 5220 -120 {}
N 5260 -390 5260 -270 {}
N 5260 -270 5260 -150 {}
N 5260 -120 5260 -90 {}
N 5260 -90 5260 0 {}
N 5260 -270 5380 -270 {}
N 5380 -270 5380 -120 {}
N 5380 -120 5420 -120 {}
N 5460 -120 5460 -90 {}
N 5460 -90 5460 0 {}
N 5460 -150 5460 -330 {}
N 5460 -330 5560 -330 {}
N 5810 -420 5860 -420 {}
N 5900 -520 5900 -450 {}
N 5900 -450 5900 -420 {}
N 5900 -390 5900 -330 {}
N 5900 -330 5900 -150 {}
N 5810 -120 5860 -120 {}
N 5900 -120 5900 -90 {}
N 5900 -90 5900 0 {}
N 5900 -330 6120 -330 {}
N 6120 -330 6340 -330 {}
N 6120 -520 6120 -450 {}
N 6120 -450 6120 -420 {}
N 6120 -390 6120 -330 {}
N 6120 -330 6120 -150 {}
N 6120 -120 6120 -90 {}
N 6120 -90 6120 0 {}
N 6160 -420 6160 -210 {}
N 6160 -210 6160 -120 {}
N 6340 -420 6340 -330 {}
N 6340 -330 6340 -120 {}
N 6380 -520 6380 -450 {}
N 6380 -450 6380 -420 {}
N 6380 -390 6380 -210 {}
N 6380 -210 6380 -150 {}
N 6380 -120 6380 -90 {}
N 6380 -90 6380 0 {}
N 6160 -210 6380 -210 {}
N 6380 -210 6580 -210 {}
N 6580 -420 6580 -210 {}
N 6580 -210 6580 -120 {}
N 6620 -520 6620 -450 {}
N 6620 -450 6620 -420 {}
N 6620 -390 6620 -270 {}
N 6620 -270 6620 -150 {}
N 6620 -120 6620 -90 {}
N 6620 -90 6620 0 {}
N 6620 -270 6740 -270 {}
C {devices/iopin.sym} -2200 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -2200 0 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -1890 -290 0 1 {name=p3 lab=vlo}
C {devices/ipin.sym} -1410 -290 0 1 {name=p4 lab=vref_lo}
C {devices/ipin.sym} -2190 -220 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -780 -120 0 0 {name=p6 lab=pre_en}
C {devices/ipin.sym} 20 -270 0 0 {name=p7 lab=clk}
C {devices/iopin.sym} 5560 -330 0 0 {name=p8 lab=lo_p}
C {devices/opin.sym} 6740 -270 0 0 {name=p9 lab=lo_arm}
C {sg13g2_pr/sg13_lv_pmos.sym} -2070 -300 0 0 {name=MPEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2070 -140 0 0 {name=MNEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1980 -220 0 1 {name=l1 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1670 -420 0 0 {name=MT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1740 -420 0 0 {name=l2 lab=en_b}
C {devices/lab_wire.sym} -1760 -360 0 1 {name=l3 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -1790 -290 0 0 {name=MA l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1510 -290 0 1 {name=MR l=0.25u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1750 -120 0 1 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1550 -120 0 0 {name=ML2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -1760 -200 0 1 {name=l4 lab=det_a}
C {devices/lab_wire.sym} -1520 -200 0 1 {name=l5 lab=det_out}
C {sg13g2_pr/sg13_lv_pmos.sym} -1210 -470 0 0 {name=MUP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1280 -470 0 0 {name=l6 lab=en_b}
C {devices/lab_wire.sym} -1190 -350 1 0 {name=l7 lab=below_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} -1210 -310 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1130 -310 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1210 -120 0 0 {name=MND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1010 -120 0 0 {name=MND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1060 -120 0 0 {name=l9 lab=en_b}
C {devices/lab_wire.sym} -980 -260 0 1 {name=l10 lab=below}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -420 0 0 {name=MPG_0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -420 0 1 {name=MPG_1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -400 -420 0 1 {name=l11 lab=pre_en}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -260 0 0 {name=MNG_0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -260 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} -660 -160 1 0 {name=l13 lab=pre_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -120 0 0 {name=MNG_1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} -380 -270 0 0 {name=CW_pre m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_wire.sym} -370 -330 0 1 {name=l14 lab=pre_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -330 0 0 {name=MPRE l=0.13u w=240u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} -200 -240 1 0 {name=l15 lab=pre_src}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RPRE w=25e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=44}
C {devices/lab_pin.sym} -260 -140 0 0 {name=l16 lab=vlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 0 {name=MCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -120 0 0 {name=MCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l17 lab=clk_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -420 0 0 {name=MSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -420 0 0 {name=l18 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -120 0 0 {name=MSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -120 0 0 {name=l19 lab=clk}
C {devices/lab_wire.sym} 410 -270 0 1 {name=l20 lab=seen_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -420 0 1 {name=MSFP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -120 0 1 {name=MSFN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -420 0 0 {name=MSIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -120 0 0 {name=MSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 900 -210 0 1 {name=l21 lab=seen}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -420 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 -420 0 0 {name=l22 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -260 0 0 {name=MRS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1190 -260 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 1120 -160 1 0 {name=l24 lab=ran_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=MRS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 -120 0 0 {name=l25 lab=clk_b}
C {devices/lab_wire.sym} 1130 -330 0 1 {name=l26 lab=ran_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -420 0 1 {name=MFP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -120 0 1 {name=MFN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -420 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -120 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -210 0 1 {name=l27 lab=ran}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -420 0 0 {name=MBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -120 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -270 0 0 {name=l28 lab=below}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l29 lab=below_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -420 0 1 {name=MKIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -120 0 1 {name=MKIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 2150 -210 0 1 {name=l30 lab=kicked_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -420 0 0 {name=MKFP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -120 0 0 {name=MKFN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -420 0 0 {name=MKS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 -420 0 0 {name=l31 lab=kick_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -120 0 0 {name=MKC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 -120 0 0 {name=l32 lab=below}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -120 0 0 {name=MKE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2810 -120 0 0 {name=l33 lab=en_b}
C {devices/lab_wire.sym} 2900 -330 0 1 {name=l34 lab=kicked}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -120 0 0 {name=MDK l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -120 0 0 {name=MDC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 -120 0 0 {name=l35 lab=ran}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -120 0 0 {name=MDR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3490 -120 0 0 {name=l36 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -480 0 0 {name=MTC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3710 -480 0 0 {name=l37 lab=en_b}
C {devices/lab_wire.sym} 3780 -425 0 0 {name=l46 lab=timer_feed}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -370 0 0 {name=MTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3710 -370 0 0 {name=l47 lab=ran}
C {devices/lab_pin.sym} 3860 -370 0 1 {name=l48 lab=vdd}
C {devices/lab_wire.sym} 3780 -320 0 0 {name=l38 lab=timer_top}
C {sg13g2_pr/rppd.sym} 3780 -270 0 0 {name=RT w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=23k}
C {sg13g2_pr/cap_cmim.sym} 4000 -160 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 4010 -210 0 1 {name=l39 lab=timer}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -420 0 0 {name=MTIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -120 0 0 {name=MTIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 4190 -270 0 1 {name=l49 lab=timer_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 -420 0 0 {name=MTDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 -120 0 0 {name=MTDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 4410 -270 0 1 {name=l50 lab=timer_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 -420 0 0 {name=MPK_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5020 -420 0 1 {name=MPK_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5080 -420 0 1 {name=l40 lab=below_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 -260 0 0 {name=MNK_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4870 -260 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 4700 -260 0 0 {name=l42 lab=below_b}
C {devices/lab_wire.sym} 4800 -160 1 0 {name=l43 lab=kick_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 -120 0 0 {name=MNK_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 5010 -330 0 1 {name=l44 lab=kick_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -420 0 0 {name=MPK l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 -120 0 0 {name=MNK l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 5270 -270 0 1 {name=l45 lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 -120 0 0 {name=MKICK l=0.13u w=50u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 -420 0 0 {name=MAS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5810 -420 0 0 {name=l51 lab=kick_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 -120 0 0 {name=MAC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5810 -120 0 0 {name=l52 lab=en_b}
C {devices/lab_wire.sym} 5910 -330 0 1 {name=l53 lab=armed}
C {sg13g2_pr/sg13_lv_pmos.sym} 6140 -420 0 1 {name=MAFP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6140 -120 0 1 {name=MAFN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6360 -420 0 0 {name=MAIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 -120 0 0 {name=MAIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 6400 -210 0 1 {name=l54 lab=armed_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -420 0 0 {name=MAOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -120 0 0 {name=MAON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
