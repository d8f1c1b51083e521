.subckt prescaler in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XMP1 x1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP2 a1 in x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP3 b1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP4 q1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 a1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN2 b1 a1 y1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN3 y1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN4 q1 in z1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN5 z1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP5 x2 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP6 a2 q1 x2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP7 b2 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP8 q2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN6 a2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN7 b2 a2 y2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN8 y2 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN9 q2 q1 z2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN10 z2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP9 x3 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP10 a3 q2 x3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP11 b3 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP12 q3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN11 a3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN12 b3 a3 y3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN13 y3 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN14 q3 q2 z3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN15 z3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP13 out q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN16 out q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt div23_tspc fin modin p fout modout vdd vss
*.PININFO fin:I modin:I p:I fout:O modout:O vdd:B vss:B
XMP1 swallowb q2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP2 swallowb modin vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP3 swallowb p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP4 d1 fout vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP5 d1 swallowb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN1 swallowb q2b k1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 k1 modin k2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN3 k2 p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN4 d1 fout k3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN5 k3 swallowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP6 n1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP7 a1 fin n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP8 b1 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP9 q1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP10 fout q1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN6 a1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN7 b1 a1 y1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN8 y1 fin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN9 q1b fin z1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN10 z1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN11 fout q1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP11 n2 fout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP12 a2 fin n2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP13 b2 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP14 q2b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP15 modinb modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN12 a2 fout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN13 b2 a2 y2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN14 y2 fin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN15 q2b fin z2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN16 z2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN17 modinb modin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP16 n3 fout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP17 n4 modinb n3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP18 a3 fin n4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP19 b3 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP20 modout b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN18 a3 fout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN19 a3 modinb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN20 b3 a3 y3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN21 y3 fin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN22 modout fin z3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN23 z3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
