* a leaf with one rf varactor, placed twice, and a plain transistor
.subckt leaf a ctl vss
XMV ctl a ctl vss sg13_lv_nmos w=1.26u l=0.5u ng=2 m=1 rfmode=1
XMN a a vss vss sg13_lv_nmos w=6u l=0.4u ng=3 m=1
.ends
.subckt fingers d g s ctl gate vss vdd
x1 gate ctl vss leaf
x2 d ctl vss leaf
.ends
