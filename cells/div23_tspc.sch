v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=fin}
C {ipin.sym} -400 50 0 0 {name=p2 lab=modin}
C {ipin.sym} -400 100 0 0 {name=p3 lab=p}
C {opin.sym} -300 150 0 0 {name=p4 lab=fout}
C {opin.sym} -300 200 0 0 {name=p5 lab=modout}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p7 lab=vss}
T {swallow select, d1 = !(fout swallowb), swallowb = !(q2b modin p)} 0 -120 0 0 0.3 0.3 {}
T {static gates ahead of a plain input stage, because a complex gate inside the dynamic stage lost its held low to charge sharing at ff, 125 C} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=q2b}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=swallowb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=modin}
C {lab_pin.sym} 270 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=swallowb}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=p}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=swallowb}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=fout}
C {lab_pin.sym} 770 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=d1}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=swallowb}
C {lab_pin.sym} 1020 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vdd}
T {three-high stack at 1.2x width} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=q2b}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=swallowb}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=k1}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l25 lab=modin}
C {lab_pin.sym} 270 270 0 1 {name=l26 lab=k1}
C {lab_pin.sym} 270 330 0 1 {name=l27 lab=k2}
C {lab_pin.sym} 270 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=p}
C {lab_pin.sym} 520 270 0 1 {name=l30 lab=k2}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 300 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 300 0 0 {name=l33 lab=fout}
C {lab_pin.sym} 770 270 0 1 {name=l34 lab=d1}
C {lab_pin.sym} 770 330 0 1 {name=l35 lab=k3}
C {lab_pin.sym} 770 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l37 lab=swallowb}
C {lab_pin.sym} 1020 270 0 1 {name=l38 lab=k3}
C {lab_pin.sym} 1020 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l40 lab=vss}
T {state flip-flop, q1b = !d1 at the rising edge of fin} 0 480 0 0 0.3 0.3 {}
T {pmos at twice the nmos width in the clocked stages, for the 1.2 GHz slow-corner input} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 20 570 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 600 0 0 {name=l45 lab=fin}
C {lab_pin.sym} 270 570 0 1 {name=l46 lab=n1}
C {lab_pin.sym} 270 630 0 1 {name=l47 lab=a1}
C {lab_pin.sym} 270 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l49 lab=fin}
C {lab_pin.sym} 520 570 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l51 lab=b1}
C {lab_pin.sym} 520 600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 600 0 0 {name=l53 lab=b1}
C {lab_pin.sym} 770 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 770 630 0 1 {name=l55 lab=q1b}
C {lab_pin.sym} 770 600 0 1 {name=l56 lab=vdd}
T {2x inverter, since fout clocks the next cell and a slow edge there opens a hold race in its input stage} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l57 lab=q1b}
C {lab_pin.sym} 1020 570 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=fout}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l61 lab=d1}
C {lab_pin.sym} 20 870 0 1 {name=l62 lab=a1}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 900 0 0 {name=l65 lab=a1}
C {lab_pin.sym} 270 870 0 1 {name=l66 lab=b1}
C {lab_pin.sym} 270 930 0 1 {name=l67 lab=y1}
C {lab_pin.sym} 270 900 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l69 lab=fin}
C {lab_pin.sym} 520 870 0 1 {name=l70 lab=y1}
C {lab_pin.sym} 520 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 900 0 0 {name=l73 lab=fin}
C {lab_pin.sym} 770 870 0 1 {name=l74 lab=q1b}
C {lab_pin.sym} 770 930 0 1 {name=l75 lab=z1}
C {lab_pin.sym} 770 900 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l77 lab=b1}
C {lab_pin.sym} 1020 870 0 1 {name=l78 lab=z1}
C {lab_pin.sym} 1020 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 900 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 900 0 0 {name=l81 lab=q1b}
C {lab_pin.sym} 1270 870 0 1 {name=l82 lab=fout}
C {lab_pin.sym} 1270 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1270 900 0 1 {name=l84 lab=vss}
T {q1b holds a repeated 0, never a repeated 1, to avoid the tspc output dip on the next cell's clock} 750 980 0 0 0.2 0.2 {}
T {delay flip-flop, q2b = !fout} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l85 lab=fout}
C {lab_pin.sym} 20 1170 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 20 1200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1200 0 0 {name=l89 lab=fin}
C {lab_pin.sym} 270 1170 0 1 {name=l90 lab=n2}
C {lab_pin.sym} 270 1230 0 1 {name=l91 lab=a2}
C {lab_pin.sym} 270 1200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l93 lab=fin}
C {lab_pin.sym} 520 1170 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 520 1230 0 1 {name=l95 lab=b2}
C {lab_pin.sym} 520 1200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1200 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 770 1170 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 770 1230 0 1 {name=l99 lab=q2b}
C {lab_pin.sym} 770 1200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l101 lab=modin}
C {lab_pin.sym} 1020 1170 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l103 lab=modinb}
C {lab_pin.sym} 1020 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l105 lab=fout}
C {lab_pin.sym} 20 1470 0 1 {name=l106 lab=a2}
C {lab_pin.sym} 20 1530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1500 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 270 1470 0 1 {name=l110 lab=b2}
C {lab_pin.sym} 270 1530 0 1 {name=l111 lab=y2}
C {lab_pin.sym} 270 1500 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l113 lab=fin}
C {lab_pin.sym} 520 1470 0 1 {name=l114 lab=y2}
C {lab_pin.sym} 520 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 520 1500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1500 0 0 {name=l117 lab=fin}
C {lab_pin.sym} 770 1470 0 1 {name=l118 lab=q2b}
C {lab_pin.sym} 770 1530 0 1 {name=l119 lab=z2}
C {lab_pin.sym} 770 1500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l121 lab=b2}
C {lab_pin.sym} 1020 1470 0 1 {name=l122 lab=z2}
C {lab_pin.sym} 1020 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1500 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1500 0 0 {name=l125 lab=modin}
C {lab_pin.sym} 1270 1470 0 1 {name=l126 lab=modinb}
C {lab_pin.sym} 1270 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1270 1500 0 1 {name=l128 lab=vss}
T {modulus flip-flop, modout = modin q1b} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l129 lab=fout}
C {lab_pin.sym} 20 1770 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l131 lab=n3}
C {lab_pin.sym} 20 1800 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1800 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1800 0 0 {name=l133 lab=modinb}
C {lab_pin.sym} 270 1770 0 1 {name=l134 lab=n3}
C {lab_pin.sym} 270 1830 0 1 {name=l135 lab=n4}
C {lab_pin.sym} 270 1800 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MP18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l137 lab=fin}
C {lab_pin.sym} 520 1770 0 1 {name=l138 lab=n4}
C {lab_pin.sym} 520 1830 0 1 {name=l139 lab=a3}
C {lab_pin.sym} 520 1800 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1800 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1800 0 0 {name=l141 lab=fin}
C {lab_pin.sym} 770 1770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 770 1830 0 1 {name=l143 lab=b3}
C {lab_pin.sym} 770 1800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MP20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l145 lab=b3}
C {lab_pin.sym} 1020 1770 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 1830 0 1 {name=l147 lab=modout}
C {lab_pin.sym} 1020 1800 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l149 lab=fout}
C {lab_pin.sym} 20 2070 0 1 {name=l150 lab=a3}
C {lab_pin.sym} 20 2130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2100 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 2100 0 0 {name=l153 lab=modinb}
C {lab_pin.sym} 270 2070 0 1 {name=l154 lab=a3}
C {lab_pin.sym} 270 2130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 270 2100 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2100 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2100 0 0 {name=l157 lab=a3}
C {lab_pin.sym} 520 2070 0 1 {name=l158 lab=b3}
C {lab_pin.sym} 520 2130 0 1 {name=l159 lab=y3}
C {lab_pin.sym} 520 2100 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2100 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 2100 0 0 {name=l161 lab=fin}
C {lab_pin.sym} 770 2070 0 1 {name=l162 lab=y3}
C {lab_pin.sym} 770 2130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 770 2100 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=l165 lab=fin}
C {lab_pin.sym} 1020 2070 0 1 {name=l166 lab=modout}
C {lab_pin.sym} 1020 2130 0 1 {name=l167 lab=z3}
C {lab_pin.sym} 1020 2100 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2100 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 2100 0 0 {name=l169 lab=b3}
C {lab_pin.sym} 1270 2070 0 1 {name=l170 lab=z3}
C {lab_pin.sym} 1270 2130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1270 2100 0 1 {name=l172 lab=vss}
