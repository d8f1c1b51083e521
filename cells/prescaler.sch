v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 50 0 0 {name=p2 lab=s0}
C {opin.sym} -300 100 0 0 {name=p3 lab=s1}
C {opin.sym} -300 150 0 0 {name=p4 lab=s2}
C {opin.sym} -300 200 0 0 {name=p5 lab=s3}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p7 lab=vss}
T {flip-flop 0, r0 = !d0 at the rising edge of in} 0 -120 0 0 0.3 0.3 {}
T {clocked devices at 0.4u and 0.2u, which count 1.8 GHz at slow and 3.0 GHz at fast against the 1.2 and 1.74 GHz that the band search reaches, with the least load on the phase} 0 -80 0 0 0.2 0.2 {}
T {data devices narrower still, since they switch once in four input cycles} 0 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 270 -30 0 1 {name=l6 lab=x0}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=a0}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPC0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=b0}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPD0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 770 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=r0}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=d0}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=a0}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MNB0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l21 lab=a0}
C {lab_pin.sym} 270 270 0 1 {name=l22 lab=b0}
C {lab_pin.sym} 270 330 0 1 {name=l23 lab=y0}
C {lab_pin.sym} 270 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNC0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l25 lab=in}
C {lab_pin.sym} 520 270 0 1 {name=l26 lab=y0}
C {lab_pin.sym} 520 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MND0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 300 0 0 {name=l29 lab=in}
C {lab_pin.sym} 770 270 0 1 {name=l30 lab=r0}
C {lab_pin.sym} 770 330 0 1 {name=l31 lab=z0}
C {lab_pin.sym} 770 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNE0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l33 lab=b0}
C {lab_pin.sym} 1020 270 0 1 {name=l34 lab=z0}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vss}
T {flip-flop 1, r1 = !r0 at the rising edge of in} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l37 lab=r0}
C {lab_pin.sym} 20 570 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 600 0 0 {name=l41 lab=in}
C {lab_pin.sym} 270 570 0 1 {name=l42 lab=x1}
C {lab_pin.sym} 270 630 0 1 {name=l43 lab=a1}
C {lab_pin.sym} 270 600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPC1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l45 lab=in}
C {lab_pin.sym} 520 570 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MPD1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 600 0 0 {name=l49 lab=b1}
C {lab_pin.sym} 770 570 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 770 630 0 1 {name=l51 lab=r1}
C {lab_pin.sym} 770 600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNA1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l53 lab=r0}
C {lab_pin.sym} 20 870 0 1 {name=l54 lab=a1}
C {lab_pin.sym} 20 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=MNB1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 900 0 0 {name=l57 lab=a1}
C {lab_pin.sym} 270 870 0 1 {name=l58 lab=b1}
C {lab_pin.sym} 270 930 0 1 {name=l59 lab=y1}
C {lab_pin.sym} 270 900 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MNC1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l61 lab=in}
C {lab_pin.sym} 520 870 0 1 {name=l62 lab=y1}
C {lab_pin.sym} 520 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MND1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 900 0 0 {name=l65 lab=in}
C {lab_pin.sym} 770 870 0 1 {name=l66 lab=r1}
C {lab_pin.sym} 770 930 0 1 {name=l67 lab=z1}
C {lab_pin.sym} 770 900 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNE1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 1020 870 0 1 {name=l70 lab=z1}
C {lab_pin.sym} 1020 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l72 lab=vss}
T {flip-flop 2, r2 = !r1 at the rising edge of in} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l73 lab=r1}
C {lab_pin.sym} 20 1170 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l75 lab=x2}
C {lab_pin.sym} 20 1200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1200 0 0 {name=l77 lab=in}
C {lab_pin.sym} 270 1170 0 1 {name=l78 lab=x2}
C {lab_pin.sym} 270 1230 0 1 {name=l79 lab=a2}
C {lab_pin.sym} 270 1200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPC2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l81 lab=in}
C {lab_pin.sym} 520 1170 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 520 1230 0 1 {name=l83 lab=b2}
C {lab_pin.sym} 520 1200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=MPD2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1200 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 770 1170 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 770 1230 0 1 {name=l87 lab=r2}
C {lab_pin.sym} 770 1200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNA2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l89 lab=r1}
C {lab_pin.sym} 20 1470 0 1 {name=l90 lab=a2}
C {lab_pin.sym} 20 1530 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=MNB2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1500 0 0 {name=l93 lab=a2}
C {lab_pin.sym} 270 1470 0 1 {name=l94 lab=b2}
C {lab_pin.sym} 270 1530 0 1 {name=l95 lab=y2}
C {lab_pin.sym} 270 1500 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MNC2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l97 lab=in}
C {lab_pin.sym} 520 1470 0 1 {name=l98 lab=y2}
C {lab_pin.sym} 520 1530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 520 1500 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=MND2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1500 0 0 {name=l101 lab=in}
C {lab_pin.sym} 770 1470 0 1 {name=l102 lab=r2}
C {lab_pin.sym} 770 1530 0 1 {name=l103 lab=z2}
C {lab_pin.sym} 770 1500 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MNE2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l105 lab=b2}
C {lab_pin.sym} 1020 1470 0 1 {name=l106 lab=z2}
C {lab_pin.sym} 1020 1530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l108 lab=vss}
T {flip-flop 3, r3 = !r2 at the rising edge of in} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l109 lab=r2}
C {lab_pin.sym} 20 1770 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l111 lab=x3}
C {lab_pin.sym} 20 1800 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1800 0 0 {name=MPB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1800 0 0 {name=l113 lab=in}
C {lab_pin.sym} 270 1770 0 1 {name=l114 lab=x3}
C {lab_pin.sym} 270 1830 0 1 {name=l115 lab=a3}
C {lab_pin.sym} 270 1800 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MPC3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l117 lab=in}
C {lab_pin.sym} 520 1770 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 520 1830 0 1 {name=l119 lab=b3}
C {lab_pin.sym} 520 1800 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1800 0 0 {name=MPD3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1800 0 0 {name=l121 lab=b3}
C {lab_pin.sym} 770 1770 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 770 1830 0 1 {name=l123 lab=r3}
C {lab_pin.sym} 770 1800 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNA3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l125 lab=r2}
C {lab_pin.sym} 20 2070 0 1 {name=l126 lab=a3}
C {lab_pin.sym} 20 2130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2100 0 0 {name=MNB3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 2100 0 0 {name=l129 lab=a3}
C {lab_pin.sym} 270 2070 0 1 {name=l130 lab=b3}
C {lab_pin.sym} 270 2130 0 1 {name=l131 lab=y3}
C {lab_pin.sym} 270 2100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=MNC3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2100 0 0 {name=l133 lab=in}
C {lab_pin.sym} 520 2070 0 1 {name=l134 lab=y3}
C {lab_pin.sym} 520 2130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 520 2100 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2100 0 0 {name=MND3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 2100 0 0 {name=l137 lab=in}
C {lab_pin.sym} 770 2070 0 1 {name=l138 lab=r3}
C {lab_pin.sym} 770 2130 0 1 {name=l139 lab=z3}
C {lab_pin.sym} 770 2100 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MNE3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=l141 lab=b3}
C {lab_pin.sym} 1020 2070 0 1 {name=l142 lab=z3}
C {lab_pin.sym} 1020 2130 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1020 2100 0 1 {name=l144 lab=vss}
T {twist and correction, d0 = !((r0 & s2) | r3)} 0 2280 0 0 0.3 0.3 {}
T {a static gate ahead of a plain input stage, as in div23_tspc, which sends the eight unused states back into the count within five input cycles} 0 2320 0 0 0.2 0.2 {}
T {r1 and r3 are held inverted, so every other link is a bare wire and the gate gives the ring's one inversion} 0 2350 0 0 0.2 0.2 {}
T {0.6u pmos for the two-high stack, 0.3u nmos, since d0 has a whole input period to settle} 0 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l145 lab=r3}
C {lab_pin.sym} 20 2370 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l147 lab=m}
C {lab_pin.sym} 20 2400 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2400 0 0 {name=MPG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 2400 0 0 {name=l149 lab=r0}
C {lab_pin.sym} 270 2370 0 1 {name=l150 lab=m}
C {lab_pin.sym} 270 2430 0 1 {name=l151 lab=d0}
C {lab_pin.sym} 270 2400 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=MPG3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2400 0 0 {name=l153 lab=s2}
C {lab_pin.sym} 520 2370 0 1 {name=l154 lab=m}
C {lab_pin.sym} 520 2430 0 1 {name=l155 lab=d0}
C {lab_pin.sym} 520 2400 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MNG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l157 lab=r0}
C {lab_pin.sym} 20 2670 0 1 {name=l158 lab=d0}
C {lab_pin.sym} 20 2730 0 1 {name=l159 lab=n}
C {lab_pin.sym} 20 2700 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2700 0 0 {name=MNG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 2700 0 0 {name=l161 lab=s2}
C {lab_pin.sym} 270 2670 0 1 {name=l162 lab=n}
C {lab_pin.sym} 270 2730 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 270 2700 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=MNG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2700 0 0 {name=l165 lab=r3}
C {lab_pin.sym} 520 2670 0 1 {name=l166 lab=d0}
C {lab_pin.sym} 520 2730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 520 2700 0 1 {name=l168 lab=vss}
T {static state outputs, s0 is mon_clk} 0 2880 0 0 0.3 0.3 {}
T {every r node floats while in is low, so the logic reads the state through inverters of 1u and 0.5u, sized for the 10 fF wire and the logic's clock buffer} 0 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l169 lab=r0}
C {lab_pin.sym} 20 2970 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 20 3030 0 1 {name=l171 lab=s0}
C {lab_pin.sym} 20 3000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MNO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l173 lab=r0}
C {lab_pin.sym} 20 3270 0 1 {name=l174 lab=s0}
C {lab_pin.sym} 20 3330 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 3000 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 3000 0 0 {name=l177 lab=r1}
C {lab_pin.sym} 270 2970 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 270 3030 0 1 {name=l179 lab=s1}
C {lab_pin.sym} 270 3000 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3300 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 3300 0 0 {name=l181 lab=r1}
C {lab_pin.sym} 270 3270 0 1 {name=l182 lab=s1}
C {lab_pin.sym} 270 3330 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 270 3300 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3000 0 0 {name=MPO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3000 0 0 {name=l185 lab=r2}
C {lab_pin.sym} 520 2970 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 520 3030 0 1 {name=l187 lab=s2}
C {lab_pin.sym} 520 3000 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3300 0 0 {name=MNO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3300 0 0 {name=l189 lab=r2}
C {lab_pin.sym} 520 3270 0 1 {name=l190 lab=s2}
C {lab_pin.sym} 520 3330 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 520 3300 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 3000 0 0 {name=MPO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 3000 0 0 {name=l193 lab=r3}
C {lab_pin.sym} 770 2970 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 770 3030 0 1 {name=l195 lab=s3}
C {lab_pin.sym} 770 3000 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 3300 0 0 {name=MNO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 3300 0 0 {name=l197 lab=r3}
C {lab_pin.sym} 770 3270 0 1 {name=l198 lab=s3}
C {lab_pin.sym} 770 3330 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 770 3300 0 1 {name=l200 lab=vss}
