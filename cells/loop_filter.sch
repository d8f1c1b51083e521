v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {r1, four pump-matched segments} -20 -120 0 0 0.3 0.3 {}
T {same w and l as the pump reference segment, so icp times r1 is a resistor ratio} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r1_1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1B w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=r1_1}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=r1_2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1C w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=r1_2}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=r1_3}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1D w=1e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=r1_3}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=zero}

T {c1, 39 pf in six plates under the 75 um limit} -20 180 0 0 0.3 0.3 {}
T {bottom plates on vss} -20 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1A model=cap_cmim w=65.8e-6 l=65.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=zero}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1B model=cap_cmim w=65.8e-6 l=65.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l11 lab=zero}
C {lab_pin.sym} 200 330 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1C model=cap_cmim w=65.8e-6 l=65.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l13 lab=zero}
C {lab_pin.sym} 400 330 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1D model=cap_cmim w=65.8e-6 l=65.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l15 lab=zero}
C {lab_pin.sym} 600 330 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C1E model=cap_cmim w=65.8e-6 l=65.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l17 lab=zero}
C {lab_pin.sym} 800 330 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C1F model=cap_cmim w=65.8e-6 l=65.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l19 lab=zero}
C {lab_pin.sym} 1000 330 0 0 {name=l20 lab=vss}

T {c2, 0.32 pf} 1480 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C2 model=cap_cmim w=14.57e-6 l=14.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l23 lab=vp}
C {lab_pin.sym} 1500 330 0 0 {name=l24 lab=vss}

T {r3 and c3} 1780 -120 0 0 0.3 0.3 {}
T {0.35 pf, the oscillator's control load of 0.37 to 0.44 pf makes up most of the 0.8 pf} 1780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3 w=1e-6 l=8.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C3 model=cap_cmim w=15.23e-6 l=15.23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 1800 330 0 0 {name=l28 lab=vss}

C {iopin.sym} -300 -200 0 0 {name=p1 lab=vp}
C {opin.sym} -200 -160 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
