# Band step deck drove the pump code bit-reversed

## Symptom

After the band step deck took the pump code from its Icarus harness, the band step at typical read relock_us 0.8427 where the deck with the code held read 0.4221 (step bench, extracted core, clean-clone CI run of 8742901).

## Cause

d_cosim takes a vector port most significant bit first, and the deck bridged the harness's gain[4:0] onto g0 to g4 in that order, so code 16 reached the pump as code 1.

## Fix

The deck bridges g4 to g0. The step bench at typical then read 0.4220 us (signoff sim on the extracted core, after the fix).
