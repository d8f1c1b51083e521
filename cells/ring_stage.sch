v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pins} -560 -320 0 0 0.3 0.3 {}
C {ipin.sym} -540 -260 0 0 {name=p1 lab=inp}
C {ipin.sym} -540 -230 0 0 {name=p2 lab=inn}
C {ipin.sym} -540 -200 0 0 {name=p3 lab=pcp}
C {ipin.sym} -540 -170 0 0 {name=p4 lab=pcn}
C {opin.sym} -440 -260 0 0 {name=p5 lab=outp}
C {opin.sym} -440 -230 0 0 {name=p6 lab=outn}
C {ipin.sym} -540 -140 0 0 {name=p7 lab=vbn}
C {iopin.sym} -440 -200 0 0 {name=p8 lab=vdd}
C {iopin.sym} -440 -170 0 0 {name=p9 lab=vss}

T {coupling pair, other ring 30 deg ahead} -60 -230 0 0 0.2 0.2 {}
T {about half the tail at full drive, so the 210 deg mode dies} -60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MC1 l=0.37u w=4.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=pcp}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MC2 l=0.37u w=4.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=pcn}
C {lab_pin.sym} 220 -130 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vdd}

T {symmetric load, cross-coupled pair and diodes} 400 -230 0 0 0.2 0.2 {}
T {cross pair no stronger than the diodes, so no stage holds against its input} 400 -210 0 0 0.2 0.2 {}
T {loads and coupling pair at l=0.37u and sqrt(2) the first width: twice the gate area
for the quadrature spread at the same strength} 400 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MX1 l=0.37u w=5.66u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 420 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MX2 l=0.37u w=5.66u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 620 -130 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=vdd}

T {diodes lift the node that no input pulls down} 800 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MD1 l=0.37u w=5.66u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 820 -130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 820 -70 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 820 -100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MD2 l=0.37u w=5.66u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1020 -130 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 -70 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1020 -100 0 0 {name=l36 lab=vdd}

T {input pair, wide and long for matching and flicker} -60 170 0 0 0.2 0.2 {}
T {its gate area also sets the fixed node capacitance behind the band ratio} -60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.4u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 20 70 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=0.4u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 220 70 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 220 130 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=vss}

T {tail, 36 bias units, light starving} 60 370 0 0 0.2 0.2 {}
T {centres the bank: band 63 at 0.35 vdd under 0.76 GHz at fast and 125 C,
band 0 at 0.65 vdd over 1.05 GHz at slow and -40 C} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MT l=1u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 120 270 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 120 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l28 lab=vss}
