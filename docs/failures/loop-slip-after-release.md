# Loop slips a cycle after the preset release

After the ring stage was given a symmetric load and the bias a stiff vbn, the transistor loop at the typical corner (loop bench, schematic) no longer pulls in. With the reference 1.9 ns ahead of the feedback edge, vctrl falls from 0.60 V to 0.08 V over the first eight reference cycles instead of rising, the loop slips one cycle, and it then closes slowly, still 1.0 ns off after 40 cycles. The slow corner rails vctrl above the window and the fast corner ends 1.2 ns off.

What was ruled out: the pump has no idle leak (0.02 nA into vp at 0.4, 0.6 and 0.8 V), and the PFD, pump and filter alone, driven by buffered 50 MHz edges 2 ns apart, raise vctrl by 0.28 V in six cycles as they should, with either pump. The oscillator's gain is positive at every corner in the tune bench. The cause lies in the closed loop itself (the divider's one-period feedback pulse into the PFD, the PFD's stronger pump drivers added at the same time, or the start from the twelve-phase pattern) and is not found yet. The next run must save up, dn and vp in the loop deck to see which pulses the pump really gets.
