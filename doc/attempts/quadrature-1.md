# Quadrature, attempt 1

The first-cut oscillator (ring stage 36/0.4 um input pair, combiner inverters 2/1 um at 0.13 um, two-stage swing amplifier, two-stage output buffer) was run in the quad bench at the typical corner on the schematic. Without mismatch the largest departure of the four clk_out spacings from 90 deg is 0.34 deg at 0.87 GHz (band 28). With the kit's mismatch models, 18 of 20 samples gave 0.51 to 8.14 deg, against the 5 deg limit, and two samples found no operating point.

The noiseless spread is small, so the error comes from device mismatch, and a ring-only run with five seeds had shown 0.7 to 1.2 deg at a single ring node, which the combining triples. The combiner, amplifier and buffer devices are near minimum size, and their offsets move each output's crossing directly. The next attempt must enlarge those devices within the ring's node-load budget and take the ring's input pair to more area.
