v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p_lo_p lab=lo_p}
C {devices/lab_pin.sym} -400 -400 0 1 {name=l_lo_p sig_type=std_logic lab=lo_p}
C {devices/ipin.sym} -400 -380 0 0 {name=p_lo_n lab=lo_n}
C {devices/lab_pin.sym} -400 -380 0 1 {name=l_lo_n sig_type=std_logic lab=lo_n}
C {devices/opin.sym} -400 -360 0 0 {name=p_clk lab=clk}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l_clk sig_type=std_logic lab=clk}
C {devices/iopin.sym} -400 -340 0 0 {name=p_vdd lab=vdd}
C {devices/lab_pin.sym} -400 -340 0 1 {name=l_vdd sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p_vss lab=vss}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l_vss sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l0_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l0_g sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l0_d sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l0_b sig_type=std_logic lab=vdd}
T {2x NMOS, near-equal edges} 290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l1_d sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l1_g sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l1_b sig_type=std_logic lab=vss}
T {drives 10 fF divider input, under 30 fF on lo_p} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l2_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l2_g sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l2_d sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l2_b sig_type=std_logic lab=vdd}
T {dummy, matches MP1} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l3_d sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l3_g sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l3_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l3_b sig_type=std_logic lab=vss}
T {dummy, matches MN1} 1190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=C1 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l4_c0 sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l4_c1 sig_type=std_logic lab=vss}
T {dummy load, 10 fF like the divider} 1490 -320 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -140 0 0 {name=CW1 value=3f m=1}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l5_p sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l5_m sig_type=std_logic lab=vss}
T {wire estimate, buffer output} 290 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -140 0 0 {name=CW2 value=3f m=1}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l6_p sig_type=std_logic lab=clk_dummy}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l6_m sig_type=std_logic lab=vss}
T {wire estimate, dummy output} 590 -160 0 0 0.2 0.2 {}
