v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {phase flip-flops} -120 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup_flop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=reset_n}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=up_q}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=up_qn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=xdn_flop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -90 200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l8 lab=reset_n}
C {lab_pin.sym} 90 180 0 1 {name=l9 lab=dn_q}
C {lab_pin.sym} 90 200 0 1 {name=l10 lab=dn_qn}

T {reset} 240 40 0 0 0.3 0.3 {}
T {no added delay, the flops' own reset path
gives 280 to 530 ps of reset pulse} 400 80 0 0 0.2 0.2 {}
T {preset holds both flops clear, so the first
edges after release are compared from idle} 400 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 320 100 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 60 0 0 {name=l11 lab=up_q}
C {lab_pin.sym} 240 100 0 0 {name=l12 lab=dn_q}
C {lab_pin.sym} 240 140 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 400 100 0 1 {name=l13 lab=reset_n}

T {pump switch drivers} 240 -260 0 0 0.3 0.3 {}
T {inv_4, each switch gate line is about 130 fF} 240 -235 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -100 0 0 {name=xup_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -100 0 0 {name=l18 lab=up_qn}
C {lab_pin.sym} 340 -100 0 1 {name=l19 lab=up}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -200 0 0 {name=xupb_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -200 0 0 {name=l20 lab=up_q}
C {lab_pin.sym} 340 -200 0 1 {name=l21 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 300 0 0 {name=xdn_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 300 0 0 {name=l22 lab=dn_qn}
C {lab_pin.sym} 340 300 0 1 {name=l23 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 400 0 0 {name=xdnb_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 400 0 0 {name=l24 lab=dn_q}
C {lab_pin.sym} 340 400 0 1 {name=l25 lab=dnb}

T {either pulse active} 240 520 0 0 0.3 0.3 {}
T {window flops clock on the end of the pulse and
sample whether its delayed copy had tripped} 240 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 600 0 0 {name=xidle VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 580 0 0 {name=l26 lab=up_q}
C {lab_pin.sym} 240 620 0 0 {name=l27 lab=dn_q}
C {lab_pin.sym} 360 600 0 1 {name=l28 lab=idle}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 600 0 0 {name=xbusy VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 600 0 0 {name=l29 lab=idle}
C {lab_pin.sym} 540 600 0 1 {name=l30 lab=busy}

T {narrow window} 660 520 0 0 0.3 0.3 {}
T {14 kohm and 96 fF trip near 1.1 ns of error} 860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=rnarrow w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 0 {name=l31 lab=busy}
C {lab_pin.sym} 700 630 0 0 {name=l32 lab=narrow_rc}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=cnarrow model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l33 lab=narrow_rc}
C {lab_pin.sym} 800 630 0 0 {name=l34 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 600 0 0 {name=xnarrow_short VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 600 0 0 {name=l35 lab=narrow_rc}
C {lab_pin.sym} 990 600 0 1 {name=l36 lab=narrow_short}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 600 0 0 {name=xnarrow_flop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 580 0 0 {name=l37 lab=idle}
C {lab_pin.sym} 1110 600 0 0 {name=l38 lab=narrow_short}
C {lab_pin.sym} 1110 620 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1290 580 0 1 {name=l40 lab=narrow}
C {lab_pin.sym} 1290 600 0 1 {name=l41 lab=narrow_qn}

T {wide window} 660 720 0 0 0.3 0.3 {}
T {35 kohm and 216 fF trip near 5.3 ns of error} 860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 800 0 0 {name=rwide w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 770 0 0 {name=l42 lab=busy}
C {lab_pin.sym} 700 830 0 0 {name=l43 lab=wide_rc}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=cwide model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l44 lab=wide_rc}
C {lab_pin.sym} 800 830 0 0 {name=l45 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 800 0 0 {name=xwide_short VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 800 0 0 {name=l46 lab=wide_rc}
C {lab_pin.sym} 990 800 0 1 {name=l47 lab=wide_short}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 800 0 0 {name=xwide_flop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 780 0 0 {name=l48 lab=idle}
C {lab_pin.sym} 1110 800 0 0 {name=l49 lab=wide_short}
C {lab_pin.sym} 1110 820 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1290 780 0 1 {name=l51 lab=wide}
C {lab_pin.sym} 1290 800 0 1 {name=l52 lab=wide_qn}

C {ipin.sym} -400 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -140 0 0 {name=p11 lab=preset}
C {opin.sym} -300 -200 0 0 {name=p3 lab=up}
C {opin.sym} -300 -170 0 0 {name=p4 lab=upb}
C {opin.sym} -300 -140 0 0 {name=p5 lab=dn}
C {opin.sym} -300 -110 0 0 {name=p6 lab=dnb}
C {opin.sym} -300 -80 0 0 {name=p7 lab=narrow}
C {opin.sym} -300 -50 0 0 {name=p8 lab=wide}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=vss}
