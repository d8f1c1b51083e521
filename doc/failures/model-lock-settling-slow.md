# Output off frequency right after lock at the slow corner

The lock case of the logic bench at N = 16 with the slow corner's placeholder set reads the output 138 ppm below 16 times the reference over the 100 reference cycles after the lock flag, against a check of 100 ppm. The same run reads 0 ppm 5 us later, and every other lock case stays within 88 ppm.

The cause is C1, which has not settled when the preset is released. After the gain measurement the preset moves from the high tap to the centre tap and holds it for 70 reference cycles (1.4 us). With R1 and the preset switch (2 kOhm in the model, an assumed value) in series with C1 that is about 2.5 time constants, so C1 leaves the preset at 0.587 V, 17 mV above the centre tap, while lock needs 0.569 V. A probe of the run showed vctrl at 0.561 V when locked rose and 0.569 V two microseconds later. The lock detector sees the phase inside the narrow window for 32 cycles during that tail, because 138 ppm moves the edge by under 3 ps a cycle.

Fixed in the sequencer. The centre tap is now held for about 139 reference cycles (2.8 us) from the tap change, five time constants, and the tap moves to the centre two cycles after the high tap's gate closes instead of after its count has crossed back. C1 is released within 2 mV of the centre tap. To keep the lock time, the hand-over of every count was cut from about 12 to about 7 reference cycles, the walk reuses the 64-cycle counts of the last two search trials, and a monitor mode window still in flight at enable is aborted. The same lock case then read 2 ppm, and 48 lock and band edge runs over the three sets and four counter phases stayed within 98 ppm and locked in 18.2 us or less. The preset resistance is still the assumed one.
