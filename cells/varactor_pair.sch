v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -160 0 0 {name=p1 lab=a}
C {iopin.sym} -340 -130 0 0 {name=p2 lab=b}
C {ipin.sym} -340 -100 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -340 -70 0 0 {name=p5 lab=vvar_low}
C {ipin.sym} -340 -40 0 0 {name=p6 lab=vvar_high}
C {iopin.sym} -340 -10 0 0 {name=p4 lab=vss}

T {each side has two half varactors, gates ac-coupled from the ring node, channels on vctrl} -60 -300 0 0 0.2 0.2 {}
T {a gate biased at 5/8 vdd puts its c-v step near 0.3 vdd and one at vdd puts it near 0.65 vdd,
so the two slopes add to a flat gain across the 0.3 to 0.7 vdd window} -60 -275 0 0 0.2 0.2 {}
T {the high gates peak about 0.38 V above vdd, so the oxide sees at most about vdd at the window's low end} -60 -225 0 0 0.2 0.2 {}

T {coupling} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=CAL model=cap_cmim w=16e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -70 0 0 {name=l11 lab=a}
C {lab_pin.sym} 0 -10 0 0 {name=l12 lab=gate_a_low}
C {sg13g2_pr/cap_cmim.sym} 100 -40 0 0 {name=CAH model=cap_cmim w=16e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -70 0 0 {name=l21 lab=a}
C {lab_pin.sym} 100 -10 0 0 {name=l22 lab=gate_a_high}
C {sg13g2_pr/cap_cmim.sym} 200 -40 0 0 {name=CBL model=cap_cmim w=16e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -70 0 0 {name=l13 lab=b}
C {lab_pin.sym} 200 -10 0 0 {name=l14 lab=gate_b_low}
C {sg13g2_pr/cap_cmim.sym} 300 -40 0 0 {name=CBH model=cap_cmim w=16e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -70 0 0 {name=l23 lab=b}
C {lab_pin.sym} 300 -10 0 0 {name=l24 lab=gate_b_high}
T {about 14 times its varactor, so little tuning is lost in series} 360 -40 0 0 0.2 0.2 {}

T {gate bias} -60 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 140 0 0 {name=RAL w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 0 {name=l15 lab=gate_a_low}
C {lab_pin.sym} 0 170 0 0 {name=l16 lab=vvar_low}
C {sg13g2_pr/rhigh.sym} 100 140 0 0 {name=RAH w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 110 0 0 {name=l25 lab=gate_a_high}
C {lab_pin.sym} 100 170 0 0 {name=l26 lab=vvar_high}
C {sg13g2_pr/rhigh.sym} 200 140 0 0 {name=RBL w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 110 0 0 {name=l17 lab=gate_b_low}
C {lab_pin.sym} 200 170 0 0 {name=l18 lab=vvar_low}
C {sg13g2_pr/rhigh.sym} 300 140 0 0 {name=RBH w=0.5e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 110 0 0 {name=l27 lab=gate_b_high}
C {lab_pin.sym} 300 170 0 0 {name=l28 lab=vvar_high}
T {about 14 kohm, so a gate settles in a few ns after a band step, and still ten times the coupling reactance} 360 140 0 0 0.2 0.2 {}

T {varactors} -60 240 0 0 0.3 0.3 {}
T {the low half is wider because the high half's step lies wholly inside the window
and the low half's partly below it; 6 um in all, as the single varactor before} -60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 340 0 0 {name=MVAL l=0.5u w=3.5u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l1 lab=gate_a_low}
C {lab_pin.sym} 20 310 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 20 340 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 340 0 0 {name=MVAH l=0.5u w=2.5u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 80 340 0 0 {name=l31 lab=gate_a_high}
C {lab_pin.sym} 120 310 0 0 {name=l32 lab=vctrl}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} 120 340 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 340 0 0 {name=MVBL l=0.5u w=3.5u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 180 340 0 0 {name=l5 lab=gate_b_low}
C {lab_pin.sym} 220 310 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 220 370 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 220 340 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 340 0 0 {name=MVBH l=0.5u w=2.5u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 280 340 0 0 {name=l35 lab=gate_b_high}
C {lab_pin.sym} 320 310 0 0 {name=l36 lab=vctrl}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 320 340 0 0 {name=l38 lab=vss}
