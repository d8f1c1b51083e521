Logic
=====

The logic is not built yet. This page holds the rules that its modules must keep, as found by the
design review, so that the first RTL carries them.

Sequencer
---------

After enable the sequencer waits for the bias, asserts preset and searches the 6-bit band from the
coarse bits down with the frequency monitor's count (16-cycle windows for band[5:2], 64-cycle
windows for band[1:0]). A binary decision that a count misreads by one cannot be undone by the
later bits, because at N = 16 one count of a 16-cycle window is 3.1 % while a band is about 1.3 %.
The search is therefore followed by a walk of one band at a time with 64-cycle counts, which stops
at the band with the smallest count error, and only then by the verifying window. cal_fail is set
when the verified count lies outside its tolerance or when no count arrives within two windows.

Any write of the divide ratio restarts the sequencer from the search.

Lock detector
-------------

Lock is declared after 32 reference cycles inside the narrow window and lost after 8 cycles outside
the wide window. The detector is held clear while preset is asserted. A monitor count that differs
from 8N by 2 or more clears locked at once, because a loop that slips by a fixed fraction of a
period can fall inside the wide window often enough to hide the slip.
