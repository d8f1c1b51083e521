# Band step run read its feedback edges on the time-step grid

The first run of the step bench at typical (schematic blocks around the behavioural oscillator, drift tracker in Icarus) set xtrtol to 7, as the monitor bench does, under a 200 ps step ceiling. During the drift ramp the edge error then held at -0.322 ns for eleven reference cycles, jumped to -0.522 ns and held again, while the oscillator ran 0.2 to 0.35 % fast. Near 400 ns the time points went from 399.846 to 400.046 ns across the feedback edge, and fb_clk rose from 0 to 1.04 V in that one step. The behavioural divider's edge is about 26 ps long, and at a truncation tolerance of 7 the step control let the 200 ps steps cross it, so each feedback edge was read at a grid point fixed against the reference's breakpoints. The PFD saw the same quantised edges, so the loop itself ran on them.

The step deck now keeps the trtol of 1 that XSPICE sets. A 700 ns trial then crossed every feedback edge in 5 to 22 ps and took about 15 % more CPU time than the run at 7. A 50 ps ceiling at 7 gave the same edge errors within 10 ps and took about 10 % more than at 1.

The loop bench's settling run has no XSPICE device and runs at 7. In its typical run of a6803b6, 18 of the last 20 feedback edges were crossed in 5 to 24 ps steps and two in 135 and 138 ps, and those two gave the largest errors (-107 and -103 ps against -47 to -99 ps). This is why lock_error_ns moves by tens of percent when any fitted input moves slightly.
