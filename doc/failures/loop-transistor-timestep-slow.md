# Whole-IP run stopped on a timestep too small at slow

## Symptom

In the clean-clone CI run of 9640612 the loop bench's transistor run at slow_1p14V_125C stopped at 174 ns of its 267 ns with "Timestep too small ... trouble with node vdrv#branch", so lock_corners and model_agreement had no value at slow. The same deck at typical and fast, and the deck at slow before the Johnson prescaler and the pump's 18-segment reference went in, ran to the end at the 20 ps ceiling.

## Cause

Not found. vdrv supplies the reference and preset drivers and the kit flip-flop that loads mon_clk as the logic does, and the stop came mid-cycle, 9 ns after a reference edge.

## Fix

A transistor run that stops on a timestep too small is run again at a 10 ps ceiling, and the bench prints transistor_step_ps and a note, so the figures name the step that made them. A copy of the failed deck at 10 ps, at 15 ps and with gear integration was started by hand on the same commit.
