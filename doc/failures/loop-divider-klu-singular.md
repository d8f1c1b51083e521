# Divider fit warned of a singular matrix under KLU at slow

With KLU on every deck of the loop bench, the slow run stopped in its first group of runs: the divider fit's log held "Warning: singular matrix: check node n.xfbpfd.xdn_flop.xp15.nsg13_lv_pmos#NOI", and the bench read it as a failed run. The typical and fast runs of the same deck had finished without it. The node is an internal node of a kit PMOS in the down flop of the PFD that loads the feedback divider, so KLU's pivoting is the likely cause rather than a floating net in the design, but this was not traced further. The divider fit takes under a CPU minute, so it went back to the default sparse solver, and every other deck keeps KLU.
