# Control steps upset the combined outputs

The first tune transient stepped vctrl by 0.48 V in 50 ps between segments. Each step coupled through the varactors into the ring nodes and the bias, the combined nodes lost their third harmonic for two to three output cycles, and the next segment's frequency came out wrong (band 0 read a negative gain). The control voltage now ramps over 1 ns, and each segment waits 4.5 ns before its edges are counted.
