.subckt ring_stage inp inn pcp pcn outp outn vbn vdd vss
*.PININFO inp:I inn:I pcp:I pcn:I outp:O outn:O vbn:I vdd:B vss:B
XMC1 outn pcp vdd vdd sg13_lv_pmos w=4.24u l=0.37u ng=2 m=1
XMC2 outp pcn vdd vdd sg13_lv_pmos w=4.24u l=0.37u ng=2 m=1
XMX1 outn outp vdd vdd sg13_lv_pmos w=5.66u l=0.37u ng=2 m=1
XMX2 outp outn vdd vdd sg13_lv_pmos w=5.66u l=0.37u ng=2 m=1
XMD1 outn outn vdd vdd sg13_lv_pmos w=5.66u l=0.37u ng=2 m=1
XMD2 outp outp vdd vdd sg13_lv_pmos w=5.66u l=0.37u ng=2 m=1
XMN1 outn inp tail vss sg13_lv_nmos w=36u l=0.4u ng=18 m=1
XMN2 outp inn tail vss sg13_lv_nmos w=36u l=0.4u ng=18 m=1
XMT tail vbn vss vss sg13_lv_nmos w=72u l=1u ng=36 m=1
.ends

.subckt swing_amplifier in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XCC1 sense in cap_cmim w=14u l=14u m=1
XRF1 sense amplified vss rppd w=0.5e-6 l=25e-6 m=1 b=1
XMPA amplified sense vdd vdd sg13_lv_pmos w=16u l=0.2u ng=8 m=1
XMNA amplified sense vss vss sg13_lv_nmos w=8u l=0.2u ng=4 m=1
XCC2 sense2 amplified cap_cmim w=7u l=7u m=1
XRF2 sense2 restored vss rppd w=0.5e-6 l=50e-6 m=1 b=1
XMPM restored sense2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XMNM restored sense2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMPO out restored vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMNO out restored vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

.subckt ring_stage_split inp inn pcp pcn outp outn vbn vdd vss
XMN1 outn inp taila vss sg13_lv_nmos w=36u l=0.4u ng=18 m=1
XMN2 outp inn tailb vss sg13_lv_nmos w=36u l=0.4u ng=18 m=1
XMTA taila vbn vss vss sg13_lv_nmos w=36u l=1u ng=18 m=1
XMTB tailb vbn vss vss sg13_lv_nmos w=36u l=1u ng=18 m=1
.ends

.subckt ring_stage_floating inp inn pcp pcn outp outn vbn vdd vss
XMN1 outn inp tail vss sg13_lv_nmos w=36u l=0.4u ng=18 m=1
XMN2 outp inn tail vss sg13_lv_nmos w=36u l=0.4u ng=18 m=1
XMT tail vdd vss vss sg13_lv_nmos w=72u l=1u ng=36 m=1
.ends

.subckt level_case in out vdd vss
* two amplifiers and a bare gate
xamp0 in mid vdd vss swing_amplifier
xamp1 mid out vdd vss swing_amplifier
xw mid vss cparasitic c=5f
.ends
