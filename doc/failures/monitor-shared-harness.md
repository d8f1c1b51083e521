# Monitor cases hung on a shared harness

## Symptom

With the six monitor cases run side by side, several ngspice processes of the clean-clone CI run of 5a5ce10 used no CPU after four minutes, while the others ran.

## Cause

Every case's d_cosim model named one compiled Icarus harness by its absolute path. Cases that started together on that one file hung.

## Fix

Each case folder gets its own copy of monitor.vvp, and the deck names it by its plain file name. The CI run was stopped and started again on 09220d2, where every monitor case finished.
