v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p_lo_p lab=lo_p}
C {devices/lab_pin.sym} -600 -400 0 1 {name=l1 lab=lo_p}
C {devices/iopin.sym} -600 -380 0 0 {name=p_lo_n lab=lo_n}
C {devices/lab_pin.sym} -600 -380 0 1 {name=l2 lab=lo_n}
C {devices/opin.sym} -600 -360 0 0 {name=p_clk lab=clk}
C {devices/lab_pin.sym} -600 -360 0 1 {name=l3 lab=clk}
C {devices/ipin.sym} -600 -340 0 0 {name=p_en lab=en}
C {devices/lab_pin.sym} -600 -340 0 1 {name=l4 lab=en}
C {devices/iopin.sym} -600 -320 0 0 {name=p_vdd lab=vdd}
C {devices/lab_pin.sym} -600 -320 0 1 {name=l5 lab=vdd}
C {devices/iopin.sym} -600 -300 0 0 {name=p_vss lab=vss}
C {devices/lab_pin.sym} -600 -300 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=MFT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 670 0 1 {name=l7 lab=vss_sw}
C {devices/lab_pin.sym} -120 700 0 0 {name=l8 lab=en}
C {devices/lab_pin.sym} -80 730 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -80 700 0 1 {name=l10 lab=vss}
T {footer for both first stages, about 30 mV drop} -40 680 0 0 0.2 0.2 {}
T {With en low the first stages are held high, so clk rests low. A TSPC stage whose clock rests high leaks about 40 uA at ff and 85 C.} -400 820 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CCP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l11 lab=lo_p}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l12 lab=gate_p}
T {coupling, 150 fF against about 25 fF of gate, so DC level and swing of the tank do not matter} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l14 lab=gate_p}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l15 lab=amp_p}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l16 lab=vdd}
T {first stage, self-biased at its threshold, sized for gain at slow_hot} 260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=M1PN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l17 lab=amp_p}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l18 lab=gate_p}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l19 lab=vss_sw}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RFP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l21 lab=amp_p}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l22 lab=gate_p}
T {20 kohm feedback, corner near 80 MHz} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MPUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 180 60 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 220 90 0 1 {name=l25 lab=amp_p}
C {devices/lab_pin.sym} 220 60 0 1 {name=l26 lab=vdd}
T {holds the stage high when disabled} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=M2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l28 lab=amp_p}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l29 lab=clk}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l30 lab=vdd}
T {second stage squares the edges for the divider} 660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=M2PN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l31 lab=clk}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l32 lab=amp_p}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CCN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l35 lab=lo_n}
C {devices/lab_pin.sym} 200 230 0 1 {name=l36 lab=gate_n}
T {dummy, matches the tank load of the live side} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=M1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 350 0 0 {name=l38 lab=gate_n}
C {devices/lab_pin.sym} 220 380 0 1 {name=l39 lab=amp_n}
C {devices/lab_pin.sym} 220 350 0 1 {name=l40 lab=vdd}
T {dummy first stage} 260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M1NN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l41 lab=amp_n}
C {devices/lab_pin.sym} 180 450 0 0 {name=l42 lab=gate_n}
C {devices/lab_pin.sym} 220 480 0 1 {name=l43 lab=vss_sw}
C {devices/lab_pin.sym} 220 450 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RFN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l45 lab=amp_n}
C {devices/lab_pin.sym} 400 430 0 1 {name=l46 lab=gate_n}
T {dummy feedback} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MPUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 180 560 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 220 590 0 1 {name=l49 lab=amp_n}
C {devices/lab_pin.sym} 220 560 0 1 {name=l50 lab=vdd}
T {dummy hold} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=M2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 580 350 0 0 {name=l52 lab=amp_n}
C {devices/lab_pin.sym} 620 380 0 1 {name=l53 lab=clk_dummy}
C {devices/lab_pin.sym} 620 350 0 1 {name=l54 lab=vdd}
T {dummy second stage keeps the Miller load equal} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M2NN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l55 lab=clk_dummy}
C {devices/lab_pin.sym} 580 450 0 0 {name=l56 lab=amp_n}
C {devices/lab_pin.sym} 620 480 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l58 lab=vss}
C {devices/capa.sym} 900 -300 0 0 {name=CW0 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l59 lab=gate_p}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l60 lab=vss}
T {wire estimate} 940 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -180 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l61 lab=gate_n}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l62 lab=vss}
T {wire estimate} 940 -190 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -60 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 -90 0 1 {name=l63 lab=amp_p}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l64 lab=vss}
T {wire estimate} 940 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 60 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 30 0 1 {name=l65 lab=amp_n}
C {devices/lab_pin.sym} 900 90 0 1 {name=l66 lab=vss}
T {wire estimate} 940 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 180 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 150 0 1 {name=l67 lab=clk}
C {devices/lab_pin.sym} 900 210 0 1 {name=l68 lab=vss}
T {wire estimate} 940 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 300 0 0 {name=CW5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 270 0 1 {name=l69 lab=clk_dummy}
C {devices/lab_pin.sym} 900 330 0 1 {name=l70 lab=vss}
T {wire estimate} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CDL model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l71 lab=clk_dummy}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l72 lab=vss}
T {stands for the divider input on the dummy output} 1140 -310 0 0 0.2 0.2 {}
