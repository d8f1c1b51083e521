v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -160 0 0 {name=p1 lab=a}
C {iopin.sym} -340 -130 0 0 {name=p2 lab=b}
C {ipin.sym} -340 -100 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -340 -70 0 0 {name=p4 lab=vss}

T {gate on the ring node, channel on vctrl} -60 -180 0 0 0.2 0.2 {}
T {sized for about 3 bank steps over the window} -60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MV1 l=0.5u w=17u ng=8 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 0 0 0 {name=MV2 l=0.5u w=17u ng=8 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=b}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
