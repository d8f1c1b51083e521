v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {small first stage to keep the phase load light} -40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=middle}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=middle}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
T {fanout four, edges near 100 ps into 200 ff} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=middle}
C {lab_pin.sym} 220 -90 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=middle}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=out}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} 400 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 50 0 0 {name=p4 lab=vss}
