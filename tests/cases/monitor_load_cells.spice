.subckt output_buffer in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XMP1 middle in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN1 middle in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 out middle vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMN2 out middle vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
.ends
