v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {three equal inverters, six times the first cut for matching,} -40 -220 0 0 0.2 0.2 {}
T {about a tenth of the ring node capacitance} -40 -205 0 0 0.2 0.2 {}
T {p to n of 2 centres y on the ring sine waves} -40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=y}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPB l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=b}
C {lab_pin.sym} 220 -90 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNB l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=y}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPC l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l17 lab=c}
C {lab_pin.sym} 420 -90 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -60 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNC l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l21 lab=c}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=y}
C {lab_pin.sym} 420 60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 90 0 0 {name=l24 lab=vss}
T {weak shorted inverter keeps y off the rails} 560 -220 0 0 0.2 0.2 {}
T {when the ring levels drift, at little cost in swing} 560 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPL l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l25 lab=y}
C {lab_pin.sym} 620 -90 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l28 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNL l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l29 lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=y}
C {lab_pin.sym} 620 60 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 90 0 0 {name=l32 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -70 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=c}
C {opin.sym} 800 0 0 0 {name=p4 lab=y}
C {iopin.sym} -200 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 50 0 0 {name=p6 lab=vss}
