v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {coupling cap about four times the gain stage gate} -60 -150 0 0 0.2 0.2 {}
T {bottom plate on the driven side} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sense}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=in}
T {about 26 kohm, so the input settles in about 10 ns with cc1 and the gate} 160 -150 0 0 0.2 0.2 {}
T {a linear feedback resistor keeps mean(sense) = mean(amplified),} 160 -130 0 0 0.2 0.2 {}
T {which pulls the duty cycle toward 50 %} 160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF1 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=sense}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=amplified}
T {first self-biased gain stage} 360 -150 0 0 0.2 0.2 {}
T {eight times the first cut's gate area, because its trip point and delay} 360 -130 0 0 0.2 0.2 {}
T {mismatch move the output crossing directly, and l=0.2u cuts the length spread by a third} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPA l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 420 -90 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 420 -60 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l14 lab=amplified}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNA l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l15 lab=sense}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=amplified}
C {lab_pin.sym} 420 60 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 90 0 0 {name=l18 lab=vss}
T {second stage, ac-coupled and self-biased on its own, twice the first cut for matching,} 560 -150 0 0 0.2 0.2 {}
T {so its rail-to-rail output sets the duty cycle} 560 -130 0 0 0.2 0.2 {}
T {rf2 about 52 kohm, so it settles in about 5 ns with cc2} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CC2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l5 lab=sense2}
C {lab_pin.sym} 560 30 0 0 {name=l6 lab=amplified}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=RF2 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l7 lab=sense2}
C {lab_pin.sym} 680 30 0 0 {name=l8 lab=restored}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPM l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l19 lab=sense2}
C {lab_pin.sym} 820 -90 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 820 -60 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l22 lab=restored}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNM l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l23 lab=sense2}
C {lab_pin.sym} 820 30 0 0 {name=l24 lab=restored}
C {lab_pin.sym} 820 60 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 90 0 0 {name=l26 lab=vss}
T {output inverter for one output buffer and two divider inputs} 960 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MPO l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -60 0 0 {name=l27 lab=restored}
C {lab_pin.sym} 1020 -90 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1020 -60 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1020 -30 0 0 {name=l30 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MNO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 60 0 0 {name=l31 lab=restored}
C {lab_pin.sym} 1020 30 0 0 {name=l32 lab=out}
C {lab_pin.sym} 1020 60 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1020 90 0 0 {name=l34 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} 1200 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 50 0 0 {name=p4 lab=vss}
