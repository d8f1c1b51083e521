# Quad bench probed bands outside the range

## Symptom

In the clean-clone CI run of 09220d2 every quad sample failed with "no probed band falls inside 0.80 to 1.00 GHz".

## Cause

The bench probes three fixed bands at mid-window. They were 21, 28 and 36, chosen for the bank of 41-unit tails. The re-centred bank puts 1.0 GHz at band 13 and 0.8 GHz near band 26 at typical, so all three fell below 0.80 GHz.

## Fix

The bench probes bands 14, 19 and 24. Its 20 samples were then run with `signoff sim` at typical (quadrature attempt 4).
