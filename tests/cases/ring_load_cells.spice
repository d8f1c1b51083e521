.subckt prescaler in s0 s1 s2 s3 vdd vss
XMPA0 x0 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPB0 a0 in x0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPC0 b0 in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPD0 r0 b0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNA0 a0 d0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNB0 b0 a0 y0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNC0 y0 in vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMND0 r0 in z0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNE0 z0 b0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPA1 x1 r0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPB1 a1 in x1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPC1 b1 in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPD1 r1 b1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNA1 a1 r0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNB1 b1 a1 y1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNC1 y1 in vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMND1 r1 in z1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNE1 z1 b1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPA2 x2 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPB2 a2 in x2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPC2 b2 in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPD2 r2 b2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNA2 a2 r1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNB2 b2 a2 y2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNC2 y2 in vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMND2 r2 in z2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNE2 z2 b2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPA3 x3 r2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPB3 a3 in x3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPC3 b3 in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMPD3 r3 b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMNA3 a3 r2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNB3 b3 a3 y3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNC3 y3 in vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMND3 r3 in z3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMNE3 z3 b3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPG1 m r3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPG2 d0 r0 m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPG3 d0 s2 m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNG1 d0 r0 n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNG2 n s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNG3 d0 r3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPO0 s0 r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNO0 s0 r0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPO1 s1 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNO1 s1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPO2 s2 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNO2 s2 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPO3 s3 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNO3 s3 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
.subckt output_buffer in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XMP1 middle in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN1 middle in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 out middle vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMN2 out middle vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends
.subckt div23_tspc fin modin p fout modout vdd vss
XMP4 d1 fout vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP7 a1 fin n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP8 b1 fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN8 y1 fin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN9 q1b fin z1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XMN10 z1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
