* three fingers of one transistor, a varactor of two fingers, a capacitor and a resistor
.subckt fingers d g s ctl gate vss vdd
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u l=0.4u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u l=0.4u pre_layout=0
.ends
