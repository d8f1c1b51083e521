v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference ladder} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=rtop w=1e-6 l=115.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=tap_high}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=rhigh_hysteresis w=1e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=tap_high}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=high_shunt}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=rmiddle w=1e-6 l=115.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l5 lab=high_shunt}
C {lab_pin.sym} 0 -70 0 0 {name=l6 lab=low_shunt}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rlow_hysteresis w=1e-6 l=19.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l7 lab=low_shunt}
C {lab_pin.sym} 0 30 0 0 {name=l8 lab=tap_low}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=rbottom w=1e-6 l=115.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=tap_low}
C {lab_pin.sym} 0 130 0 0 {name=l10 lab=vss}
T {100 kohm total, 12 uA
30k, 5k, 30k, 5k, 30k from the top} 60 -300 0 0 0.2 0.2 {}

T {hysteresis shunts} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=mhigh_shunt l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l11 lab=tap_high}
C {lab_pin.sym} 280 -200 0 0 {name=l12 lab=high_b}
C {lab_pin.sym} 320 -170 0 0 {name=l13 lab=high_shunt}
C {lab_pin.sym} 320 -200 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=mlow_shunt l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l15 lab=low_shunt}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=lo}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=tap_low}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=vss}
T {on resistance well under the 5k it shorts
a firing comparator moves its own tap
by 5 % of the ladder, never leaving it floating} 380 -120 0 0 0.2 0.2 {}

T {high comparator, nmos pair} 700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=mhigh_load_diode l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l44 lab=high_mirror}
C {lab_pin.sym} 820 -270 0 0 {name=l45 lab=high_mirror}
C {lab_pin.sym} 820 -300 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -300 0 0 {name=mhigh_load l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 930 -300 0 0 {name=l48 lab=high_mirror}
C {lab_pin.sym} 970 -270 0 0 {name=l49 lab=high_stage}
C {lab_pin.sym} 970 -300 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=mhigh_input l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l51 lab=high_mirror}
C {lab_pin.sym} 780 -180 0 0 {name=l52 lab=vctrl}
C {lab_pin.sym} 820 -150 0 0 {name=l53 lab=high_tail}
C {lab_pin.sym} 820 -180 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -180 0 0 {name=mhigh_reference l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -210 0 0 {name=l55 lab=high_stage}
C {lab_pin.sym} 930 -180 0 0 {name=l56 lab=tap_high}
C {lab_pin.sym} 970 -150 0 0 {name=l57 lab=high_tail}
C {lab_pin.sym} 970 -180 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -60 0 0 {name=mhigh_tail l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -90 0 0 {name=l59 lab=high_tail}
C {lab_pin.sym} 860 -60 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 900 -30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 900 -60 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=mhigh_gain l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l64 lab=high_stage}
C {lab_pin.sym} 1120 -270 0 0 {name=l65 lab=high_out}
C {lab_pin.sym} 1120 -300 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=mhigh_sink l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 0 {name=l67 lab=high_out}
C {lab_pin.sym} 1080 -180 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1120 -150 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1120 -180 0 1 {name=l70 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1250 -240 0 0 {name=xhigh_invert VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 -240 0 0 {name=l71 lab=high_out}
C {lab_pin.sym} 1290 -240 0 1 {name=l72 lab=hi}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -240 0 0 {name=xhigh_complement VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 -240 0 0 {name=l73 lab=hi}
C {lab_pin.sym} 1440 -240 0 1 {name=l74 lab=high_b}
T {input w*l 0.5 um2 keeps vctrl load near 5 fF
one bias unit in the tail, one in the gain stage
gain pmos twice the load so it balances the sink} 700 10 0 0 0.2 0.2 {}

T {low comparator, pmos pair} 700 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=mpbias_sink l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 780 300 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 420 0 0 {name=mpbias_diode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 780 420 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} 820 450 0 0 {name=l81 lab=pbias}
C {lab_pin.sym} 820 420 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 540 0 0 {name=mlow_tail l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 510 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 540 0 0 {name=l84 lab=pbias}
C {lab_pin.sym} 900 570 0 0 {name=l85 lab=low_tail}
C {lab_pin.sym} 900 540 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=mlow_input l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l87 lab=low_tail}
C {lab_pin.sym} 780 660 0 0 {name=l88 lab=vctrl}
C {lab_pin.sym} 820 690 0 0 {name=l89 lab=low_mirror}
C {lab_pin.sym} 820 660 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 660 0 0 {name=mlow_reference l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 630 0 0 {name=l91 lab=low_tail}
C {lab_pin.sym} 930 660 0 0 {name=l92 lab=tap_low}
C {lab_pin.sym} 970 690 0 0 {name=l93 lab=low_stage}
C {lab_pin.sym} 970 660 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=mlow_load_diode l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l95 lab=low_mirror}
C {lab_pin.sym} 780 780 0 0 {name=l96 lab=low_mirror}
C {lab_pin.sym} 820 810 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 780 0 0 {name=mlow_load l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 750 0 0 {name=l99 lab=low_stage}
C {lab_pin.sym} 930 780 0 0 {name=l100 lab=low_mirror}
C {lab_pin.sym} 970 810 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 970 780 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 660 0 0 {name=mlow_source l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1080 660 0 0 {name=l104 lab=pbias}
C {lab_pin.sym} 1120 690 0 0 {name=l105 lab=low_out}
C {lab_pin.sym} 1120 660 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=mlow_gain l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 0 {name=l107 lab=low_out}
C {lab_pin.sym} 1080 780 0 0 {name=l108 lab=low_stage}
C {lab_pin.sym} 1120 810 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1120 780 0 1 {name=l110 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1250 720 0 0 {name=xlow_invert VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1210 720 0 0 {name=l111 lab=low_out}
C {lab_pin.sym} 1290 720 0 1 {name=l112 lab=low_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 720 0 0 {name=xlow_buffer VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 720 0 0 {name=l113 lab=low_b}
C {lab_pin.sym} 1440 720 0 1 {name=l114 lab=lo}
T {pmos pair works down to 0.3 vdd
pbias takes one unit of vbn, tail and source one unit each} 700 860 0 0 0.2 0.2 {}

C {ipin.sym} -300 -400 0 0 {name=p1 lab=vctrl}
C {opin.sym} -200 -400 0 0 {name=p2 lab=hi}
C {opin.sym} -200 -370 0 0 {name=p3 lab=lo}
C {ipin.sym} -300 -370 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 -340 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -310 0 0 {name=p6 lab=vss}
