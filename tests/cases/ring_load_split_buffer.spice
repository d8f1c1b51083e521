.subckt output_buffer in out vdd vss
XMP1 middle_p in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN1 middle_n in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 out middle_p vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMN2 out middle_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends
