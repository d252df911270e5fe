v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/lab_pin.sym} -400 -400 0 1 {name=l_vdd sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {devices/lab_pin.sym} -400 -380 0 1 {name=l_vss sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vlo lab=vlo}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l_vlo sig_type=std_logic lab=vlo}
C {devices/ipin.sym} -400 -340 0 0 {name=p_vref_lo lab=vref_lo}
C {devices/lab_pin.sym} -400 -340 0 1 {name=l_vref_lo sig_type=std_logic lab=vref_lo}
C {devices/ipin.sym} -400 -320 0 0 {name=p_en lab=en}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l_en sig_type=std_logic lab=en}
C {devices/ipin.sym} -400 -300 0 0 {name=p_pre_en lab=pre_en}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l_pre_en sig_type=std_logic lab=pre_en}
C {devices/ipin.sym} -400 -280 0 0 {name=p_clk lab=clk}
C {devices/lab_pin.sym} -400 -280 0 1 {name=l_clk sig_type=std_logic lab=clk}
C {devices/iopin.sym} -400 -260 0 0 {name=p_lo_p lab=lo_p}
C {devices/lab_pin.sym} -400 -260 0 1 {name=l_lo_p sig_type=std_logic lab=lo_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l0_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l0_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l0_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l0_b sig_type=std_logic lab=vdd}
T {enable inverse} 290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MNEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l1_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l1_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l2_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l2_g sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l2_d sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l2_b sig_type=std_logic lab=vdd}
T {diode, about 8 uA} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=RB model=rppd w=0.5e-6 l=200e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l3_p sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l3_m sig_type=std_logic lab=bias_en}
T {100k sets the bias current} 1190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l4_d sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l4_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l4_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l4_b sig_type=std_logic lab=vss}
T {cuts the bias with en low} 1490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l5_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l5_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l5_d sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l5_b sig_type=std_logic lab=vdd}
T {holds mirrors off with en low} 290 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=MT l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l6_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l6_g sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l6_d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l6_b sig_type=std_logic lab=vdd}
T {tail, 8x the bias current for speed} 590 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=MA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l7_s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l7_g sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l7_d sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l7_b sig_type=std_logic lab=tail}
T {vlo input} 890 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -140 0 0 {name=MR l=0.5u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l8_s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l8_g sig_type=std_logic lab=vref_lo}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l8_d sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1120 -140 0 0 {name=l8_b sig_type=std_logic lab=tail}
T {wider, trips 15 mV under vref_lo} 1190 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l9_d sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 1380 -140 0 1 {name=l9_g sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l9_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l9_b sig_type=std_logic lab=vss}
T {mirror load} 1490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=ML2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l10_d sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 180 20 0 1 {name=l10_g sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 220 50 0 1 {name=l10_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 20 0 0 {name=l10_b sig_type=std_logic lab=vss}
T {mirror load} 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=MOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l11_d sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 480 20 0 1 {name=l11_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 50 0 1 {name=l11_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 20 0 0 {name=l11_b sig_type=std_logic lab=vss}
T {no floating node with en low} 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l12_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 20 0 1 {name=l12_g sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 820 50 0 1 {name=l12_d sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 820 20 0 0 {name=l12_b sig_type=std_logic lab=vdd}
T {detector output} 890 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l13_d sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l13_g sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l13_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l13_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 20 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l14_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 20 0 1 {name=l14_g sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l14_d sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l14_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 1 {name=l15_d sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 180 180 0 1 {name=l15_g sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 220 210 0 1 {name=l15_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 180 0 0 {name=l15_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 180 0 0 {name=MPPC_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 150 0 1 {name=l16_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 180 0 1 {name=l16_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 210 0 1 {name=l16_d sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 520 180 0 0 {name=l16_b sig_type=std_logic lab=vdd}
T {precharge request} 590 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 0 {name=MPPC_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 1 {name=l17_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 180 0 1 {name=l17_g sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} 820 210 0 1 {name=l17_d sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 820 180 0 0 {name=l17_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 180 0 0 {name=MPPC_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l18_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l18_g sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l18_d sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l18_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=MNPC_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l19_d sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 1380 180 0 1 {name=l19_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l19_s sig_type=std_logic lab=PC_s0}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l19_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MNPC_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 1 {name=l20_d sig_type=std_logic lab=PC_s0}
C {devices/lab_pin.sym} 180 340 0 1 {name=l20_g sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} 220 370 0 1 {name=l20_s sig_type=std_logic lab=PC_s1}
C {devices/lab_pin.sym} 220 340 0 0 {name=l20_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=MNPC_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 310 0 1 {name=l21_d sig_type=std_logic lab=PC_s1}
C {devices/lab_pin.sym} 480 340 0 1 {name=l21_g sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 520 370 0 1 {name=l21_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 340 0 0 {name=l21_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=MPPC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 310 0 1 {name=l22_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 340 0 1 {name=l22_g sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 820 370 0 1 {name=l22_d sig_type=std_logic lab=pre_x}
C {devices/lab_pin.sym} 820 340 0 0 {name=l22_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=MNPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l23_d sig_type=std_logic lab=pre_x}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l23_g sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l23_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l23_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=MPPC2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l24_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 340 0 1 {name=l24_g sig_type=std_logic lab=pre_x}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l24_d sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l24_b sig_type=std_logic lab=vdd}
T {drives the wide PMOS} 1490 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNPC2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l25_d sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 180 500 0 1 {name=l25_g sig_type=std_logic lab=pre_x}
C {devices/lab_pin.sym} 220 530 0 1 {name=l25_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l25_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MPRE l=0.13u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l26_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 500 0 1 {name=l26_g sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 520 530 0 1 {name=l26_d sig_type=std_logic lab=pre_src}
C {devices/lab_pin.sym} 520 500 0 0 {name=l26_b sig_type=std_logic lab=vdd}
T {switch only, current set by RPRE} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPLS_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l27_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 500 0 1 {name=l27_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 530 0 1 {name=l27_d sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 820 500 0 0 {name=l27_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MPLS_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l28_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 500 0 1 {name=l28_g sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l28_d sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l28_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNLS_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l29_d sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l29_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l29_s sig_type=std_logic lab=LS_s0}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l29_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MNLS_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l30_d sig_type=std_logic lab=LS_s0}
C {devices/lab_pin.sym} 180 660 0 1 {name=l30_g sig_type=std_logic lab=above}
C {devices/lab_pin.sym} 220 690 0 1 {name=l30_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 660 0 0 {name=l30_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 660 0 0 {name=MPLQ_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 1 {name=l31_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 660 0 1 {name=l31_g sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 520 690 0 1 {name=l31_d sig_type=std_logic lab=tripped}
C {devices/lab_pin.sym} 520 660 0 0 {name=l31_b sig_type=std_logic lab=vdd}
T {first trip latch} 590 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MPLQ_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l32_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 660 0 1 {name=l32_g sig_type=std_logic lab=tripped_b}
C {devices/lab_pin.sym} 820 690 0 1 {name=l32_d sig_type=std_logic lab=tripped}
C {devices/lab_pin.sym} 820 660 0 0 {name=l32_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 0 {name=MNLQ_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l33_d sig_type=std_logic lab=tripped}
C {devices/lab_pin.sym} 1080 660 0 1 {name=l33_g sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l33_s sig_type=std_logic lab=LQ_s0}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l33_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MNLQ_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l34_d sig_type=std_logic lab=LQ_s0}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l34_g sig_type=std_logic lab=tripped_b}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l34_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l34_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=MPLR_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 790 0 1 {name=l35_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 820 0 1 {name=l35_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 850 0 1 {name=l35_d sig_type=std_logic lab=tripped_b}
C {devices/lab_pin.sym} 220 820 0 0 {name=l35_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 820 0 0 {name=MPLR_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 790 0 1 {name=l36_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 820 0 1 {name=l36_g sig_type=std_logic lab=tripped}
C {devices/lab_pin.sym} 520 850 0 1 {name=l36_d sig_type=std_logic lab=tripped_b}
C {devices/lab_pin.sym} 520 820 0 0 {name=l36_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MNLR_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 790 0 1 {name=l37_d sig_type=std_logic lab=tripped_b}
C {devices/lab_pin.sym} 780 820 0 1 {name=l37_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 850 0 1 {name=l37_s sig_type=std_logic lab=LR_s0}
C {devices/lab_pin.sym} 820 820 0 0 {name=l37_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 820 0 0 {name=MNLR_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 790 0 1 {name=l38_d sig_type=std_logic lab=LR_s0}
C {devices/lab_pin.sym} 1080 820 0 1 {name=l38_g sig_type=std_logic lab=tripped}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l38_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l38_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 820 0 0 {name=MTC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l39_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 820 0 1 {name=l39_g sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l39_d sig_type=std_logic lab=timer_src}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l39_b sig_type=std_logic lab=vdd}
T {about 6 uA into the timer} 1490 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MTS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l40_s sig_type=std_logic lab=timer_src}
C {devices/lab_pin.sym} 180 980 0 1 {name=l40_g sig_type=std_logic lab=tripped_b}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l40_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 220 980 0 0 {name=l40_b sig_type=std_logic lab=vdd}
T {runs once tripped} 290 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 980 0 0 {name=CT model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 950 0 1 {name=l41_c0 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 500 1010 0 1 {name=l41_c1 sig_type=std_logic lab=vss}
T {100 fF, about 10 ns to the inverter threshold} 590 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 980 0 0 {name=MDC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 950 0 1 {name=l42_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 780 980 0 1 {name=l42_g sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l42_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 980 0 0 {name=l42_b sig_type=std_logic lab=vss}
T {every clk edge restarts the timer} 890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 980 0 0 {name=MDR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l43_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1080 980 0 1 {name=l43_g sig_type=std_logic lab=tripped_b}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l43_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l43_b sig_type=std_logic lab=vss}
T {held empty until tripped} 1190 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 980 0 0 {name=MDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l44_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1380 980 0 1 {name=l44_g sig_type=std_logic lab=timeout}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l44_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l44_b sig_type=std_logic lab=vss}
T {self reset after a timeout} 1490 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=MDK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l45_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 180 1140 0 1 {name=l45_g sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l45_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l45_b sig_type=std_logic lab=vss}
T {the kick empties the timer} 290 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1140 0 0 {name=MPT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l46_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1140 0 1 {name=l46_g sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l46_d sig_type=std_logic lab=timer_b}
C {devices/lab_pin.sym} 520 1140 0 0 {name=l46_b sig_type=std_logic lab=vdd}
T {timeout threshold} 590 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1140 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l47_d sig_type=std_logic lab=timer_b}
C {devices/lab_pin.sym} 780 1140 0 1 {name=l47_g sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l47_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1140 0 0 {name=l47_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1140 0 0 {name=MPT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1110 0 1 {name=l48_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1140 0 1 {name=l48_g sig_type=std_logic lab=timer_b}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l48_d sig_type=std_logic lab=timeout}
C {devices/lab_pin.sym} 1120 1140 0 0 {name=l48_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1140 0 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l49_d sig_type=std_logic lab=timeout}
C {devices/lab_pin.sym} 1380 1140 0 1 {name=l49_g sig_type=std_logic lab=timer_b}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l49_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1140 0 0 {name=l49_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPKS_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l50_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l50_g sig_type=std_logic lab=tripped}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l50_d sig_type=std_logic lab=fire_b}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l50_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=MPKS_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l51_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l51_g sig_type=std_logic lab=timer_b}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l51_d sig_type=std_logic lab=fire_b}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l51_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MNKS_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l52_d sig_type=std_logic lab=fire_b}
C {devices/lab_pin.sym} 780 1300 0 1 {name=l52_g sig_type=std_logic lab=tripped}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l52_s sig_type=std_logic lab=KS_s0}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l52_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=MNKS_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l53_d sig_type=std_logic lab=KS_s0}
C {devices/lab_pin.sym} 1080 1300 0 1 {name=l53_g sig_type=std_logic lab=timer_b}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l53_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l53_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPK0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l54_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l54_g sig_type=std_logic lab=fire_b}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l54_d sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l54_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=MNK0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l55_d sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 180 1460 0 1 {name=l55_g sig_type=std_logic lab=fire_b}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l55_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l55_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1460 0 0 {name=MPK1 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l56_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1460 0 1 {name=l56_g sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 520 1490 0 1 {name=l56_d sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 520 1460 0 0 {name=l56_b sig_type=std_logic lab=vdd}
T {one-shot delay, long L} 590 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1460 0 0 {name=MNK1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l57_d sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 780 1460 0 1 {name=l57_g sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l57_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1460 0 0 {name=l57_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1460 0 0 {name=MPK2 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l58_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1460 0 1 {name=l58_g sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1120 1490 0 1 {name=l58_d sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1120 1460 0 0 {name=l58_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1460 0 0 {name=MNK2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l59_d sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 1380 1460 0 1 {name=l59_g sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1420 1490 0 1 {name=l59_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1460 0 0 {name=l59_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1620 0 0 {name=MPK3 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l60_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1620 0 1 {name=l60_g sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l60_d sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 220 1620 0 0 {name=l60_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1620 0 0 {name=MNK3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l61_d sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 480 1620 0 1 {name=l61_g sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l61_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1620 0 0 {name=l61_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1620 0 0 {name=MPKP_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l62_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1620 0 1 {name=l62_g sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 820 1650 0 1 {name=l62_d sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l62_b sig_type=std_logic lab=vdd}
T {pulse while fire leads delay3} 890 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1620 0 0 {name=MPKP_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1590 0 1 {name=l63_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1620 0 1 {name=l63_g sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 1120 1650 0 1 {name=l63_d sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1120 1620 0 0 {name=l63_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1620 0 0 {name=MNKP_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1590 0 1 {name=l64_d sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1380 1620 0 1 {name=l64_g sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1420 1650 0 1 {name=l64_s sig_type=std_logic lab=KP_s0}
C {devices/lab_pin.sym} 1420 1620 0 0 {name=l64_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1780 0 0 {name=MNKP_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1750 0 1 {name=l65_d sig_type=std_logic lab=KP_s0}
C {devices/lab_pin.sym} 180 1780 0 1 {name=l65_g sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 220 1810 0 1 {name=l65_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1780 0 0 {name=l65_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1780 0 0 {name=MPK4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1750 0 1 {name=l66_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1780 0 1 {name=l66_g sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 520 1810 0 1 {name=l66_d sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l66_b sig_type=std_logic lab=vdd}
T {drives the kick switch} 590 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1780 0 0 {name=MNK4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1750 0 1 {name=l67_d sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 780 1780 0 1 {name=l67_g sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 820 1810 0 1 {name=l67_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l67_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1780 0 0 {name=MKICK l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1750 0 1 {name=l68_d sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1080 1780 0 1 {name=l68_g sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1120 1810 0 1 {name=l68_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1780 0 0 {name=l68_b sig_type=std_logic lab=vss}
T {pulls lo_p low, large-signal start} 1190 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1780 0 0 {name=CW_delay1 value=2f m=1}
C {devices/lab_pin.sym} 1400 1750 0 1 {name=l69_p sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 1400 1810 0 1 {name=l69_m sig_type=std_logic lab=vss}
T {wire estimate} 1490 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1940 0 0 {name=CW_delay2 value=2f m=1}
C {devices/lab_pin.sym} 200 1910 0 1 {name=l70_p sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l70_m sig_type=std_logic lab=vss}
T {wire estimate} 290 1920 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1940 0 0 {name=CW_delay3 value=2f m=1}
C {devices/lab_pin.sym} 500 1910 0 1 {name=l71_p sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l71_m sig_type=std_logic lab=vss}
T {wire estimate} 590 1920 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1940 0 0 {name=CW_pre value=20f m=1}
C {devices/lab_pin.sym} 800 1910 0 1 {name=l72_p sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l72_m sig_type=std_logic lab=vss}
T {wire estimate, precharge gate} 890 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1940 0 0 {name=RPRE model=rppd w=25e-6 l=4e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1100 1910 0 1 {name=l73_p sig_type=std_logic lab=pre_src}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l73_m sig_type=std_logic lab=vlo}
T {about 40 ohm, limits precharge to 13-19 mA} 1190 1920 0 0 0.2 0.2 {}
