# Swing amplifier input settling after the coupling capacitor grew

When the first gain stage of the swing amplifier was enlarged to 8/0.2 um and 4/0.2 um, its coupling capacitor CC1 went from 5 by 5 um to 10 by 10 um to keep the share of the combined node's swing that reaches the gate. The feedback resistor RF1 stayed at about 104 kohm, so the time constant at the sense node rose from about 4.5 ns to about 19 ns. The quad bench starts its first measurement window 12 ns after the release of the ring and each later one 4.5 ns after a band step, so the sense node was still moving toward its mean while the edges were read. In the 20-sample run the spacing error fell from the first probed band to the last in nearly every sample, and the same spacing (180 to 270 deg) read low in all of them.

RF1 is now 0.5 by 25 um with one bend (about 26 kohm) and RF2 0.5 by 50 um with one bend (about 52 kohm), which puts both time constants back near 5 ns. In samples 1 and 2 the worst spacing error went from 3.77 and 7.20 deg to 3.38 and 5.47 deg, and the first band no longer stands out.
