# Loop bench warned of a singular matrix under KLU at slow

With KLU on every deck of the loop bench, the slow run stopped in its first group of runs: the divider fit's log held "Warning: singular matrix: check node n.xfbpfd.xdn_flop.xp15.nsg13_lv_pmos#NOI", and the bench read it as a failed run. With the divider fit back on the default solver, the next slow run stopped the same way in the loop offset run, at n.xip.xvco.xring.xa1.xmn2.nsg13_lv_nmos#NOI. The typical and fast runs of the same decks had finished without a warning. Both nodes are internal nodes of kit transistors, so KLU's pivoting on these large transistor decks is the likely cause rather than a floating net in the design, but this was not traced further.

With both on the default solver, the third slow run stopped in the settling pre-run, at xpfd.wide_rc. The divider fit and the decks of the whole IP (the loop offset run, the pre-run for another tap and the transistor run) therefore keep the default sparse solver, and the oscillator decks keep KLU. The settling run tries KLU on its 70 ns pre-run, which takes seconds, and when that warns of a singular matrix it runs the pre-run and the settling run on the default solver, with a note, and prints settle_klu = 0. The whole IP took about the same CPU time with either solver at fast (9.78 against 9.9 CPU minutes for the transistor run), so little is lost.
