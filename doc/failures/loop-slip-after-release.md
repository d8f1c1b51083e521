# Loop slips a cycle after the preset release

After the ring stage was given a symmetric load and the bias a stiff vbn, the transistor loop at the typical corner (loop bench, schematic) no longer pulls in. With the reference 1.7 to 1.9 ns ahead of the feedback edge, vctrl falls from 0.60 V to 0.08 V over the first eight reference cycles instead of rising, the loop slips one cycle, and it then closes slowly, still 1.0 ns off after 40 cycles. The slow corner rails vctrl above the window and the fast corner ends 1.2 ns off.

The cause is the PFD's state at the release. A short run of the typical loop deck that saved up, dn and vp showed up high for only 0.4 ns after each reference edge (the reset pulse) and dn high from each feedback edge to the next reference edge, about 18 ns. The dn flip-flop was already set when preset was released, because the PFD ran freely during preset and an early feedback edge from the divider's start had left it one edge ahead. The PFD therefore read the 1.7 ns lag as an 18 ns lead and pumped down until the loop slipped. The first loop of the project started with the flip-flops the other way round by chance. The pump was not at fault: it has no idle leak, and the PFD, pump and filter alone raise vctrl by 0.28 V in six cycles from a clean start.

The fix is built: preset holds both PFD flip-flops in reset. The reset gate became an a21oi of the two Q outputs and preset, and the pfd cell gained a preset input. The first loop run after the change (loop bench, typical, schematic) compared its first edges from idle and did not slip. It still settled slowly, reaching 0.54 ns over the last 20 cycles, for the reason given in the note on the varactor's gain collapse.
