# Loop bench warned of a singular matrix under KLU at slow

With KLU on every deck of the loop bench, the slow run stopped in its first group of runs: the divider fit's log held "Warning: singular matrix: check node n.xfbpfd.xdn_flop.xp15.nsg13_lv_pmos#NOI", and the bench read it as a failed run. With the divider fit back on the default solver, the next slow run stopped the same way in the loop offset run, at n.xip.xvco.xring.xa1.xmn2.nsg13_lv_nmos#NOI. The typical and fast runs of the same decks had finished without a warning. Both nodes are internal nodes of kit transistors, so KLU's pivoting on these large transistor decks is the likely cause rather than a floating net in the design, but this was not traced further.

With both on the default solver, the third slow run stopped in the settling pre-run, at xpfd.wide_rc. The divider fit, the settling run and the decks of the whole IP (the loop offset run, the pre-run for another tap and the transistor run) therefore keep the default sparse solver, and only the oscillator decks keep KLU, as the tune bench's do. A settling run that fell back to the default solver on the warning was tried, but at typical its KLU run then stopped on a time step too small at 200 ps, so it was dropped. The whole IP took about the same CPU time with either solver at fast (9.78 against 9.9 CPU minutes for the transistor run).
