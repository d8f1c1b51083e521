# Bit pull-up loads the small bank bits

A minimum pmos from each inner node to vdd, gated by the bit, was meant to hold an open switch off. Its on-resistance (about 50 kOhm) is below the reactance of the 3 fF least significant bit at the ring frequency, so the open bit kept about 90 % of its capacitance and the first steps were less than half as large as the others.

The keeper now ties the inner node to its own ring node when the bit is low. An open bit then follows the ring node, its switch never sees a negative drain, and the keeper's resistance no longer matters.
