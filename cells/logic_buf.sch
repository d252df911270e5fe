v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input stage, light load on the bridge} -150 -270 0 0 0.25 0.25 {}
T {output stage, drives the module
gating inputs and the code pins} 300 -270 0 0 0.25 0.25 {}
T {wire estimate} 245 60 0 0 0.2 0.2 {}
N -160 -200 20 -200 {}
N 20 -200 420 -200 {}
N -160 200 20 200 {}
N 20 200 200 200 {}
N 200 200 420 200 {}
N 20 -200 20 -130 {}
N 20 -130 20 -100 {}
N 20 130 20 200 {}
N 20 100 20 130 {}
N 420 -200 420 -130 {}
N 420 -130 420 -100 {}
N 420 130 420 200 {}
N 420 100 420 130 {}
N -140 0 -60 0 {}
N -60 -100 -60 0 {}
N -60 0 -60 100 {}
N -60 -100 -20 -100 {}
N -60 100 -20 100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 200 0 {}
N 200 0 340 0 {}
N 200 0 200 40 {}
N 200 100 200 200 {}
N 340 -100 340 0 {}
N 340 0 340 100 {}
N 340 -100 380 -100 {}
N 340 100 380 100 {}
N 420 -70 420 0 {}
N 420 0 420 70 {}
N 420 0 540 0 {}
C {devices/ipin.sym} -140 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 540 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -160 -200 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -160 200 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 200 70 0 0 {name=C1 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_wire.sym} 110 0 0 0 {name=l1 sig_type=std_logic lab=mid}
