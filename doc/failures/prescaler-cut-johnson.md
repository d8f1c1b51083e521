# First-stage cut of the Johnson prescaler

## Symptom

The oscillator decks cut every prescaler to its first stage (`oscillator.first_stage`). On the
Johnson prescaler the cut failed, because the first flip-flop's data input comes from the static
correction gate, which is not channel-connected to the clocked stages.

## Cause

Every flip-flop of the Johnson counter is clocked by the phase, so no part of the cell short of the
four flip-flops and the gate that closes their ring loads the phase as the cell does. A cut closed
over that gate (44 of the 50 transistors, without the output inverters of s0, s1 and s3) still
moved the oscillator. In one oscillator deck at typ_1p20V_25C (band 13 at 0.6 V with every other
load as in the IP) the output read 0.993558 GHz with the whole cells and 0.993545 GHz with the cut,
13 ppm apart, because the missing inverters change the swing of the dynamic r nodes that the
clocked nmos see through their drains.

## Fix

`oscillator.input_loads` keeps the four prescalers whole, and `first_stage` is unchanged. The output
inverters switch at an eighth of the input rate, so they add little to a deck's CPU time beside the
four flip-flops. The same cells are the dummies in `spice/anitri.sp`, with their state left open.
