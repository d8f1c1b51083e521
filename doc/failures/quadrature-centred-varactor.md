# Quadrature worse with the centred varactor

After the varactor gates were AC-coupled and biased at 7/8 vdd, the quad bench at the typical corner (schematic, three bands at mid-window, 20 mismatch samples) gave 3.8 to 12.0 deg in 16 samples, against 0.51 to 8.14 deg with the first varactor. Four samples found no operating point, against two before.

The centred varactor works at the steepest part of its C-V curve in the middle of the window, which is where the bands are probed. A threshold offset there moves each ring node's capacitance by far more than it did in the flat top of the first varactor's curve, and the varactor is small (6 by 0.5 um), so its offset is large. The coupling capacitors and the rhigh bias resistors add their own mismatch.

Not fixed yet. The next attempt must give the varactor more gate area at the same capacitance swing (longer channel and a smaller coupling capacitor, or more area split between two bias taps), together with the larger ring and combiner devices of the quadrature plan, and must start every sample.
