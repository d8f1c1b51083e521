v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -160 0 0 {name=p1 lab=a}
C {iopin.sym} -340 -130 0 0 {name=p2 lab=b}
C {ipin.sym} -340 -100 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -340 -70 0 0 {name=p5 lab=vvar}
C {iopin.sym} -340 -40 0 0 {name=p4 lab=vss}

T {gate ac-coupled from the ring node, channel on vctrl} -60 -260 0 0 0.2 0.2 {}
T {vvar at 7/8 vdd lifts the gate by about 0.45 V, which puts
the c-v step in the middle of the comparator window
instead of near 0.2 V} -60 -235 0 0 0.2 0.2 {}
T {the gate peaks near 1.5 V, but the channel sits at vctrl,
so the oxide sees at most about 1.15 V} -60 -180 0 0 0.2 0.2 {}

T {coupling} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=CA model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -70 0 0 {name=l11 lab=a}
C {lab_pin.sym} 0 -10 0 0 {name=l12 lab=gate_a}
C {sg13g2_pr/cap_cmim.sym} 200 -40 0 0 {name=CB model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -70 0 0 {name=l13 lab=b}
C {lab_pin.sym} 200 -10 0 0 {name=l14 lab=gate_b}
T {about 14 times the varactor, so little tuning is lost in series} 260 -40 0 0 0.2 0.2 {}

T {gate bias} -60 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 140 0 0 {name=RA w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 0 {name=l15 lab=gate_a}
C {lab_pin.sym} 0 170 0 0 {name=l16 lab=vvar}
C {sg13g2_pr/rhigh.sym} 200 140 0 0 {name=RB w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 110 0 0 {name=l17 lab=gate_b}
C {lab_pin.sym} 200 170 0 0 {name=l18 lab=vvar}
T {about 14 kohm, so the gate settles in about 6 ns after a band step, and still ten times the coupling reactance} 260 140 0 0 0.2 0.2 {}

T {varactors} -60 240 0 0 0.3 0.3 {}
T {sized for about 3 bank steps over the window} -60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 340 0 0 {name=MV1 l=0.5u w=6u ng=8 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l1 lab=gate_a}
C {lab_pin.sym} 20 310 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 20 340 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 340 0 0 {name=MV2 l=0.5u w=6u ng=8 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 180 340 0 0 {name=l5 lab=gate_b}
C {lab_pin.sym} 220 310 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 220 370 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 220 340 0 0 {name=l8 lab=vss}
