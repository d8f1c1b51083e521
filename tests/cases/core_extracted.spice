* flat extracted netlist in the form that the core bench reads
.subckt oscillator_core vctrl b0 b1 b2 b3 b4 b5 vbn vvar_low vvar_high comb0 comb90 comb180 comb270 vdd vss
X0 ring000 ring060 vss vss sg13_lv_nmos w=2u l=0.4u
C0 ring000 vss 12.5f
C1 ring000 ring180 2f
C2 ring180 vss 0.0145p
C3 comb0 vss 3e-15
C4 ring060 vss 1.0f
.ends
