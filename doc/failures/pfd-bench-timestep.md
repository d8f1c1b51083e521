# PFD testbench aborted with timestep too small

The dead-zone testbench stopped at 180 ns with "timestep too small" on the 0 V source that tied vss to ground, and later on the supply source. The feedback PWL put the return edge of one cycle within 50 ps of the reference source's own breakpoints. The return edges were moved 0.5 ns earlier and the ground source was removed (vss is node 0 in the testbench). An aborted run is reported as a failed testbench and is never read as a locked-up PFD.
