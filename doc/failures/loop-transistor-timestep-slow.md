# Whole-IP run stopped on a timestep too small at slow

## Symptom

In the clean-clone CI run of 9640612 the loop bench's transistor run at slow_1p14V_125C stopped at 174 ns of its 267 ns with "Timestep too small ... trouble with node vdrv#branch", so lock_corners and model_agreement had no value at slow. The same deck at typical and fast, and the deck at slow before the Johnson prescaler and the pump's 18-segment reference went in, ran to the end at the 20 ps ceiling. The bench then ran a stopped transistor run again at 10 ps, which took about 10 of the slow corner's 25.7 CPU minutes in the clean-clone CI run of 0148e3f.

## Cause

vdrv is an ideal source that supplies the kit cells of the testbench (the reference and preset buffers and the flip-flop that loads mon_clk), so that i(vdd) holds the IP's current alone. Between their edges these cells draw only a trap ringing of about 1.1 uA that changes sign at every step, and ngspice holds a source's branch current to reltol times that current plus abstol, about 1 nA. At a breakpoint of the reference source the branch current of an idle supply did not meet that tolerance, and each cut of the step made it worse, down to a step of 2.5e-23 s.

The slow deck of 22f52fb was run by hand at its 20 ps ceiling. It stopped at 174.237 ns, on the breakpoint of the reference's falling edge at 174.2366 ns. With the three kit cells on three separate ideal sources, the same deck stopped at 74.737 ns, on the first falling-edge breakpoint, on the flip-flop's source, whose current alternated between +1.1 and -1.2 uA from step to step. With 1.2 kOhm from the flip-flop's source to ground it stopped at the same moment on the preset buffer's source, which was idle then, while the reference buffer's source, switching at that edge, converged. None of the IP's nodes was named in any of the stops.

## Fix

The drivers' supply carries a bleed resistor of 1.2 kOhm to ground, so its branch holds about 1 mA and its tolerance is about 1 uA. The resistor hangs on the ideal source alone, so no voltage in the deck moves and i(vdd) is unchanged. The loop bench's settling, divider and whole-IP decks and the step bench's deck take the same supply. The slow deck with the bleed ran to its end at 20 ps, and the loop bench at each corner then ran its whole-IP run at the 20 ps ceiling. The rerun at 10 ps was removed, so a whole-IP run that stops fails the bench, and transistor_step_ps is still printed.
