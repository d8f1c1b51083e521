# Quad samples timed out beside the tune bench

## Symptom

In the clean-clone CI run of 9966734 the quadrature row was not measured. Samples 1 and 3 of the quad bench had not finished after the bench's time-out of 3 minutes, and the other 18 samples read 1.1 to 1.4 CPU minutes each.

## Cause

The time-out was set at three times the 0.7 to 0.8 CPU minutes that a sample takes in a `signoff sim` of its own. In CI the first samples start beside the three tune runs, each with four transients side by side, so about 17 ngspice runs share 8 cores and a sample's wall time is several times its CPU time. signoff counts each command bench as one core, whatever it runs inside.

## Fix

The quad bench's time-out is 8 minutes. In the next clean-clone CI run (9d70e0e) all 20 samples finished and the row was met. The time-outs of the other benches were then set to at least three times the CPU time that the CI run measured, rather than that of a run alone.
