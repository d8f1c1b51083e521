.subckt oscillator_core ring000 ring060 comb0 vss
C0 ring000 vss 12.5fF
.ends
