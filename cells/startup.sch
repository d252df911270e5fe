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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPEN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l0_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l0_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l0_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l0_b sig_type=std_logic lab=vdd}
T {enable inverse} 290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MNEN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l1_d sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l1_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l1_b sig_type=std_logic lab=vss}
T {enable inverse} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MT w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l2_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l2_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l2_d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l2_b sig_type=std_logic lab=vdd}
T {tail and enable switch in one, about 50 uA} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MA w=8u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l3_s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l3_g sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l3_d sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l3_b sig_type=std_logic lab=tail}
T {input pair, one 8 um finger} 1190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MR w=24u l=0.25u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l4_s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l4_g sig_type=std_logic lab=vref_lo}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l4_d sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l4_b sig_type=std_logic lab=tail}
T {three 8 um fingers, ratio 3 sets the trip near 0.3 V} 1490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=ML1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l5_d sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l5_g sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l5_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l5_b sig_type=std_logic lab=vss}
T {mirror load} 290 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=ML2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l6_d sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l6_g sig_type=std_logic lab=det_a}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l6_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l6_b sig_type=std_logic lab=vss}
T {mirror load} 590 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=MUP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l7_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l7_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l7_d sig_type=std_logic lab=below_mid}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l7_b sig_type=std_logic lab=vdd}
T {NOR with en_b, so below idles low and no precharge flows at en. Pulling det_out up in place of this drew 67 uA at ff and 85 C through MR, MA and ML1.} 890 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -140 0 0 {name=MPD1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l8_s sig_type=std_logic lab=below_mid}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l8_g sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l8_d sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 1120 -140 0 0 {name=l8_b sig_type=std_logic lab=vdd}
T {skewed low, det_out tops out near 0.8 V} 1190 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=MND1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l9_d sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 1380 -140 0 1 {name=l9_g sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l9_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l9_b sig_type=std_logic lab=vss}
T {skewed low, det_out tops out near 0.8 V} 1490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -140 0 0 {name=MND2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l9b_d sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 1680 -140 0 1 {name=l9b_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l9b_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -140 0 0 {name=l9b_b sig_type=std_logic lab=vss}
T {holds below low while disabled} 1790 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=MPG_0 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l10_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 20 0 1 {name=l10_g sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 220 50 0 1 {name=l10_d sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 220 20 0 0 {name=l10_b sig_type=std_logic lab=vdd}
T {fast turn-off of MPRE} 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 20 0 0 {name=MPG_1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l11_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 20 0 1 {name=l11_g sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} 520 50 0 1 {name=l11_d sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 520 20 0 0 {name=l11_b sig_type=std_logic lab=vdd}
T {fast turn-off of MPRE} 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MNG_0 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l12_d sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 780 20 0 1 {name=l12_g sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 820 50 0 1 {name=l12_s sig_type=std_logic lab=pre_mid}
C {devices/lab_pin.sym} 820 20 0 0 {name=l12_b sig_type=std_logic lab=vss}
T {series pull-down} 890 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=MNG_1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l13_d sig_type=std_logic lab=pre_mid}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l13_g sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l13_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l13_b sig_type=std_logic lab=vss}
T {series pull-down} 1190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 20 0 0 {name=MPRE w=240u l=0.13u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l14_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 20 0 1 {name=l14_g sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l14_d sig_type=std_logic lab=pre_src}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l14_b sig_type=std_logic lab=vdd}
T {switch only, current set by RPRE} 1490 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=RPRE model=rppd w=25e-6 l=4e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 200 150 0 1 {name=l15_p sig_type=std_logic lab=pre_src}
C {devices/lab_pin.sym} 200 210 0 1 {name=l15_m sig_type=std_logic lab=vlo}
T {about 40 ohm, limits the precharge current} 290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 180 0 0 {name=MTC w=0.15u l=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 150 0 1 {name=l16_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 180 0 1 {name=l16_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 210 0 1 {name=l16_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 520 180 0 0 {name=l16_b sig_type=std_logic lab=vdd}
T {arms the kick about 10 ns after en or the last clock edge} 590 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MDR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 1 {name=l17_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 780 180 0 1 {name=l17_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 210 0 1 {name=l17_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 180 0 0 {name=l17_b sig_type=std_logic lab=vss}
T {timer reset while disabled} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=MDC w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l18_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l18_g sig_type=std_logic lab=clk_edge}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l18_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l18_b sig_type=std_logic lab=vss}
T {each clock edge empties the timer} 1190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 180 0 0 {name=CDC model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l19_c0 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1400 210 0 1 {name=l19_c1 sig_type=std_logic lab=clk_edge}
T {edge coupling, so a stopped clock does not disarm} 1490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 340 0 0 {name=RDC model=rppd w=0.5e-6 l=20e-6 m=1 b=0 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 200 310 0 1 {name=l20_p sig_type=std_logic lab=clk_edge}
C {devices/lab_pin.sym} 200 370 0 1 {name=l20_m sig_type=std_logic lab=vss}
T {about 10k, holds each clock edge for about 0.5 ns} 290 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=MDK w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 310 0 1 {name=l21_d sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 480 340 0 1 {name=l21_g sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 520 370 0 1 {name=l21_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 340 0 0 {name=l21_b sig_type=std_logic lab=vss}
T {self reset, sets the kick width} 590 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 340 0 0 {name=CT model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 310 0 1 {name=l22_c0 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 800 370 0 1 {name=l22_c1 sig_type=std_logic lab=vss}
T {100 fF timer} 890 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 340 0 0 {name=MPK_0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l23_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l23_g sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l23_d sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l23_b sig_type=std_logic lab=vdd}
T {kick when above and armed} 1190 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=MPK_1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l24_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 340 0 1 {name=l24_g sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l24_d sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l24_b sig_type=std_logic lab=vdd}
T {kick when above and armed} 1490 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNK_0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l25_d sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 180 500 0 1 {name=l25_g sig_type=std_logic lab=det_out}
C {devices/lab_pin.sym} 220 530 0 1 {name=l25_s sig_type=std_logic lab=kick_mid}
C {devices/lab_pin.sym} 220 500 0 0 {name=l25_b sig_type=std_logic lab=vss}
T {kick when above and armed} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MNK_1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l26_d sig_type=std_logic lab=kick_mid}
C {devices/lab_pin.sym} 480 500 0 1 {name=l26_g sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 520 530 0 1 {name=l26_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l26_b sig_type=std_logic lab=vss}
T {kick when above and armed} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPK w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l27_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 500 0 1 {name=l27_g sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 820 530 0 1 {name=l27_d sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 820 500 0 0 {name=l27_b sig_type=std_logic lab=vdd}
T {drives the 50 um kick gate} 890 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MNK w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l28_d sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1080 500 0 1 {name=l28_g sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l28_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l28_b sig_type=std_logic lab=vss}
T {drives the 50 um kick gate} 1190 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MKICK w=50u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l29_d sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l29_g sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l29_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l29_b sig_type=std_logic lab=vss}
T {pulls lo_p low for about 150 ps} 1490 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 660 0 0 {name=CW_pre value=20f m=1}
C {devices/lab_pin.sym} 200 630 0 1 {name=l30_p sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 200 690 0 1 {name=l30_m sig_type=std_logic lab=vss}
T {wire estimate, precharge gate} 290 640 0 0 0.2 0.2 {}
