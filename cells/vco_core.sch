v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_lo_p lab=lo_p}
C {devices/lab_pin.sym} -400 -400 0 1 {name=l_lo_p sig_type=std_logic lab=lo_p}
C {devices/iopin.sym} -400 -380 0 0 {name=p_lo_n lab=lo_n}
C {devices/lab_pin.sym} -400 -380 0 1 {name=l_lo_n sig_type=std_logic lab=lo_n}
C {devices/ipin.sym} -400 -360 0 0 {name=p_band0 lab=band0}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l_band0 sig_type=std_logic lab=band0}
C {devices/ipin.sym} -400 -340 0 0 {name=p_band1 lab=band1}
C {devices/lab_pin.sym} -400 -340 0 1 {name=l_band1 sig_type=std_logic lab=band1}
C {devices/ipin.sym} -400 -320 0 0 {name=p_band2 lab=band2}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l_band2 sig_type=std_logic lab=band2}
C {devices/ipin.sym} -400 -300 0 0 {name=p_band3 lab=band3}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l_band3 sig_type=std_logic lab=band3}
C {devices/ipin.sym} -400 -280 0 0 {name=p_band4 lab=band4}
C {devices/lab_pin.sym} -400 -280 0 1 {name=l_band4 sig_type=std_logic lab=band4}
C {devices/ipin.sym} -400 -270 0 0 {name=p_en lab=en}
C {devices/lab_pin.sym} -400 -270 0 1 {name=l_en sig_type=std_logic lab=en}
C {devices/iopin.sym} -400 -260 0 0 {name=p_vdd lab=vdd}
C {devices/lab_pin.sym} -400 -260 0 1 {name=l_vdd sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p_vss lab=vss}
C {devices/lab_pin.sym} -400 -240 0 1 {name=l_vss sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M1 l=0.13u w=500u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l0_d sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l0_g sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l0_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l0_b sig_type=std_logic lab=vss}
T {pair, 500 um keeps the node budget} 290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M2 l=0.13u w=500u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l1_d sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l1_g sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l1_b sig_type=std_logic lab=vss}
T {pair, matches M1} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CC1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l2_c0 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l2_c1 sig_type=std_logic lab=gate_p}
T {gate coupling, 5x pair Cgg} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CC2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l3_c0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l3_c1 sig_type=std_logic lab=gate_n}
T {gate coupling, matches CC1} 1190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=RG1 model=rppd w=0.5e-6 l=1.2e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l4_p sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l4_m sig_type=std_logic lab=gate_bias}
T {gate feed, about 2 ns with the gate node cap} 1490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -140 0 0 {name=RG2 model=rppd w=0.5e-6 l=1.2e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l5_p sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l5_m sig_type=std_logic lab=gate_bias}
T {matches RG1} 290 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -140 0 0 {name=RB model=rppd w=1e-6 l=6e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l6_p sig_type=std_logic lab=bias_top}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l6_m sig_type=std_logic lab=gate_bias}
T {sets the diode current, a few hundred uA for a fast start} 590 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -140 0 0 {name=MB2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l7_d sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l7_g sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l7_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l7_b sig_type=std_logic lab=vss}
T {diode at pair L, gate bias near the threshold} 890 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -140 0 0 {name=CG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l8_c0 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l8_c1 sig_type=std_logic lab=vss}
T {decap, quiet at 2 f0} 1190 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -140 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l9_c0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1400 -110 0 1 {name=l9_c1 sig_type=std_logic lab=lo_n}
T {fixed tank cap, sets the band position} 1490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 20 0 0 {name=CA0 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l10_c0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 200 50 0 1 {name=l10_c1 sig_type=std_logic lab=sw_p0}
T {bit 0, 1 unit caps} 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 20 0 0 {name=CB0 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -10 0 1 {name=l11_c0 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 500 50 0 1 {name=l11_c1 sig_type=std_logic lab=sw_n0}
T {bit 0, mirrors CA0} 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MS0 l=0.13u w=13.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l12_d sig_type=std_logic lab=sw_p0}
C {devices/lab_pin.sym} 780 20 0 1 {name=l12_g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 820 50 0 1 {name=l12_s sig_type=std_logic lab=sw_n0}
C {devices/lab_pin.sym} 820 20 0 0 {name=l12_b sig_type=std_logic lab=vss}
T {unit switch, Q over 60 at ss} 890 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 20 0 0 {name=RA0 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1100 -10 0 1 {name=l13_p sig_type=std_logic lab=sw_p0}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l13_m sig_type=std_logic lab=band_b0}
T {bias, 10k keeps bank Q} 1190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 20 0 0 {name=RB0 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1400 -10 0 1 {name=l14_p sig_type=std_logic lab=sw_n0}
C {devices/lab_pin.sym} 1400 50 0 1 {name=l14_m sig_type=std_logic lab=band_b0}
T {bias, matches RA} 1490 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 1 {name=l15_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 180 0 1 {name=l15_g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 220 210 0 1 {name=l15_d sig_type=std_logic lab=band_b0}
C {devices/lab_pin.sym} 220 180 0 0 {name=l15_b sig_type=std_logic lab=vdd}
T {bias inverter, off-state lift to vdd} 290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 150 0 1 {name=l16_d sig_type=std_logic lab=band_b0}
C {devices/lab_pin.sym} 480 180 0 1 {name=l16_g sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 520 210 0 1 {name=l16_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 180 0 0 {name=l16_b sig_type=std_logic lab=vss}
T {bias inverter, DC only} 590 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 180 0 0 {name=CA1 model=cap_cmim w=6e-6 l=6e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 150 0 1 {name=l17_c0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 800 210 0 1 {name=l17_c1 sig_type=std_logic lab=sw_p1}
T {bit 1, 2 unit caps} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 180 0 0 {name=CB1 model=cap_cmim w=6e-6 l=6e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l18_c0 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l18_c1 sig_type=std_logic lab=sw_n1}
T {bit 1, mirrors CA1} 1190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=MS1 l=0.13u w=13.5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l19_d sig_type=std_logic lab=sw_p1}
C {devices/lab_pin.sym} 1380 180 0 1 {name=l19_g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l19_s sig_type=std_logic lab=sw_n1}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l19_b sig_type=std_logic lab=vss}
T {unit switch, Q over 60 at ss} 1490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 340 0 0 {name=RA1 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 200 310 0 1 {name=l20_p sig_type=std_logic lab=sw_p1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l20_m sig_type=std_logic lab=band_b1}
T {bias, 10k keeps bank Q} 290 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 340 0 0 {name=RB1 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 500 310 0 1 {name=l21_p sig_type=std_logic lab=sw_n1}
C {devices/lab_pin.sym} 500 370 0 1 {name=l21_m sig_type=std_logic lab=band_b1}
T {bias, matches RA} 590 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 310 0 1 {name=l22_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 340 0 1 {name=l22_g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l22_d sig_type=std_logic lab=band_b1}
C {devices/lab_pin.sym} 820 340 0 0 {name=l22_b sig_type=std_logic lab=vdd}
T {bias inverter, off-state lift to vdd} 890 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l23_d sig_type=std_logic lab=band_b1}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l23_g sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l23_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l23_b sig_type=std_logic lab=vss}
T {bias inverter, DC only} 1190 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 340 0 0 {name=CA2 model=cap_cmim w=6e-6 l=6e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 310 0 1 {name=l24_c0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l24_c1 sig_type=std_logic lab=sw_p2}
T {bit 2, 4 unit caps} 1490 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CB2 model=cap_cmim w=6e-6 l=6e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l25_c0 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 200 530 0 1 {name=l25_c1 sig_type=std_logic lab=sw_n2}
T {bit 2, mirrors CA2} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS2 l=0.13u w=13.5u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l26_d sig_type=std_logic lab=sw_p2}
C {devices/lab_pin.sym} 480 500 0 1 {name=l26_g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 520 530 0 1 {name=l26_s sig_type=std_logic lab=sw_n2}
C {devices/lab_pin.sym} 520 500 0 0 {name=l26_b sig_type=std_logic lab=vss}
T {unit switch, Q over 60 at ss} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RA2 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 1 {name=l27_p sig_type=std_logic lab=sw_p2}
C {devices/lab_pin.sym} 800 530 0 1 {name=l27_m sig_type=std_logic lab=band_b2}
T {bias, 10k keeps bank Q} 890 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=RB2 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l28_p sig_type=std_logic lab=sw_n2}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l28_m sig_type=std_logic lab=band_b2}
T {bias, matches RA} 1190 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l29_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l29_g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l29_d sig_type=std_logic lab=band_b2}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l29_b sig_type=std_logic lab=vdd}
T {bias inverter, off-state lift to vdd} 1490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l30_d sig_type=std_logic lab=band_b2}
C {devices/lab_pin.sym} 180 660 0 1 {name=l30_g sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 220 690 0 1 {name=l30_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 660 0 0 {name=l30_b sig_type=std_logic lab=vss}
T {bias inverter, DC only} 290 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 660 0 0 {name=CA3 model=cap_cmim w=6e-6 l=6e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 500 630 0 1 {name=l31_c0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 500 690 0 1 {name=l31_c1 sig_type=std_logic lab=sw_p3}
T {bit 3, 8 unit caps} 590 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 660 0 0 {name=CB3 model=cap_cmim w=6e-6 l=6e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 1 {name=l32_c0 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 800 690 0 1 {name=l32_c1 sig_type=std_logic lab=sw_n3}
T {bit 3, mirrors CA3} 890 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 0 {name=MS3 l=0.13u w=13.5u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l33_d sig_type=std_logic lab=sw_p3}
C {devices/lab_pin.sym} 1080 660 0 1 {name=l33_g sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l33_s sig_type=std_logic lab=sw_n3}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l33_b sig_type=std_logic lab=vss}
T {unit switch, Q over 60 at ss} 1190 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 660 0 0 {name=RA3 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l34_p sig_type=std_logic lab=sw_p3}
C {devices/lab_pin.sym} 1400 690 0 1 {name=l34_m sig_type=std_logic lab=band_b3}
T {bias, 10k keeps bank Q} 1490 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 820 0 0 {name=RB3 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 200 790 0 1 {name=l35_p sig_type=std_logic lab=sw_n3}
C {devices/lab_pin.sym} 200 850 0 1 {name=l35_m sig_type=std_logic lab=band_b3}
T {bias, matches RA} 290 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 820 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 790 0 1 {name=l36_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 820 0 1 {name=l36_g sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 520 850 0 1 {name=l36_d sig_type=std_logic lab=band_b3}
C {devices/lab_pin.sym} 520 820 0 0 {name=l36_b sig_type=std_logic lab=vdd}
T {bias inverter, off-state lift to vdd} 590 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 790 0 1 {name=l37_d sig_type=std_logic lab=band_b3}
C {devices/lab_pin.sym} 780 820 0 1 {name=l37_g sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 820 850 0 1 {name=l37_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 820 0 0 {name=l37_b sig_type=std_logic lab=vss}
T {bias inverter, DC only} 890 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 820 0 0 {name=CA4 model=cap_cmim w=6e-6 l=6e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1100 790 0 1 {name=l38_c0 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l38_c1 sig_type=std_logic lab=sw_p4}
T {bit 4, 16 unit caps} 1190 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 820 0 0 {name=CB4 model=cap_cmim w=6e-6 l=6e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1400 790 0 1 {name=l39_c0 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1400 850 0 1 {name=l39_c1 sig_type=std_logic lab=sw_n4}
T {bit 4, mirrors CA4} 1490 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MS4 l=0.13u w=13.5u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l40_d sig_type=std_logic lab=sw_p4}
C {devices/lab_pin.sym} 180 980 0 1 {name=l40_g sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l40_s sig_type=std_logic lab=sw_n4}
C {devices/lab_pin.sym} 220 980 0 0 {name=l40_b sig_type=std_logic lab=vss}
T {unit switch, Q over 60 at ss} 290 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 980 0 0 {name=RA4 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 500 950 0 1 {name=l41_p sig_type=std_logic lab=sw_p4}
C {devices/lab_pin.sym} 500 1010 0 1 {name=l41_m sig_type=std_logic lab=band_b4}
T {bias, 10k keeps bank Q} 590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 980 0 0 {name=RB4 model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 800 950 0 1 {name=l42_p sig_type=std_logic lab=sw_n4}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l42_m sig_type=std_logic lab=band_b4}
T {bias, matches RA} 890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 980 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l43_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 980 0 1 {name=l43_g sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l43_d sig_type=std_logic lab=band_b4}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l43_b sig_type=std_logic lab=vdd}
T {bias inverter, off-state lift to vdd} 1190 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 980 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l44_d sig_type=std_logic lab=band_b4}
C {devices/lab_pin.sym} 1380 980 0 1 {name=l44_g sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l44_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l44_b sig_type=std_logic lab=vss}
T {bias inverter, DC only} 1490 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1140 0 0 {name=CW1 value=30f m=1}
C {devices/lab_pin.sym} 200 1110 0 1 {name=l45_p sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l45_m sig_type=std_logic lab=vss}
T {wire estimate, tank bus} 290 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1140 0 0 {name=CW2 value=30f m=1}
C {devices/lab_pin.sym} 500 1110 0 1 {name=l46_p sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l46_m sig_type=std_logic lab=vss}
T {wire estimate, tank bus} 590 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l47_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1300 0 1 {name=l47_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l47_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l47_b sig_type=std_logic lab=vdd}
T {enable inverse} 890 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l48_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1080 1300 0 1 {name=l48_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l48_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l48_b sig_type=std_logic lab=vss}
T {enable inverse} 1190 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l49_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l49_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l49_d sig_type=std_logic lab=bias_top}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l49_b sig_type=std_logic lab=vdd}
T {bias switch, off in power-down} 290 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l50_d sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l50_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l50_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l50_b sig_type=std_logic lab=vss}
T {holds the pair off in power-down} 590 1280 0 0 0.2 0.2 {}
