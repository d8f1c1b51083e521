# Tune bench reads too few edges in band 63 at slow

## Symptom

With the temperature-flat tail current and the re-centred bank, the tune bench at slow_1p14V_125C stopped with "segment 20: 4 edges, the oscillator did not run". Segment 20 of the last chunk is band 56 at the window's low end. The ring was running.

## Cause

The tune bench reads each band from the rising crossings of six ring nodes in the last 5.5 ns of a 10 ns segment and needs at least five of them. That holds only while the ring period stays under about 6.6 ns, so the output must run above about 0.46 GHz. With the old bias the slow corner ran fastest at its own 125 C, and band 63 read 0.563 GHz there. With the current now flat in temperature, band 63 at slow and 125 C runs near 0.41 GHz.

The band plan cannot lift it. Band 63 at fast, 125 C and 1.26 V runs 1.77 times as fast as at slow and 125 C, so a bank that keeps the fast end at or under 0.76 GHz puts the slow end near 0.43 GHz, under what the bench can read.

## Fix

The tune bench needs longer segments, or fewer edges for its slowest bands, and it is not changed here. A scratch copy with 14 ns segments (9.5 ns read windows), run through a scratch configuration under build/, gives the slow corner's tune figures quoted in the pending list. The range bench uses 14 ns segments for the same reason.
