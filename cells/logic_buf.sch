v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input stage, light load on the bridge} -250 -220 0 0 0.3 0.3 {}
T {output stage, drives gating inputs and code pins} 50 -220 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 300 0 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -220 100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} -180 70 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} -180 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 80 100 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 120 70 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 120 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 300 30 0 1 {name=l18 lab=vss}
