v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -260 0 0 {name=p1 lab=a}
C {iopin.sym} -340 -230 0 0 {name=p2 lab=b}
C {ipin.sym} -340 -200 0 0 {name=p3 lab=b0}
C {ipin.sym} -340 -170 0 0 {name=p4 lab=b1}
C {ipin.sym} -340 -140 0 0 {name=p5 lab=b2}
C {ipin.sym} -340 -110 0 0 {name=p6 lab=b3}
C {ipin.sym} -340 -80 0 0 {name=p7 lab=b4}
C {ipin.sym} -340 -50 0 0 {name=p8 lab=b5}
C {iopin.sym} -340 -20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -340 10 0 0 {name=p10 lab=vss}

T {each side switched to vss, so the bank loads the common mode as well as the differential one} -40 -300 0 0 0.2 0.2 {}
T {with the bit low a minimum pmos ties the inner node to its ring node, so an open switch never sees a negative node} -40 -280 0 0 0.2 0.2 {}
T {cap side grows by sqrt(2) a bit, switch width by 2, bit 0 trimmed for equal steps} -40 -260 0 0 0.2 0.2 {}
T {caps 1.2 times the first sizing in area, so the span survives the drawn core's wiring} -40 -240 0 0 0.2 0.2 {}

T {bit 0} -20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CA0 model=cap_cmim w=2.11u l=2.11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=x0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA0 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=b0}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=x0}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB0 model=cap_cmim w=2.11u l=2.11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l7 lab=b}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=y0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB0 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=b0}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=y0}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}

T {bit 1} 180 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CA1 model=cap_cmim w=3.08u l=3.08u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l13 lab=a}
C {lab_pin.sym} 200 -70 0 0 {name=l14 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=x1}
C {lab_pin.sym} 220 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CB1 model=cap_cmim w=3.08u l=3.08u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l19 lab=b}
C {lab_pin.sym} 200 230 0 0 {name=l20 lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MB1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 220 270 0 0 {name=l22 lab=y1}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}

T {bit 2} 380 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CA2 model=cap_cmim w=4.36u l=4.36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l25 lab=a}
C {lab_pin.sym} 400 -70 0 0 {name=l26 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=b2}
C {lab_pin.sym} 420 -30 0 0 {name=l28 lab=x2}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CB2 model=cap_cmim w=4.36u l=4.36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l31 lab=b}
C {lab_pin.sym} 400 230 0 0 {name=l32 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MB2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 420 270 0 0 {name=l34 lab=y2}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}

T {bit 3} 580 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CA3 model=cap_cmim w=6.16u l=6.16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l37 lab=a}
C {lab_pin.sym} 600 -70 0 0 {name=l38 lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MA3 l=0.13u w=2.64u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l39 lab=b3}
C {lab_pin.sym} 620 -30 0 0 {name=l40 lab=x3}
C {lab_pin.sym} 620 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CB3 model=cap_cmim w=6.16u l=6.16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l43 lab=b}
C {lab_pin.sym} 600 230 0 0 {name=l44 lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MB3 l=0.13u w=2.64u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l45 lab=b3}
C {lab_pin.sym} 620 270 0 0 {name=l46 lab=y3}
C {lab_pin.sym} 620 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=vss}

T {bit 4} 780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CA4 model=cap_cmim w=8.72u l=8.72u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l49 lab=a}
C {lab_pin.sym} 800 -70 0 0 {name=l50 lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MA4 l=0.13u w=5.28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l51 lab=b4}
C {lab_pin.sym} 820 -30 0 0 {name=l52 lab=x4}
C {lab_pin.sym} 820 30 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CB4 model=cap_cmim w=8.72u l=8.72u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l55 lab=b}
C {lab_pin.sym} 800 230 0 0 {name=l56 lab=y4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB4 l=0.13u w=5.28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l57 lab=b4}
C {lab_pin.sym} 820 270 0 0 {name=l58 lab=y4}
C {lab_pin.sym} 820 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l60 lab=vss}

T {bit 5} 980 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CA5 model=cap_cmim w=12.33u l=12.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l61 lab=a}
C {lab_pin.sym} 1000 -70 0 0 {name=l62 lab=x5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MA5 l=0.13u w=10.56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l63 lab=b5}
C {lab_pin.sym} 1020 -30 0 0 {name=l64 lab=x5}
C {lab_pin.sym} 1020 30 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CB5 model=cap_cmim w=12.33u l=12.33u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l67 lab=b}
C {lab_pin.sym} 1000 230 0 0 {name=l68 lab=y5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MB5 l=0.13u w=10.56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l69 lab=b5}
C {lab_pin.sym} 1020 270 0 0 {name=l70 lab=y5}
C {lab_pin.sym} 1020 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l72 lab=vss}

T {inner node keepers} 80 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l73 lab=b0}
C {lab_pin.sym} 120 -130 0 0 {name=l74 lab=a}
C {lab_pin.sym} 120 -70 0 0 {name=l75 lab=x0}
C {lab_pin.sym} 120 -100 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MQ0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l77 lab=b0}
C {lab_pin.sym} 120 170 0 0 {name=l78 lab=b}
C {lab_pin.sym} 120 230 0 0 {name=l79 lab=y0}
C {lab_pin.sym} 120 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l81 lab=b1}
C {lab_pin.sym} 320 -130 0 0 {name=l82 lab=a}
C {lab_pin.sym} 320 -70 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 320 -100 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MQ1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l85 lab=b1}
C {lab_pin.sym} 320 170 0 0 {name=l86 lab=b}
C {lab_pin.sym} 320 230 0 0 {name=l87 lab=y1}
C {lab_pin.sym} 320 200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l89 lab=b2}
C {lab_pin.sym} 520 -130 0 0 {name=l90 lab=a}
C {lab_pin.sym} 520 -70 0 0 {name=l91 lab=x2}
C {lab_pin.sym} 520 -100 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MQ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 520 170 0 0 {name=l94 lab=b}
C {lab_pin.sym} 520 230 0 0 {name=l95 lab=y2}
C {lab_pin.sym} 520 200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l97 lab=b3}
C {lab_pin.sym} 720 -130 0 0 {name=l98 lab=a}
C {lab_pin.sym} 720 -70 0 0 {name=l99 lab=x3}
C {lab_pin.sym} 720 -100 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MQ3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l101 lab=b3}
C {lab_pin.sym} 720 170 0 0 {name=l102 lab=b}
C {lab_pin.sym} 720 230 0 0 {name=l103 lab=y3}
C {lab_pin.sym} 720 200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l105 lab=b4}
C {lab_pin.sym} 920 -130 0 0 {name=l106 lab=a}
C {lab_pin.sym} 920 -70 0 0 {name=l107 lab=x4}
C {lab_pin.sym} 920 -100 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MQ4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l109 lab=b4}
C {lab_pin.sym} 920 170 0 0 {name=l110 lab=b}
C {lab_pin.sym} 920 230 0 0 {name=l111 lab=y4}
C {lab_pin.sym} 920 200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l113 lab=b5}
C {lab_pin.sym} 1120 -130 0 0 {name=l114 lab=a}
C {lab_pin.sym} 1120 -70 0 0 {name=l115 lab=x5}
C {lab_pin.sym} 1120 -100 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MQ5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l117 lab=b5}
C {lab_pin.sym} 1120 170 0 0 {name=l118 lab=b}
C {lab_pin.sym} 1120 230 0 0 {name=l119 lab=y5}
C {lab_pin.sym} 1120 200 0 0 {name=l120 lab=vdd}
