v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference ladder} -20 -140 0 0 0.3 0.3 {}
T {twenty equal segments, tap k sits at k/20 of vdd, the comparator window's ends are taps 6 and 14} -20 -110 0 0 0.2 0.2 {}
T {short wide segments, so the preset taps stay stiff while c1 follows through r1} -20 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL20 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=a1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=a2 lab=lad19}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RL19 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=a3 lab=lad19}
C {lab_pin.sym} 200 30 0 0 {name=a4 lab=lad18}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RL18 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=a5 lab=lad18}
C {lab_pin.sym} 400 30 0 0 {name=a6 lab=lad17}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RL17 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=a7 lab=lad17}
C {lab_pin.sym} 600 30 0 0 {name=a8 lab=lad16}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RL16 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=a9 lab=lad16}
C {lab_pin.sym} 800 30 0 0 {name=a10 lab=lad15}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RL15 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=a11 lab=lad15}
C {lab_pin.sym} 1000 30 0 0 {name=a12 lab=lad14}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RL14 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=a13 lab=lad14}
C {lab_pin.sym} 1200 30 0 0 {name=a14 lab=lad13}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RL13 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=a15 lab=lad13}
C {lab_pin.sym} 1400 30 0 0 {name=a16 lab=lad12}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RL12 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=a17 lab=lad12}
C {lab_pin.sym} 1600 30 0 0 {name=a18 lab=lad11}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RL11 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=a19 lab=lad11}
C {lab_pin.sym} 1800 30 0 0 {name=a20 lab=lad10}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RL10 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=a21 lab=lad10}
C {lab_pin.sym} 2000 30 0 0 {name=a22 lab=lad9}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RL9 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=a23 lab=lad9}
C {lab_pin.sym} 2200 30 0 0 {name=a24 lab=lad8}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RL8 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=a25 lab=lad8}
C {lab_pin.sym} 2400 30 0 0 {name=a26 lab=lad7}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RL7 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=a27 lab=lad7}
C {lab_pin.sym} 2600 30 0 0 {name=a28 lab=lad6}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RL6 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=a29 lab=lad6}
C {lab_pin.sym} 2800 30 0 0 {name=a30 lab=lad5}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RL5 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=a31 lab=lad5}
C {lab_pin.sym} 3000 30 0 0 {name=a32 lab=lad4}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RL4 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=a33 lab=lad4}
C {lab_pin.sym} 3200 30 0 0 {name=a34 lab=lad3}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=RL3 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=a35 lab=lad3}
C {lab_pin.sym} 3400 30 0 0 {name=a36 lab=lad2}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=RL2 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=a37 lab=lad2}
C {lab_pin.sym} 3600 30 0 0 {name=a38 lab=lad1}
C {sg13g2_pr/rppd.sym} 3800 0 0 0 {name=RL1 w=2e-6 l=9.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -30 0 0 {name=a39 lab=lad1}
C {lab_pin.sym} 3800 30 0 0 {name=a40 lab=vss}

T {unit current reference} -20 260 0 0 0.3 0.3 {}
T {18 segments in series, each exactly the r1 segment} -20 290 0 0 0.2 0.2 {}
T {icp times r1 = (6 + g) vdd/9 dc, and the pump delivers about 0.74 of that charge per pulse, so the loop sees the (6 + g) 6/73 vdd that the sequencer's gain constant takes} -20 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RR18 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=b53 lab=vr}
C {lab_pin.sym} 1200 430 0 0 {name=b54 lab=rref17}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RR17 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=b55 lab=rref17}
C {lab_pin.sym} 1400 430 0 0 {name=b56 lab=rref16}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RR16 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=b57 lab=rref16}
C {lab_pin.sym} 1600 430 0 0 {name=b58 lab=rref15}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RR15 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=b59 lab=rref15}
C {lab_pin.sym} 1800 430 0 0 {name=b60 lab=rref14}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RR14 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=b61 lab=rref14}
C {lab_pin.sym} 2000 430 0 0 {name=b62 lab=rref13}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RR13 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=b63 lab=rref13}
C {lab_pin.sym} 2200 430 0 0 {name=b64 lab=rref12}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RR12 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=b65 lab=rref12}
C {lab_pin.sym} 2400 430 0 0 {name=b66 lab=rref11}
C {sg13g2_pr/rppd.sym} 2600 400 0 0 {name=RR11 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 370 0 0 {name=b67 lab=rref11}
C {lab_pin.sym} 2600 430 0 0 {name=b68 lab=rref10}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RR10 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=b69 lab=rref10}
C {lab_pin.sym} 2800 430 0 0 {name=b70 lab=rref9}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RR9 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=b71 lab=rref9}
C {lab_pin.sym} 3000 430 0 0 {name=b72 lab=rref8}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=RR8 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=b73 lab=rref8}
C {lab_pin.sym} 3200 430 0 0 {name=b74 lab=rref7}
C {sg13g2_pr/rppd.sym} 3400 400 0 0 {name=RR7 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 370 0 0 {name=b75 lab=rref7}
C {lab_pin.sym} 3400 430 0 0 {name=b76 lab=rref6}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=RR6 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 370 0 0 {name=b77 lab=rref6}
C {lab_pin.sym} 3600 430 0 0 {name=b78 lab=rref5}
C {sg13g2_pr/rppd.sym} 3800 400 0 0 {name=RR5 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 370 0 0 {name=b79 lab=rref5}
C {lab_pin.sym} 3800 430 0 0 {name=b80 lab=rref4}
C {sg13g2_pr/rppd.sym} 4000 400 0 0 {name=RR4 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 370 0 0 {name=b81 lab=rref4}
C {lab_pin.sym} 4000 430 0 0 {name=b82 lab=rref3}
C {sg13g2_pr/rppd.sym} 4200 400 0 0 {name=RR3 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 370 0 0 {name=b83 lab=rref3}
C {lab_pin.sym} 4200 430 0 0 {name=b84 lab=rref2}
C {sg13g2_pr/rppd.sym} 4400 400 0 0 {name=RR2 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 370 0 0 {name=b85 lab=rref2}
C {lab_pin.sym} 4400 430 0 0 {name=b86 lab=rref1}
C {sg13g2_pr/rppd.sym} 4600 400 0 0 {name=RR1 w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 370 0 0 {name=b87 lab=rref1}
C {lab_pin.sym} 4600 430 0 0 {name=b88 lab=vss}

T {a1, nmos input so its pmos load sits near vgp and the systematic offset stays small} -20 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MA1T l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=c1 lab=vbn}
C {lab_pin.sym} 20 770 0 0 {name=c2 lab=a1s}
C {lab_pin.sym} 20 830 0 0 {name=c3 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=c4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MA1P l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=c5 lab=vr}
C {lab_pin.sym} 220 770 0 0 {name=c6 lab=a1d}
C {lab_pin.sym} 220 830 0 0 {name=c7 lab=a1s}
C {lab_pin.sym} 220 800 0 0 {name=c8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MA1M l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=c9 lab=lad10}
C {lab_pin.sym} 420 770 0 0 {name=c10 lab=vgp}
C {lab_pin.sym} 420 830 0 0 {name=c11 lab=a1s}
C {lab_pin.sym} 420 800 0 0 {name=c12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MA1LD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=c13 lab=a1d}
C {lab_pin.sym} 620 770 0 0 {name=c14 lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=c15 lab=a1d}
C {lab_pin.sym} 620 800 0 0 {name=c16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MA1LO l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=c17 lab=a1d}
C {lab_pin.sym} 820 770 0 0 {name=c18 lab=vdd}
C {lab_pin.sym} 820 830 0 0 {name=c19 lab=vgp}
C {lab_pin.sym} 820 800 0 0 {name=c20 lab=vdd}
T {one unit, drives the reference segments} 960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPREF l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=c21 lab=vgp}
C {lab_pin.sym} 1020 770 0 0 {name=c22 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=c23 lab=vr}
C {lab_pin.sym} 1020 800 0 0 {name=c24 lab=vdd}
T {holds vgp to vdd against switch kicks} 1160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CGP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=c25 lab=vgp}
C {lab_pin.sym} 1200 830 0 0 {name=c26 lab=vdd}

T {up sources, unit w=12u l=1u, base of six units and binary bits} -20 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MUB l=1u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=d95 lab=gpb}
C {lab_pin.sym} 20 1170 0 0 {name=d96 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=d97 lab=nup}
C {lab_pin.sym} 20 1200 0 0 {name=d98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MU0 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=d99 lab=gp0}
C {lab_pin.sym} 220 1170 0 0 {name=d100 lab=vdd}
C {lab_pin.sym} 220 1230 0 0 {name=d101 lab=nup}
C {lab_pin.sym} 220 1200 0 0 {name=d102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MU1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=d103 lab=gp1}
C {lab_pin.sym} 420 1170 0 0 {name=d104 lab=vdd}
C {lab_pin.sym} 420 1230 0 0 {name=d105 lab=nup}
C {lab_pin.sym} 420 1200 0 0 {name=d106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MU2 l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=d107 lab=gp2}
C {lab_pin.sym} 620 1170 0 0 {name=d108 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=d109 lab=nup}
C {lab_pin.sym} 620 1200 0 0 {name=d110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MU3 l=1u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=d111 lab=gp3}
C {lab_pin.sym} 820 1170 0 0 {name=d112 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=d113 lab=nup}
C {lab_pin.sym} 820 1200 0 0 {name=d114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MU4 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=d115 lab=gp4}
C {lab_pin.sym} 1220 1170 0 0 {name=d116 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=d117 lab=nup}
C {lab_pin.sym} 1220 1200 0 0 {name=d118 lab=vdd}
T {replica, one unit each side} 960 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MRP l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=d21 lab=vgp}
C {lab_pin.sym} 1020 1170 0 0 {name=d22 lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=d23 lab=rpu}
C {lab_pin.sym} 1020 1200 0 0 {name=d24 lab=vdd}
T {switches scaled to 1/9 of the steering pair, the drop at code 3, so the low codes keep their match at the slow corner} 1760 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MRPS l=0.13u w=5.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=d25 lab=vss}
C {lab_pin.sym} 1820 1170 0 0 {name=d26 lab=rpu}
C {lab_pin.sym} 1820 1230 0 0 {name=d27 lab=x}
C {lab_pin.sym} 1820 1200 0 0 {name=d28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MRNS l=0.13u w=2.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1600 0 0 {name=d29 lab=vdd}
C {lab_pin.sym} 1820 1570 0 0 {name=d30 lab=x}
C {lab_pin.sym} 1820 1630 0 0 {name=d31 lab=rdn}
C {lab_pin.sym} 1820 1600 0 0 {name=d32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MRN l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1600 0 0 {name=d33 lab=vgn}
C {lab_pin.sym} 1020 1570 0 0 {name=d34 lab=rdn}
C {lab_pin.sym} 1020 1630 0 0 {name=d35 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=d36 lab=vss}

T {steering pair, wide because the switch source follows vp and loses overdrive} 1360 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MSUP l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=e1 lab=upb}
C {lab_pin.sym} 1420 1170 0 0 {name=e2 lab=nup}
C {lab_pin.sym} 1420 1230 0 0 {name=e3 lab=vp}
C {lab_pin.sym} 1420 1200 0 0 {name=e4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MSUI l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=e5 lab=up}
C {lab_pin.sym} 1620 1170 0 0 {name=e6 lab=nup}
C {lab_pin.sym} 1620 1230 0 0 {name=e7 lab=idle}
C {lab_pin.sym} 1620 1200 0 0 {name=e8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MSDN l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1600 0 0 {name=e9 lab=dn}
C {lab_pin.sym} 1420 1570 0 0 {name=e10 lab=vp}
C {lab_pin.sym} 1420 1630 0 0 {name=e11 lab=ndn}
C {lab_pin.sym} 1420 1600 0 0 {name=e12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MSDI l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1600 0 0 {name=e13 lab=dnb}
C {lab_pin.sym} 1620 1570 0 0 {name=e14 lab=idle}
C {lab_pin.sym} 1620 1630 0 0 {name=e15 lab=ndn}
C {lab_pin.sym} 1620 1600 0 0 {name=e16 lab=vss}
T {keeps idle still through a one-sided pulse} 1960 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=CIDLE model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=e17 lab=idle}
C {lab_pin.sym} 2000 1630 0 0 {name=e18 lab=vss}

T {down sinks, unit w=6u l=2u, gate set by a2 so down matches up at vp} -20 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MDB l=2u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=f119 lab=gnb}
C {lab_pin.sym} 20 1570 0 0 {name=f120 lab=ndn}
C {lab_pin.sym} 20 1630 0 0 {name=f121 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=f122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MD0 l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1600 0 0 {name=f123 lab=gn0}
C {lab_pin.sym} 220 1570 0 0 {name=f124 lab=ndn}
C {lab_pin.sym} 220 1630 0 0 {name=f125 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=f126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MD1 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1600 0 0 {name=f127 lab=gn1}
C {lab_pin.sym} 420 1570 0 0 {name=f128 lab=ndn}
C {lab_pin.sym} 420 1630 0 0 {name=f129 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=f130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MD2 l=2u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=f131 lab=gn2}
C {lab_pin.sym} 620 1570 0 0 {name=f132 lab=ndn}
C {lab_pin.sym} 620 1630 0 0 {name=f133 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=f134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MD3 l=2u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=f135 lab=gn3}
C {lab_pin.sym} 820 1570 0 0 {name=f136 lab=ndn}
C {lab_pin.sym} 820 1630 0 0 {name=f137 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=f138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MD4 l=2u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1600 0 0 {name=f139 lab=gn4}
C {lab_pin.sym} 2420 1570 0 0 {name=f140 lab=ndn}
C {lab_pin.sym} 2420 1630 0 0 {name=f141 lab=vss}
C {lab_pin.sym} 2420 1600 0 0 {name=f142 lab=vss}
T {dominant pole of the matching loop} 1160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CGN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=f21 lab=vgn}
C {lab_pin.sym} 1200 1630 0 0 {name=f22 lab=vss}

T {gain code, each group gated at its source gates so the steering path carries no series switch} -20 1860 0 0 0.3 0.3 {}
T {base} -120 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MGBPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=g1 lab=vdd}
C {lab_pin.sym} 20 1970 0 0 {name=g2 lab=vgp}
C {lab_pin.sym} 20 2030 0 0 {name=g3 lab=gpb}
C {lab_pin.sym} 20 2000 0 0 {name=g4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MGBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2000 0 0 {name=g5 lab=vss}
C {lab_pin.sym} 220 1970 0 0 {name=g6 lab=vgp}
C {lab_pin.sym} 220 2030 0 0 {name=g7 lab=gpb}
C {lab_pin.sym} 220 2000 0 0 {name=g8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MGBPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2000 0 0 {name=g9 lab=vdd}
C {lab_pin.sym} 420 1970 0 0 {name=g10 lab=vdd}
C {lab_pin.sym} 420 2030 0 0 {name=g11 lab=gpb}
C {lab_pin.sym} 420 2000 0 0 {name=g12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MGBNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=g13 lab=vdd}
C {lab_pin.sym} 620 1970 0 0 {name=g14 lab=vgn}
C {lab_pin.sym} 620 2030 0 0 {name=g15 lab=gnb}
C {lab_pin.sym} 620 2000 0 0 {name=g16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MGBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2000 0 0 {name=g17 lab=vss}
C {lab_pin.sym} 820 1970 0 0 {name=g18 lab=vgn}
C {lab_pin.sym} 820 2030 0 0 {name=g19 lab=gnb}
C {lab_pin.sym} 820 2000 0 0 {name=g20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MGBND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=g21 lab=vss}
C {lab_pin.sym} 1020 1970 0 0 {name=g22 lab=gnb}
C {lab_pin.sym} 1020 2030 0 0 {name=g23 lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=g24 lab=vss}

T {bit 0} -120 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MG0PN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=h1 lab=en0}
C {lab_pin.sym} 20 2270 0 0 {name=h2 lab=vgp}
C {lab_pin.sym} 20 2330 0 0 {name=h3 lab=gp0}
C {lab_pin.sym} 20 2300 0 0 {name=h4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=MG0PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2300 0 0 {name=h5 lab=enb0}
C {lab_pin.sym} 220 2270 0 0 {name=h6 lab=vgp}
C {lab_pin.sym} 220 2330 0 0 {name=h7 lab=gp0}
C {lab_pin.sym} 220 2300 0 0 {name=h8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2300 0 0 {name=MG0PU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2300 0 0 {name=h9 lab=en0}
C {lab_pin.sym} 420 2270 0 0 {name=h10 lab=vdd}
C {lab_pin.sym} 420 2330 0 0 {name=h11 lab=gp0}
C {lab_pin.sym} 420 2300 0 0 {name=h12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MG0NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2300 0 0 {name=h13 lab=en0}
C {lab_pin.sym} 620 2270 0 0 {name=h14 lab=vgn}
C {lab_pin.sym} 620 2330 0 0 {name=h15 lab=gn0}
C {lab_pin.sym} 620 2300 0 0 {name=h16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=MG0NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2300 0 0 {name=h17 lab=enb0}
C {lab_pin.sym} 820 2270 0 0 {name=h18 lab=vgn}
C {lab_pin.sym} 820 2330 0 0 {name=h19 lab=gn0}
C {lab_pin.sym} 820 2300 0 0 {name=h20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=MG0ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2300 0 0 {name=h21 lab=enb0}
C {lab_pin.sym} 1020 2270 0 0 {name=h22 lab=gn0}
C {lab_pin.sym} 1020 2330 0 0 {name=h23 lab=vss}
C {lab_pin.sym} 1020 2300 0 0 {name=h24 lab=vss}

T {bit 1} -120 2600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MG1PN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=i1 lab=en1}
C {lab_pin.sym} 20 2570 0 0 {name=i2 lab=vgp}
C {lab_pin.sym} 20 2630 0 0 {name=i3 lab=gp1}
C {lab_pin.sym} 20 2600 0 0 {name=i4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MG1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2600 0 0 {name=i5 lab=enb1}
C {lab_pin.sym} 220 2570 0 0 {name=i6 lab=vgp}
C {lab_pin.sym} 220 2630 0 0 {name=i7 lab=gp1}
C {lab_pin.sym} 220 2600 0 0 {name=i8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MG1PU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2600 0 0 {name=i9 lab=en1}
C {lab_pin.sym} 420 2570 0 0 {name=i10 lab=vdd}
C {lab_pin.sym} 420 2630 0 0 {name=i11 lab=gp1}
C {lab_pin.sym} 420 2600 0 0 {name=i12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MG1NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2600 0 0 {name=i13 lab=en1}
C {lab_pin.sym} 620 2570 0 0 {name=i14 lab=vgn}
C {lab_pin.sym} 620 2630 0 0 {name=i15 lab=gn1}
C {lab_pin.sym} 620 2600 0 0 {name=i16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MG1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2600 0 0 {name=i17 lab=enb1}
C {lab_pin.sym} 820 2570 0 0 {name=i18 lab=vgn}
C {lab_pin.sym} 820 2630 0 0 {name=i19 lab=gn1}
C {lab_pin.sym} 820 2600 0 0 {name=i20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=MG1ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2600 0 0 {name=i21 lab=enb1}
C {lab_pin.sym} 1020 2570 0 0 {name=i22 lab=gn1}
C {lab_pin.sym} 1020 2630 0 0 {name=i23 lab=vss}
C {lab_pin.sym} 1020 2600 0 0 {name=i24 lab=vss}

T {bit 2} -120 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=MG2PN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2900 0 0 {name=j1 lab=en2}
C {lab_pin.sym} 20 2870 0 0 {name=j2 lab=vgp}
C {lab_pin.sym} 20 2930 0 0 {name=j3 lab=gp2}
C {lab_pin.sym} 20 2900 0 0 {name=j4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2900 0 0 {name=MG2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2900 0 0 {name=j5 lab=enb2}
C {lab_pin.sym} 220 2870 0 0 {name=j6 lab=vgp}
C {lab_pin.sym} 220 2930 0 0 {name=j7 lab=gp2}
C {lab_pin.sym} 220 2900 0 0 {name=j8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2900 0 0 {name=MG2PU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2900 0 0 {name=j9 lab=en2}
C {lab_pin.sym} 420 2870 0 0 {name=j10 lab=vdd}
C {lab_pin.sym} 420 2930 0 0 {name=j11 lab=gp2}
C {lab_pin.sym} 420 2900 0 0 {name=j12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2900 0 0 {name=MG2NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2900 0 0 {name=j13 lab=en2}
C {lab_pin.sym} 620 2870 0 0 {name=j14 lab=vgn}
C {lab_pin.sym} 620 2930 0 0 {name=j15 lab=gn2}
C {lab_pin.sym} 620 2900 0 0 {name=j16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2900 0 0 {name=MG2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2900 0 0 {name=j17 lab=enb2}
C {lab_pin.sym} 820 2870 0 0 {name=j18 lab=vgn}
C {lab_pin.sym} 820 2930 0 0 {name=j19 lab=gn2}
C {lab_pin.sym} 820 2900 0 0 {name=j20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2900 0 0 {name=MG2ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2900 0 0 {name=j21 lab=enb2}
C {lab_pin.sym} 1020 2870 0 0 {name=j22 lab=gn2}
C {lab_pin.sym} 1020 2930 0 0 {name=j23 lab=vss}
C {lab_pin.sym} 1020 2900 0 0 {name=j24 lab=vss}

T {bit 3} -120 3200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MG3PN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=k1 lab=en3}
C {lab_pin.sym} 20 3170 0 0 {name=k2 lab=vgp}
C {lab_pin.sym} 20 3230 0 0 {name=k3 lab=gp3}
C {lab_pin.sym} 20 3200 0 0 {name=k4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MG3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3200 0 0 {name=k5 lab=enb3}
C {lab_pin.sym} 220 3170 0 0 {name=k6 lab=vgp}
C {lab_pin.sym} 220 3230 0 0 {name=k7 lab=gp3}
C {lab_pin.sym} 220 3200 0 0 {name=k8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MG3PU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3200 0 0 {name=k9 lab=en3}
C {lab_pin.sym} 420 3170 0 0 {name=k10 lab=vdd}
C {lab_pin.sym} 420 3230 0 0 {name=k11 lab=gp3}
C {lab_pin.sym} 420 3200 0 0 {name=k12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MG3NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3200 0 0 {name=k13 lab=en3}
C {lab_pin.sym} 620 3170 0 0 {name=k14 lab=vgn}
C {lab_pin.sym} 620 3230 0 0 {name=k15 lab=gn3}
C {lab_pin.sym} 620 3200 0 0 {name=k16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=MG3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3200 0 0 {name=k17 lab=enb3}
C {lab_pin.sym} 820 3170 0 0 {name=k18 lab=vgn}
C {lab_pin.sym} 820 3230 0 0 {name=k19 lab=gn3}
C {lab_pin.sym} 820 3200 0 0 {name=k20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=MG3ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3200 0 0 {name=k21 lab=enb3}
C {lab_pin.sym} 1020 3170 0 0 {name=k22 lab=gn3}
C {lab_pin.sym} 1020 3230 0 0 {name=k23 lab=vss}
C {lab_pin.sym} 1020 3200 0 0 {name=k24 lab=vss}


T {bit 4} -120 3500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MG4PN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3500 0 0 {name=kb1 lab=en4}
C {lab_pin.sym} 20 3470 0 0 {name=kb2 lab=vgp}
C {lab_pin.sym} 20 3530 0 0 {name=kb3 lab=gp4}
C {lab_pin.sym} 20 3500 0 0 {name=kb4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3500 0 0 {name=MG4PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3500 0 0 {name=kb5 lab=enb4}
C {lab_pin.sym} 220 3470 0 0 {name=kb6 lab=vgp}
C {lab_pin.sym} 220 3530 0 0 {name=kb7 lab=gp4}
C {lab_pin.sym} 220 3500 0 0 {name=kb8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3500 0 0 {name=MG4PU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3500 0 0 {name=kb9 lab=en4}
C {lab_pin.sym} 420 3470 0 0 {name=kb10 lab=vdd}
C {lab_pin.sym} 420 3530 0 0 {name=kb11 lab=gp4}
C {lab_pin.sym} 420 3500 0 0 {name=kb12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3500 0 0 {name=MG4NN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3500 0 0 {name=kb13 lab=en4}
C {lab_pin.sym} 620 3470 0 0 {name=kb14 lab=vgn}
C {lab_pin.sym} 620 3530 0 0 {name=kb15 lab=gn4}
C {lab_pin.sym} 620 3500 0 0 {name=kb16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3500 0 0 {name=MG4NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3500 0 0 {name=kb17 lab=enb4}
C {lab_pin.sym} 820 3470 0 0 {name=kb18 lab=vgn}
C {lab_pin.sym} 820 3530 0 0 {name=kb19 lab=gn4}
C {lab_pin.sym} 820 3500 0 0 {name=kb20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3500 0 0 {name=MG4ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3500 0 0 {name=kb21 lab=enb4}
C {lab_pin.sym} 1020 3470 0 0 {name=kb22 lab=gn4}
C {lab_pin.sym} 1020 3530 0 0 {name=kb23 lab=vss}
C {lab_pin.sym} 1020 3500 0 0 {name=kb24 lab=vss}


T {enables} 1360 1860 0 0 0.3 0.3 {}
T {every group stays on through preset, since the pfd's preset already steers both currents to idle, and a group switched on at the release would pull vgp and vgn off for some 100 ns} 1360 1890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 2300 0 0 {name=XE0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 2300 0 0 {name=m3 lab=g0}
C {lab_pin.sym} 1440 2300 0 0 {name=m5 lab=enb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2300 0 0 {name=XF0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2300 0 0 {name=m6 lab=enb0}
C {lab_pin.sym} 1640 2300 0 0 {name=m7 lab=en0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 2600 0 0 {name=XE1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 2600 0 0 {name=m8 lab=g1}
C {lab_pin.sym} 1440 2600 0 0 {name=m10 lab=enb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2600 0 0 {name=XF1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2600 0 0 {name=m11 lab=enb1}
C {lab_pin.sym} 1640 2600 0 0 {name=m12 lab=en1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 2900 0 0 {name=XE2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 2900 0 0 {name=m13 lab=g2}
C {lab_pin.sym} 1440 2900 0 0 {name=m15 lab=enb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2900 0 0 {name=XF2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2900 0 0 {name=m16 lab=enb2}
C {lab_pin.sym} 1640 2900 0 0 {name=m17 lab=en2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 3200 0 0 {name=XE3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 3200 0 0 {name=m18 lab=g3}
C {lab_pin.sym} 1440 3200 0 0 {name=m20 lab=enb3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 3200 0 0 {name=XF3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 3200 0 0 {name=m21 lab=enb3}
C {lab_pin.sym} 1640 3200 0 0 {name=m22 lab=en3}

C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 3500 0 0 {name=XE4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 3500 0 0 {name=m143 lab=g4}
C {lab_pin.sym} 1440 3500 0 0 {name=m145 lab=enb4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 3500 0 0 {name=XF4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 3500 0 0 {name=m146 lab=enb4}
C {lab_pin.sym} 1640 3500 0 0 {name=m147 lab=en4}

T {a2, holds x at vp through vgn, rail-to-rail input, output mirrors at 1/4 for loop stability} -20 3860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MA2NT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4000 0 0 {name=o1 lab=vbn}
C {lab_pin.sym} 20 3970 0 0 {name=o2 lab=a2ns}
C {lab_pin.sym} 20 4030 0 0 {name=o3 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=o4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4000 0 0 {name=MA2NP l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4000 0 0 {name=o5 lab=x}
C {lab_pin.sym} 220 3970 0 0 {name=o6 lab=a2pd}
C {lab_pin.sym} 220 4030 0 0 {name=o7 lab=a2ns}
C {lab_pin.sym} 220 4000 0 0 {name=o8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4000 0 0 {name=MA2NM l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4000 0 0 {name=o9 lab=vp}
C {lab_pin.sym} 420 3970 0 0 {name=o10 lab=a2pd2}
C {lab_pin.sym} 420 4030 0 0 {name=o11 lab=a2ns}
C {lab_pin.sym} 420 4000 0 0 {name=o12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=MA2PT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4000 0 0 {name=o13 lab=vbp}
C {lab_pin.sym} 620 3970 0 0 {name=o14 lab=vdd}
C {lab_pin.sym} 620 4030 0 0 {name=o15 lab=a2ps}
C {lab_pin.sym} 620 4000 0 0 {name=o16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4000 0 0 {name=MA2PP l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4000 0 0 {name=o17 lab=x}
C {lab_pin.sym} 820 3970 0 0 {name=o18 lab=a2ps}
C {lab_pin.sym} 820 4030 0 0 {name=o19 lab=a2nd}
C {lab_pin.sym} 820 4000 0 0 {name=o20 lab=a2ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4000 0 0 {name=MA2PM l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4000 0 0 {name=o21 lab=vp}
C {lab_pin.sym} 1020 3970 0 0 {name=o22 lab=a2ps}
C {lab_pin.sym} 1020 4030 0 0 {name=o23 lab=a2nd2}
C {lab_pin.sym} 1020 4000 0 0 {name=o24 lab=a2ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=MA2PD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4300 0 0 {name=o25 lab=a2pd}
C {lab_pin.sym} 20 4270 0 0 {name=o26 lab=vdd}
C {lab_pin.sym} 20 4330 0 0 {name=o27 lab=a2pd}
C {lab_pin.sym} 20 4300 0 0 {name=o28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4300 0 0 {name=MA2PD2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4300 0 0 {name=o29 lab=a2pd2}
C {lab_pin.sym} 220 4270 0 0 {name=o30 lab=vdd}
C {lab_pin.sym} 220 4330 0 0 {name=o31 lab=a2pd2}
C {lab_pin.sym} 220 4300 0 0 {name=o32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4300 0 0 {name=MA2PX l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4300 0 0 {name=o33 lab=a2pd2}
C {lab_pin.sym} 420 4270 0 0 {name=o34 lab=vdd}
C {lab_pin.sym} 420 4330 0 0 {name=o35 lab=a2nd}
C {lab_pin.sym} 420 4300 0 0 {name=o36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4300 0 0 {name=MA2ND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4300 0 0 {name=o37 lab=a2nd}
C {lab_pin.sym} 620 4270 0 0 {name=o38 lab=a2nd}
C {lab_pin.sym} 620 4330 0 0 {name=o39 lab=vss}
C {lab_pin.sym} 620 4300 0 0 {name=o40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4300 0 0 {name=MA2ND2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 4300 0 0 {name=o41 lab=a2nd2}
C {lab_pin.sym} 820 4270 0 0 {name=o42 lab=a2nd2}
C {lab_pin.sym} 820 4330 0 0 {name=o43 lab=vss}
C {lab_pin.sym} 820 4300 0 0 {name=o44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4300 0 0 {name=MA2NX l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4300 0 0 {name=o45 lab=a2nd2}
C {lab_pin.sym} 1020 4270 0 0 {name=o46 lab=a2pd}
C {lab_pin.sym} 1020 4330 0 0 {name=o47 lab=vss}
C {lab_pin.sym} 1020 4300 0 0 {name=o48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4300 0 0 {name=MA2PO l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4300 0 0 {name=o49 lab=a2pd}
C {lab_pin.sym} 1220 4270 0 0 {name=o50 lab=vdd}
C {lab_pin.sym} 1220 4330 0 0 {name=o51 lab=vgn}
C {lab_pin.sym} 1220 4300 0 0 {name=o52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4300 0 0 {name=MA2NO l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4300 0 0 {name=o53 lab=a2nd}
C {lab_pin.sym} 1420 4270 0 0 {name=o54 lab=vgn}
C {lab_pin.sym} 1420 4330 0 0 {name=o55 lab=vss}
C {lab_pin.sym} 1420 4300 0 0 {name=o56 lab=vss}

T {a3, unity-gain buffer from vp to idle, same core as a2 with output mirrors at 4 to 1 so idle recovers after a one-sided pulse} -20 4560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4700 0 0 {name=MA3NT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4700 0 0 {name=q1 lab=vbn}
C {lab_pin.sym} 20 4670 0 0 {name=q2 lab=a3ns}
C {lab_pin.sym} 20 4730 0 0 {name=q3 lab=vss}
C {lab_pin.sym} 20 4700 0 0 {name=q4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4700 0 0 {name=MA3NP l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4700 0 0 {name=q5 lab=vp}
C {lab_pin.sym} 220 4670 0 0 {name=q6 lab=a3pd}
C {lab_pin.sym} 220 4730 0 0 {name=q7 lab=a3ns}
C {lab_pin.sym} 220 4700 0 0 {name=q8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4700 0 0 {name=MA3NM l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4700 0 0 {name=q9 lab=idle}
C {lab_pin.sym} 420 4670 0 0 {name=q10 lab=a3pd2}
C {lab_pin.sym} 420 4730 0 0 {name=q11 lab=a3ns}
C {lab_pin.sym} 420 4700 0 0 {name=q12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4700 0 0 {name=MA3PT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4700 0 0 {name=q13 lab=vbp}
C {lab_pin.sym} 620 4670 0 0 {name=q14 lab=vdd}
C {lab_pin.sym} 620 4730 0 0 {name=q15 lab=a3ps}
C {lab_pin.sym} 620 4700 0 0 {name=q16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4700 0 0 {name=MA3PP l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4700 0 0 {name=q17 lab=vp}
C {lab_pin.sym} 820 4670 0 0 {name=q18 lab=a3ps}
C {lab_pin.sym} 820 4730 0 0 {name=q19 lab=a3nd}
C {lab_pin.sym} 820 4700 0 0 {name=q20 lab=a3ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4700 0 0 {name=MA3PM l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4700 0 0 {name=q21 lab=idle}
C {lab_pin.sym} 1020 4670 0 0 {name=q22 lab=a3ps}
C {lab_pin.sym} 1020 4730 0 0 {name=q23 lab=a3nd2}
C {lab_pin.sym} 1020 4700 0 0 {name=q24 lab=a3ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=MA3PD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5000 0 0 {name=q25 lab=a3pd}
C {lab_pin.sym} 20 4970 0 0 {name=q26 lab=vdd}
C {lab_pin.sym} 20 5030 0 0 {name=q27 lab=a3pd}
C {lab_pin.sym} 20 5000 0 0 {name=q28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5000 0 0 {name=MA3PD2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5000 0 0 {name=q29 lab=a3pd2}
C {lab_pin.sym} 220 4970 0 0 {name=q30 lab=vdd}
C {lab_pin.sym} 220 5030 0 0 {name=q31 lab=a3pd2}
C {lab_pin.sym} 220 5000 0 0 {name=q32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5000 0 0 {name=MA3PX l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 5000 0 0 {name=q33 lab=a3pd2}
C {lab_pin.sym} 420 4970 0 0 {name=q34 lab=vdd}
C {lab_pin.sym} 420 5030 0 0 {name=q35 lab=a3nd}
C {lab_pin.sym} 420 5000 0 0 {name=q36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5000 0 0 {name=MA3ND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 5000 0 0 {name=q37 lab=a3nd}
C {lab_pin.sym} 620 4970 0 0 {name=q38 lab=a3nd}
C {lab_pin.sym} 620 5030 0 0 {name=q39 lab=vss}
C {lab_pin.sym} 620 5000 0 0 {name=q40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5000 0 0 {name=MA3ND2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 5000 0 0 {name=q41 lab=a3nd2}
C {lab_pin.sym} 820 4970 0 0 {name=q42 lab=a3nd2}
C {lab_pin.sym} 820 5030 0 0 {name=q43 lab=vss}
C {lab_pin.sym} 820 5000 0 0 {name=q44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5000 0 0 {name=MA3NX l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5000 0 0 {name=q45 lab=a3nd2}
C {lab_pin.sym} 1020 4970 0 0 {name=q46 lab=a3pd}
C {lab_pin.sym} 1020 5030 0 0 {name=q47 lab=vss}
C {lab_pin.sym} 1020 5000 0 0 {name=q48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5000 0 0 {name=MA3PO l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 5000 0 0 {name=q49 lab=a3pd}
C {lab_pin.sym} 1220 4970 0 0 {name=q50 lab=vdd}
C {lab_pin.sym} 1220 5030 0 0 {name=q51 lab=idle}
C {lab_pin.sym} 1220 5000 0 0 {name=q52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5000 0 0 {name=MA3NO l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 5000 0 0 {name=q53 lab=a3nd}
C {lab_pin.sym} 1420 4970 0 0 {name=q54 lab=idle}
C {lab_pin.sym} 1420 5030 0 0 {name=q55 lab=vss}
C {lab_pin.sym} 1420 5000 0 0 {name=q56 lab=vss}

T {preset taps, code 0 the window's low end, 1 its centre, 2 and 3 its high end} -20 5260 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 5400 0 0 {name=XT0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 5400 0 0 {name=n148 lab=preset_tap0}
C {lab_pin.sym} 1440 5400 0 0 {name=n149 lab=tap0b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 5400 0 0 {name=XT1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 5400 0 0 {name=n150 lab=preset_tap1}
C {lab_pin.sym} 1640 5400 0 0 {name=n151 lab=tap1b}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1400 5600 0 0 {name=XSL VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 5560 0 0 {name=n152 lab=preset}
C {lab_pin.sym} 1340 5600 0 0 {name=n153 lab=tap1b}
C {lab_pin.sym} 1340 5640 0 0 {name=n154 lab=tap0b}
C {lab_pin.sym} 1460 5600 0 0 {name=n155 lab=sellowb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 5600 0 0 {name=XSLI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 5600 0 0 {name=n156 lab=sellowb}
C {lab_pin.sym} 1640 5600 0 0 {name=n157 lab=sellow}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1400 5800 0 0 {name=XSM VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 5760 0 0 {name=n158 lab=preset}
C {lab_pin.sym} 1340 5800 0 0 {name=n159 lab=tap1b}
C {lab_pin.sym} 1340 5840 0 0 {name=n160 lab=preset_tap0}
C {lab_pin.sym} 1460 5800 0 0 {name=n161 lab=selmidb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 5800 0 0 {name=XSMI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 5800 0 0 {name=n162 lab=selmidb}
C {lab_pin.sym} 1640 5800 0 0 {name=n163 lab=selmid}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 6000 0 0 {name=XSH VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 5980 0 0 {name=n164 lab=preset}
C {lab_pin.sym} 1340 6020 0 0 {name=n165 lab=preset_tap1}
C {lab_pin.sym} 1460 6000 0 0 {name=n166 lab=selhighb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 6000 0 0 {name=XSHI VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 6000 0 0 {name=n167 lab=selhighb}
C {lab_pin.sym} 1640 6000 0 0 {name=n168 lab=selhigh}
T {one transmission gate a tap, the nmos alone cannot pass the high tap} -20 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5400 0 0 {name=MPSLOWN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5400 0 0 {name=n169 lab=sellow}
C {lab_pin.sym} 20 5370 0 0 {name=n170 lab=lad6}
C {lab_pin.sym} 20 5430 0 0 {name=n171 lab=vp}
C {lab_pin.sym} 20 5400 0 0 {name=n172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5400 0 0 {name=MPSLOWP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5400 0 0 {name=n173 lab=sellowb}
C {lab_pin.sym} 220 5370 0 0 {name=n174 lab=lad6}
C {lab_pin.sym} 220 5430 0 0 {name=n175 lab=vp}
C {lab_pin.sym} 220 5400 0 0 {name=n176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5600 0 0 {name=MPSMIDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5600 0 0 {name=n177 lab=selmid}
C {lab_pin.sym} 20 5570 0 0 {name=n178 lab=lad10}
C {lab_pin.sym} 20 5630 0 0 {name=n179 lab=vp}
C {lab_pin.sym} 20 5600 0 0 {name=n180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5600 0 0 {name=MPSMIDP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5600 0 0 {name=n181 lab=selmidb}
C {lab_pin.sym} 220 5570 0 0 {name=n182 lab=lad10}
C {lab_pin.sym} 220 5630 0 0 {name=n183 lab=vp}
C {lab_pin.sym} 220 5600 0 0 {name=n184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5800 0 0 {name=MPSHIGHN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5800 0 0 {name=n185 lab=selhigh}
C {lab_pin.sym} 20 5770 0 0 {name=n186 lab=lad14}
C {lab_pin.sym} 20 5830 0 0 {name=n187 lab=vp}
C {lab_pin.sym} 20 5800 0 0 {name=n188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5800 0 0 {name=MPSHIGHP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 5800 0 0 {name=n189 lab=selhighb}
C {lab_pin.sym} 220 5770 0 0 {name=n190 lab=lad14}
C {lab_pin.sym} 220 5830 0 0 {name=n191 lab=vp}
C {lab_pin.sym} 220 5800 0 0 {name=n192 lab=vdd}

C {ipin.sym} -400 -340 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=g0}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=g1}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=g2}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=g3}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=g4}
C {ipin.sym} -400 -160 0 0 {name=p10 lab=preset}
C {ipin.sym} -400 -140 0 0 {name=p11 lab=preset_tap0}
C {ipin.sym} -400 -120 0 0 {name=p12 lab=preset_tap1}
C {iopin.sym} -400 -100 0 0 {name=p13 lab=vp}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=vbn}
C {ipin.sym} -400 -60 0 0 {name=p15 lab=vbp}
C {iopin.sym} -400 -40 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p17 lab=vss}
