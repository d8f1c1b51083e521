# Combiner and amplifier power with the third quadrature sizing

## Symptom

With the third quadrature sizing in the design, the four combiners and four swing amplifiers draw 6.61 mW at typ_1p20V_25C in band 13 (0.994 GHz at 0.5 vdd), against 2.0 mW in the power budget. The same deck with the combiner and amplifier of the second attempt gives 3.47 mW at 1.037 GHz, so that sizing was over the budget already. The rings draw 2.32 mW against their 5.0 mW.

The figures come from a scratch deck of the schematic at typical: the bias cell, ring_core, the combiners and amplifiers on their own supply, and the output buffers into 200 fF, with the vco level's wire loads. Power is the mean over five output periods after 25 ns.

## Cause

Each combiner inverter and the first amplifier stage sit near their trip point for much of the cycle, because they are driven by the ring's sine waves and their own self-biased input, so they draw a crowbar current that scales with W/L. The third sizing doubled the width at the same length, which doubled both the gate area and the current.

## Fix

Not made. The same gate area at the second attempt's W/L (combiner 8.5 and 4.24/0.18 um, load 1.7 and 0.85/0.18 um, first amplifier stage 11.3 and 5.66/0.28 um) would keep the threshold spread of the third sizing at about the second attempt's current. It slows the combined node, so it needs its own quad run at typical and the tune bench at the three corners, which were not run.
