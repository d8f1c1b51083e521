# Output off frequency right after lock at the slow corner

The lock case of the logic bench at N = 16 with the slow corner's placeholder set reads the output 138 ppm below 16 times the reference over the 100 reference cycles after the lock flag, against a check of 100 ppm. The same run reads 0 ppm 5 us later, and every other lock case stays within 88 ppm.

The cause is C1, which has not settled when the preset is released. After the gain measurement the preset moves from the high tap to the centre tap and holds it for 70 reference cycles (1.4 us). With R1 and the preset switch (2 kOhm in the model, an assumed value) in series with C1 that is about 2.5 time constants, so C1 leaves the preset at 0.587 V, 17 mV above the centre tap, while lock needs 0.569 V. A probe of the run showed vctrl at 0.561 V when locked rose and 0.569 V two microseconds later. The lock detector sees the phase inside the narrow window for 32 cycles during that tail, because 138 ppm moves the edge by under 3 ps a cycle.

Not fixed. A longer hold (about five time constants, 2.8 us) or a hold counted from the high tap's release would settle C1 before the release, and a preset resistance measured on the pump bench would replace the assumed one. The hold length belongs to the sequencer, and the lock time of 16.6 to 18.8 us leaves about 1.2 us of room under the 20 us limit.
