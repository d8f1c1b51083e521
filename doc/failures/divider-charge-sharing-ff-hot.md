# Divider lost a swallow at ff, 125 C

The first 2/3 cell built its next-state gate, q1b = !(q1b + q2b modin p), into the input stage of the TSPC flip-flop, with the three-high nmos stack beside the dynamic node. At ff, 125 C and 1.14 V with a 0.4 to 0.5 GHz input, the divider gave 18 where 20 was set. While fin was high and the node was held low, modin rose and shared the charge of the stack's inner nodes onto it, lifting it to 0.37 V. The second stage then discharged its precharged node through the half-on nmos within about a nanosecond, and the cell put out an extra edge. Slow fout edges (120 to 160 ps) added a second path for the same fault, because the next cell's output changed while its input stage was still transparent.

The gate is now static (a NAND3 of q2b, modin and p into a NAND2 with fout) ahead of a plain three-device input stage, and the inverter that drives fout into the next cell is twice as wide. The divider now divides correctly at 0.4, 0.5 and 0.8 GHz at ff, 125 C and 1.14 V, with N = 21 so that two cells swallow. Each cell needs four more devices.
