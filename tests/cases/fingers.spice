* three fingers of one transistor, a varactor of two fingers, a capacitor and a resistor
.subckt fingers d g s ctl gate vss vdd
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1u l=1u pre_layout=0
X4 ctl gate ctl vss sg13_lv_nmos ad=0.12p pd=1.01u as=3.69p ps=36.6u w=0.63u l=0.5u pre_layout=0
X5 ctl gate ctl vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=0.63u l=0.5u pre_layout=0
X6 d gate cap_cmim l=9.5u w=16u
X7 gate ctl vss rhigh l=5u w=0.5u
C0 d vss 1.5f
X8 vdd g d vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
.ends fingers
