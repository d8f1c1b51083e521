# Filtered tail bias too slow to start

The ring tails take their gate bias from vbn_ring, which the bias cell filters from vbn through an rhigh of about 0.6 MOhm onto 30 pF. The filter settles with an 18 us time constant, so after power-up vbn_ring needed about 150 us to come within 0.1 mV of vbn. In the ring_startup bench at typ_1p20V_25C the ring no longer reached a steady oscillation by 280 ns after a 100 ns supply ramp. The sequencer waits 0.5 us for the bias after enable and the lock_time row allows 20 us, so a calibration started soon after power-up would have searched the bands at a low tail current.

## Fix

An nmos bypass (2/0.13 um) now shorts the filter resistor while the bias starts. Its gate is a timer node that 5.4 pF of cap_cmim from vdd lifts with the supply, and a 0.5/4 um nmos on vbn (about 0.6 uA) pulls it down once the bias runs. The bypass therefore opens about 4 us after the bias starts, slowly enough that most of its channel charge returns to vbn. The cell's port list is unchanged, and no other block or deck needed a change.

While the bypass is closed the tails sit on vbn with its flicker noise, as before the filter. That only covers the first few microseconds after power-up. The DC operating point has the bypass open, so the noise budget and every deck that starts from its operating point see the filtered bias.

## Results

Schematic, one run a corner with `tools/bench`. The bias_startup bench ramps the supply in 1 us with the six tails' gates on vbn_ring and runs to 100 us. The ring_bias_startup bench ramps the supply in 100 ns and runs the ring core in band 23 at half vdd on vctrl to 6 us, with the frequency read in 100 ns windows from 0.3 us. Times count from the start of the supply ramp.

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| bypass opens, 1 us ramp (us) | 4.48 | 4.62 | 3.91 |
| vbn within 1 mV of its final value (us) | 1.30 | 1.58 | 1.14 |
| step of vbn_ring as the bypass opens (mV) | -0.068 | under 0.001 | -0.117 |
| vbn_ring below vbn at 100 us, tails' gate leakage (mV) | 0.70 | 0.49 | 1.03 |
| bypass opens again after a 3 us supply dip (us after the supply returns) | 2.69 | 2.27 | 2.44 |
| vbn_ring from vbn at that opening (mV) | 0.55 | 35 | 0.08 |
| bypass opens, 100 ns ramp (us) | 3.78 | 4.30 | 4.06 |
| ring within 1 % of its frequency at 6 us (us) | 0.6 | 0.8 | 0.4 |
| ring within 0.5 % of its frequency at 6 us (us) | 0.7 | 0.9 | 0.5 |
| ring frequency step across the opening (%) | -0.004 | -0.006 | -0.027 |
| ring frequency at 6 us (MHz) | 363.9 | 354.1 | 401.0 |
| CPU time of the ring run (min) | 22.6 | 18.9 | 24.4 |

The ring runs at slow and fast were made with an earlier timer (a 1/20 um pmos on vbp charging 1.35 pF into a long-channel inverter), which opened the bypass within about 0.7 us of the final timer's time with a step of similar size. They were not repeated with the final timer for lack of time.

The step at the opening is about a hundredth of the largest band step (2.3 to 3.0 % at the three corners), so it does not disturb a calibration that is already counting, and it is under one count of a 128-cycle window.

After the opening, vbn_ring moves with the filter's time constant to its DC level below vbn, which the tails' gate leakage (about 1 nA) sets through the filter resistor. With the vbn_ring gain of the noise budget (7.06, 2.96 and 7.80 GHz/V at the output) that is 0.5 % (typical), 0.14 % (slow) and 0.8 % (fast) of the output frequency, reached over about 50 us. The ring runs can't show this drift because they stop at 6 us, so it is computed. Counted against the frequency at that DC level, the windows bound the ring within 1 % from 0.7 us (typical) and 0.9 us (slow). At fast they bound it within 1.3 % from 0.5 us, because the ring's frequency there still falls by 0.8 % after the opening. The loop takes the drift up in vctrl.

## Timer on vbp moved the bias in the oscillator decks

The first timer hung a 1/20 um pmos on vbp. The oscillator decks of the model, tune and varactor benches run with ngspice's rshunt at 10 MOhm, which also sits on the devices' and capacitors' internal nodes. It held that timer at 0.37 V, so the bypass stayed on in those decks, and the shunt on the new gate loaded the 10 uA vbp line enough to raise vbn by about 1 mV. The model bench at typ_1p20V_25C then fitted the bank about 0.7 % faster (band 0 at 1.849 against 1.836 GHz without the bypass), its calibration picked band 28 instead of 27 for N = 20, and its noise estimate stopped with a NoiseError because the ring's period was too long for the run. The timer now hangs on vbn, which carries ten times the current, and under the 10 MOhm rshunt vbn then sits within 0.05 mV of its value without the bypass, with the timer at 0 V and the bypass off.

## Limits

The timer counts from the start of the bias, which runs from about half the supply. A supply that takes longer than about 5 us to ramp from 0 V to its range therefore opens the bypass while vbn is still rising. In runs of the bias cell by hand with the earlier timer (one 100 um² gate on vbn_ring, no ring), a 5 us ramp left vbn_ring within 0.06 mV of vbn 10 us after the opening at typical and slow, and a 10 us ramp left it 2.3 mV (typical) and 8.4 mV (slow) low, which the filter then removes over about 100 us.

After a 100 ns ramp the ring needs 0.4 to 0.8 us to come within 1 % of its frequency, because vbn charges the 30 pF through the bypass. Enable should therefore follow the supply by at least 1 us, so that the first count after the sequencer's 0.5 us bias wait sees the final bias.

A short supply dip re-arms the timer only partly, because the falling supply couples the timer node below ground, where the sink's drain junction clamps it. After the 3 us dip in the bias_startup bench the bypass closed again, but at slow it conducted too weakly, and vbn_ring was still 35 mV from vbn when it reopened. The filter then removes that over about 100 us.

Holding the bypass closed while preset is asserted as well would remove the ramp limit and re-align vbn_ring at every calibration, but it needs a preset input on the bias cell and a sequencer that asserts preset during its bias wait.

The logic's bias_hold now holds the filter closed from the logic's reset until the loop is released, which removes the ramp limit and the dip's partial re-arming for every calibration (see the failure note on the tail bias at slow, cold corners).
