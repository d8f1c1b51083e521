# Pump fixture singular at the slow corner

## Symptom

The model bench stopped at slow_1p14V_125C in its first run, the operating points of the five-bit pump. ngspice reported a singular matrix between the ladder node lad2 and the inner node of segment RL8 in the preset fixture, and the bench rejects every log that reports one. The same run passed at typ_1p20V_25C.

## Cause

The first Newton step of the operating point meets a zero pivot in the twenty-segment reference ladder. ngspice then reached the solution by dynamic gmin stepping, and the currents and taps it printed were correct (tap0 0.34204 V, 0.3 of 1.14 V). The design is not at fault.

## Fix

The pump deck of the model bench sets `.option rshunt=1e12`. The warning is gone at slow_1p14V_125C, and the printed figures moved by less than one part in 10^5 (pump_up0 42.3648 against 42.3649 uA, vp_cap 0.111083 pF in both).
