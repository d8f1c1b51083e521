# Oscillator gain collapses in the top of the window

With the PFD preset fixed, the typical loop (loop bench, schematic) still missed its lock figure at 0.54 ns. A run that saved vp, the C1 node and vctrl showed why. The 1.9 ns start error gives pump pulses of 2.3 to 2.6 ns, and each one lifts vp to about 1.1 V and vctrl by 0.3 V for several nanoseconds. The first varactor (gate on the ring node, channel on vctrl) has its C-V step near 0.2 V, so above 0.7 V the output gain is 13 to 49 MHz/V and the kicks move the frequency very little. The C1 node charged for six cycles before the phase error turned, vctrl overshot to 0.78 V, and the error then fell by only 0.1 ns a cycle.

More pump current made it worse, because the kicks then spent longer in the flat top. The gain code raised from 5 to 15 gave 0.79 ns, and the 22 uA unit current with code 13 gave 0.91 ns. The idle buffer with 4 to 1 output devices gave 0.61 ns. All of these runs used the same bench at the typical corner.

The fix is in the varactor. Its gate is now AC-coupled from the ring node through a 16 um cap_cmim and biased through rhigh from a 7/8 vdd tap of an rppd ladder in the bias cell. This lifts the gate's mean by about 0.45 V and puts the C-V step in the middle of the window. In a five-point sweep of band 20 at typical, run outside the committed benches with the oscillator deck of the tune bench (6 um varactors), the local output gain reads 195, 241, 280, 228 and 184 MHz/V at 0.36, 0.48, 0.60, 0.72 and 0.84 V, against 207, 184, 118, 46 and 16 MHz/V before.

The first bias resistor was 54 kOhm. With the coupling and varactor capacitance this gave a 22 ns time constant, so the gate's mean was still moving 60 ns after a start and the frequency drifted by 0.4 %. The four quadrature spacings of the first segment then summed to 356 deg. A 14 kOhm resistor settles in about 6 ns, and a repeated reading at the end of the sweep now agrees with the first to 0.01 %.
