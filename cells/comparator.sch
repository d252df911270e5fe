v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Filtered PMOS-input StrongARM with NAND SR latch} -1240 -680 0 0 0.4 0.4 {}
T {CW1 to CW8 are wire estimates.} -1240 -610 0 0 0.25 0.25 {}
T {R1, C1 1.05 kohm and 1.6 pF, 96 MHz low-pass.
Each evaluation kicks about 50 fC back into
the filter, 60 mV on the 0.8 pF of the first cut.} -1010 -480 0 0 0.2 0.2 {}
T {R2, C2 match R1, C1, so that both
inputs recover alike from the kickback} 790 -480 0 0 0.2 0.2 {}
T {MPT tail switch. A current-limiting 2 um tail
took the decision time at slow_cold from
1.56 to 2.08 ns.} 110 -480 0 0 0.2 0.2 {}
T {MP1, MP2 input pair, separate instances so
that they mismatch, 0.6 um long for the
decision time at slow_cold} 200 -345 0 0 0.2 0.2 {}
T {MP3, MP4 latch PMOS 9 um by 0.2 um
MN5, MN6 latch NMOS 6 um by 0.5 um
Pair, tail, latch, resets (1.5 um) and
clock inverter were scaled by three
against the latch offset. The short
latch PMOS keep the decision time
at slow_cold.} -105 100 0 0 0.2 0.2 {}
T {C3, C4 30 fF on x1 and x2 lengthen the integration, for more gain ahead of the latch.
40 fF and 80 fF took the decision time at slow_cold to 2.26 ns and about 3 ns.} -700 310 0 0 0.2 0.2 {}
T {MPC, MNC clock inverter 6 um and 3 um,
scaled with the core} -1240 310 0 0 0.2 0.2 {}
T {NAND SR latch} 1620 -480 0 0 0.25 0.25 {}
T {MP11, MN11 and MP12, MN12 isolate outp and outn from the SR latch,
with 1 um NMOS from the offset pass} 1000 310 0 0 0.2 0.2 {}
N -1240 -500 -1060 -500 {}
N -1060 -500 0 -500 {}
N 0 -500 1100 -500 {}
N 1100 -500 1280 -500 {}
N 1280 -500 1480 -500 {}
N 1480 -500 1920 -500 {}
N 1920 -500 2120 -500 {}
N 2120 -500 2300 -500 {}
N -1240 280 -1060 280 {}
N -1060 280 -960 280 {}
N -960 280 -780 280 {}
N -780 280 -680 280 {}
N -680 280 -580 280 {}
N -580 280 -460 280 {}
N -460 280 -380 280 {}
N -380 280 -280 280 {}
N -280 280 -120 280 {}
N -120 280 120 280 {}
N 120 280 280 280 {}
N 280 280 380 280 {}
N 380 280 460 280 {}
N 460 280 580 280 {}
N 580 280 680 280 {}
N 680 280 780 280 {}
N 780 280 1100 280 {}
N 1100 280 1480 280 {}
N 1480 280 1600 280 {}
N 1600 280 1800 280 {}
N 1800 280 1920 280 {}
N 1920 280 2300 280 {}
N 0 -500 0 -450 {}
N 0 -450 0 -420 {}
N 0 -390 0 -350 {}
N -200 -350 -120 -350 {}
N -120 -350 0 -350 {}
N 0 -350 120 -350 {}
N -120 -350 -120 -300 {}
N 120 -350 120 -300 {}
N -120 -270 -50 -270 {}
N 120 -270 50 -270 {}
N -120 -240 -120 -200 {}
N -120 -200 -120 -160 {}
N 120 -240 120 -200 {}
N 120 -200 120 -160 {}
N -120 -130 -170 -130 {}
N 120 -130 170 -130 {}
N -120 -100 -80 -100 {}
N 120 -100 80 -100 {}
N -80 -130 80 -100 {}
N 80 -130 -80 -100 {}
N -120 -100 -120 -40 {}
N -120 -40 -120 0 {}
N -120 0 -120 20 {}
N 120 -100 120 -40 {}
N 120 -40 120 0 {}
N 120 0 120 20 {}
N -120 0 -80 0 {}
N 120 0 80 0 {}
N -80 50 80 0 {}
N 80 50 -80 0 {}
N -120 50 -120 80 {}
N -120 80 -120 280 {}
N 120 50 120 80 {}
N 120 80 120 280 {}
N -120 -40 -280 -40 {}
N -280 -40 -380 -40 {}
N -280 -40 -280 -30 {}
N -380 -40 -380 -30 {}
N -280 0 -280 30 {}
N -280 30 -280 280 {}
N -380 30 -380 280 {}
N -120 -200 -460 -200 {}
N -460 -200 -580 -200 {}
N -580 -200 -680 -200 {}
N -580 -200 -580 -170 {}
N -680 -200 -680 -170 {}
N -460 -170 -460 -140 {}
N -460 -140 -460 280 {}
N -580 -110 -580 280 {}
N -680 -110 -680 280 {}
N -160 -270 -780 -270 {}
N -780 -270 -840 -270 {}
N -780 -270 -780 -260 {}
N -780 -200 -780 280 {}
N -960 -270 -900 -270 {}
N -1060 -150 -1060 -180 {}
N -1060 -180 -1060 -500 {}
N -1060 60 -1060 90 {}
N -1060 90 -1060 280 {}
N -1140 -150 -1100 -150 {}
N -1140 60 -1100 60 {}
N -1140 -150 -1140 -40 {}
N -1140 -40 -1140 60 {}
N -1200 -40 -1140 -40 {}
N -1060 -120 -1060 -40 {}
N -1060 -40 -1060 30 {}
N -1060 -40 -960 -40 {}
N -960 -40 -900 -40 {}
N -960 -40 -960 -30 {}
N -960 30 -960 280 {}
N 120 -40 280 -40 {}
N 280 -40 380 -40 {}
N 280 -40 280 -30 {}
N 380 -40 380 -30 {}
N 280 0 280 30 {}
N 280 30 280 280 {}
N 380 30 380 280 {}
N 120 -200 460 -200 {}
N 460 -200 580 -200 {}
N 580 -200 680 -200 {}
N 580 -200 580 -170 {}
N 680 -200 680 -170 {}
N 460 -170 460 -140 {}
N 460 -140 460 280 {}
N 580 -110 580 280 {}
N 680 -110 680 280 {}
N 160 -270 780 -270 {}
N 780 -270 840 -270 {}
N 780 -270 780 -260 {}
N 780 -200 780 280 {}
N 900 -270 960 -270 {}
N 1100 -150 1100 -180 {}
N 1100 -180 1100 -500 {}
N 1100 60 1100 90 {}
N 1100 90 1100 280 {}
N 1040 -150 1060 -150 {}
N 1040 60 1060 60 {}
N 1040 -150 1040 -40 {}
N 1040 -40 1040 60 {}
N 1000 -40 1040 -40 {}
N 1100 -120 1100 -40 {}
N 1100 -40 1100 30 {}
N 1100 -40 1220 -40 {}
N 1220 -150 1220 -40 {}
N 1220 -40 1220 30 {}
N 1220 -150 1240 -150 {}
N 1220 30 1440 30 {}
N 1280 -150 1280 -180 {}
N 1280 -180 1280 -500 {}
N 1480 -150 1480 -180 {}
N 1480 -180 1480 -500 {}
N 1280 -120 1280 -80 {}
N 1280 -80 1480 -80 {}
N 1480 -120 1480 -80 {}
N 1480 -80 1480 -60 {}
N 1480 -60 1480 0 {}
N 1480 30 1580 30 {}
N 1480 60 1480 100 {}
N 1480 130 1480 160 {}
N 1480 160 1480 280 {}
N 1520 -150 1600 -150 {}
N 1520 130 1600 130 {}
N 1600 -150 1600 -20 {}
N 1600 -20 1600 130 {}
N 1600 130 1600 160 {}
N 1600 220 1600 280 {}
N 1480 -60 1680 -60 {}
N 1680 -60 1800 -60 {}
N 1680 -60 1680 -300 {}
N 1680 -300 1720 -300 {}
N 1920 -150 1920 -180 {}
N 1920 -180 1920 -500 {}
N 2120 -150 2120 -180 {}
N 2120 -180 2120 -500 {}
N 1920 -120 1920 -80 {}
N 1920 -80 2120 -80 {}
N 2120 -120 2120 -80 {}
N 1920 -80 1920 -20 {}
N 1920 -20 1920 0 {}
N 1920 30 1820 30 {}
N 1920 60 1920 100 {}
N 1920 130 1920 160 {}
N 1920 160 1920 280 {}
N 1800 -150 1880 -150 {}
N 1800 130 1880 130 {}
N 1800 -150 1800 -60 {}
N 1800 -60 1800 130 {}
N 1800 130 1800 160 {}
N 1800 220 1800 280 {}
N 1920 -20 1720 -20 {}
N 1720 -20 1600 -20 {}
N 1720 -20 1720 240 {}
N 1720 240 1760 240 {}
N 2160 -150 2180 -150 {}
N 2180 -150 2180 -40 {}
N 2180 -40 2180 30 {}
N 1960 30 2180 30 {}
N 2300 -150 2300 -180 {}
N 2300 -180 2300 -500 {}
N 2300 60 2300 90 {}
N 2300 90 2300 280 {}
N 2300 -120 2300 -40 {}
N 2300 -40 2300 30 {}
N 2300 -40 2180 -40 {}
N 2340 -150 2360 -150 {}
N 2340 60 2360 60 {}
N 2360 -150 2360 -40 {}
N 2360 -40 2360 60 {}
N 2360 -40 2400 -40 {}
C {devices/ipin.sym} -960 -270 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} 960 -270 0 1 {name=p2 lab=vref}
C {devices/ipin.sym} -1200 -40 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 1720 -300 0 0 {name=p4 lab=q}
C {devices/opin.sym} 1760 240 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -1240 -500 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -1240 280 0 1 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -870 -270 3 0 {name=R1 w=1.0e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.05k}
C {sg13g2_pr/cap_cmim.sym} -780 -230 0 0 {name=C1 model=cap_cmim w=32.5e-6 l=32.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 870 -270 1 1 {name=R2 w=1.0e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.05k}
C {sg13g2_pr/cap_cmim.sym} 780 -230 0 1 {name=C2 model=cap_cmim w=32.5e-6 l=32.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -150 0 0 {name=MPC l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 60 0 0 {name=MNC l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -900 -40 0 1 {name=l1 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -420 0 0 {name=MPT l=0.13u w=24.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -420 0 0 {name=l2 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -270 0 0 {name=MP1 l=0.6u w=48.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -50 -270 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -270 0 1 {name=MP2 l=0.6u w=48.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 50 -270 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -130 0 1 {name=MP3 l=0.2u w=9.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -170 -130 0 0 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -130 0 0 {name=MP4 l=0.2u w=9.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -130 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 50 0 1 {name=MN5 l=0.5u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MN6 l=0.5u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -320 0 0 0 {name=l7 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 1 {name=MN8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -170 0 0 {name=MN9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 -170 0 0 {name=l9 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -170 0 1 {name=MN10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l10 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -150 0 0 {name=MP11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 60 0 0 {name=MN11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -40 0 0 {name=l11 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -150 0 1 {name=MP12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 60 0 1 {name=MN12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -40 0 1 {name=l12 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -150 0 0 {name=MP13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 1 {name=MP14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 30 0 0 {name=MN13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 130 0 1 {name=MN14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -150 0 1 {name=MP15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MP16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 30 0 1 {name=MN15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 130 0 0 {name=MN16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} -200 -320 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -200 -290 0 0 {name=l15 lab=vss}
C {devices/capa.sym} -680 -140 0 1 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 680 -140 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} -380 0 0 1 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 380 0 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} -960 0 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 1800 190 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 1600 190 0 1 {name=CW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {sg13g2_pr/cap_cmim.sym} -580 -140 0 0 {name=C3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 -140 0 1 {name=C4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -640 -270 0 0 {name=l16 lab=vinf}
C {devices/lab_wire.sym} 640 -270 0 1 {name=l17 lab=vreff}
C {devices/lab_wire.sym} -60 -350 0 0 {name=l18 lab=tail}
C {devices/lab_wire.sym} -220 -200 0 0 {name=l19 lab=x1}
C {devices/lab_wire.sym} 220 -200 0 1 {name=l20 lab=x2}
C {devices/lab_wire.sym} -220 -40 0 0 {name=l21 lab=outp}
C {devices/lab_wire.sym} 220 -40 0 1 {name=l22 lab=outn}
C {devices/lab_wire.sym} 1200 -40 0 0 {name=l23 lab=setb}
C {devices/lab_wire.sym} 2260 -40 0 0 {name=l24 lab=resetb}
C {devices/lab_wire.sym} 1480 80 0 0 {name=l25 lab=ns}
C {devices/lab_wire.sym} 1920 80 0 1 {name=l26 lab=nr}
