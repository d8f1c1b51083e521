# Ring locks into a common-mode oscillation at high bands

The first bank put each bit differentially across the stage's output pair (a cap_cmim to an inner node on each side and one switch between the inner nodes). That bank loads only the differential mode. With most bits on, the differential mode slowed by about three while the common mode kept its speed, and the rings settled into a common-mode oscillation with the two outputs of a stage in phase.

Each inner node is now switched to vss on its own, so the bank loads both modes alike and the mode that wins at band 0 also wins at band 63. The tail was also given a real current limit (39 bias units) so that it rejects the common mode.
