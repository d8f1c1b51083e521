.subckt prescaler in s0 s1 s2 s3 vdd vss
XMP1 s0 in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN1 s0 in vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
.ends
.subckt div23_tspc fin modin p fout modout vdd vss
XMP1 n1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP7 a1 fin n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP9 q1 fin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN7 a1 fin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN9 q1 fin k1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN10 k1 a1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
