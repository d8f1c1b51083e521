# Varactor gains jumping on the extracted core

## Symptom

On the extracted core the varactor bench read 66, 104, 87, 60 and 51 MHz/V across the window in band 14 at typical, and the window's first segments, all at one control voltage, read 0.9767 to 0.9790 GHz (varactor bench by signoff sim on bc782f7, extracted core).

## Cause

The frequency of a segment was read from the merged rising edges of six ring nodes over 5.5 ns, under two ring cycles. The drawn core's nodes sit a few degrees off their 60 deg spacing, so the reading moved with the nodes that fell first and last in the window.

## Fix

Each node's edges are moved by its own static phase error, the median over the run against the first node, before they are merged (benches/lib/oscillator.py, with a test of nodes up to 4 deg off). The same run then read 92, 88, 89, 84 and 64 MHz/V, and the constant segments read within 0.02 %.
