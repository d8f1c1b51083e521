Noise budget
============

The loop's random jitter is estimated, never simulated, because ngspice has no periodic noise
analysis and its devices are silent in transient. ``model/noise_budget.py`` combines the impulse
sensitivity function (ISF) of the schematic ring, the device noise of the ring at points of its
cycle, the noise of the charge pump and a linear model of the locked loop. Every figure on this
page is an estimate. The ring's figures come from the schematic ring (noiseless transients and
``.noise`` of the vco with estimated wire loads), and the loop's from the linear model with the
plan's filter. None comes from the real-number model or from an extracted layout.

Ring phase noise
----------------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The vco and the bias cell run in the band nearest 1.0 GHz at the centre of the window
(vctrl = 0.6 V, band 23 at typical, 22 at slow and 30 at fast). The dividers, prescalers and output
buffers sit behind the swing amplifiers and load only the four outputs, so each output carries
20 fF instead, which makes the run about three times faster. Two transients are run with a
maximum step of 15 ps, 200 steps of the ring's 3.0 ns cycle at 1.0 GHz, and solved by KLU. The second adds 24 charge kicks of 3 fC (200 uA for 15 ps)
on ring000, one every 2 1/24 ring cycles from one cycle after the 20 ns start, so that the kicks step
once across the cycle. The mean shift of the mid-level crossings of all twelve ring nodes in the
cycle after each kick, against the run without kicks, gives that kick's phase step, and the kick's
phase is read from the run without kicks. Both runs drift by the same amount while the bias
settles, which the difference removes.

When the model bench calls the budget, it passes the fitted output frequency of the chosen band, and
the kicks are planned from that period so that the two runs go side by side. The plan stands while
the period read from the run without kicks lies within 1 % of it, and otherwise the kicked run is
made again with kicks stepped from that run's first settled edge. At fast_1p26V_m40C the fitted
frequency of band 32 at mid-window (0.999 GHz) lay 0.17 % from the reference run's 1.001 GHz, and at
typ_1p20V_25C the planned period lay 0.38 % from the measured one.

Twelve kicks were tried to halve the two runs. In the model bench at typ_1p20V_25C (signoff sim,
commit d1ff9a1) the ISF from 12 kicks predicted 0.60 of the frequency step that the vbn runs measured,
and the budget stopped on its 25 % check. Hand runs of the budget with the set fitted in that run,
with only the kicks changed, gave 0.64 from two interleaved runs of 12 kicks, 0.60 from 12 kicks
without KLU and 0.79 from one run of 24 kicks. The single shifts scatter by a few mrad from kick to
kick, and kicks at nearly the same phase but at different times in the run read up to 5 mrad apart,
so the check needs the 24 kicks of one run.

The node capacitance is the kick's charge over the voltage step it leaves on ring000, and q_max is
that capacitance times half the node's peak-to-peak swing. The ISF is then
Gamma(x) = delta_phi(x) q_max / delta_q, with x = 0 at the rising mid-level crossing of ring000.
Only the product Gamma / q_max enters the phase noise, so the choice of swing for q_max changes
Gamma_rms but not L(f).

The step was 10 ps before. With the loop of the model bench at typ_1p20V_25C, the budget at 15 ps
read the jitter 0.3 % lower (2.626 against 2.634 ps), Gamma_rms 0.6 % lower and the ISF's
prediction of the vbn step 0.6 % lower, and took 153 CPU seconds against 182. The output's edge
rate, read from the samples of ph0, fell by 4 %, which raises the divider and buffer terms by as
much (0.03 ps).

Device noise
~~~~~~~~~~~~

The ring core is frozen at 24 points of one cycle. Every ring node is held at its voltage from the
transient through a noiseless 1 Ohm resistor (ngspice's ``noisy=0``), and ``.noise`` from 1 kHz to
1 GHz reads the short-circuit noise current of ring000 at each point. The run is made twice, once
with the tails' gate bias (vbn_ring) and both varactor biases held by ideal sources (the ring's own
devices) and once with the bias cell driving them. The difference between the two is the noise of
the shared tail bias, which includes the thermal noise of the filter resistor between vbn and
vbn_ring.

The weighting follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators" (IEEE Journal of Solid-State Circuits, 1998), section III, on white noise, 1/f noise
and cyclostationary sources. With S(x, f) the noise current density of the point x of the cycle,
the mean of Gamma sees the density at the offset itself, and its harmonics see the density at
1 GHz, which stands for the white noise near the carrier's harmonics::

    S_node(f) = [mean(Gamma(x) sqrt(S(x, f)))]^2
                + mean(Gamma(x)^2 S(x, 1 GHz)) - [mean(Gamma(x) sqrt(S(x, 1 GHz)))]^2

    S_ring(f) = 12 S_node(f) + 144 [mean(Gamma(x) sqrt(S_bias(x, f)))]^2

    L_ring(f) = S_ring(f) / (2 q_max^2 (2 pi f)^2)

The twelve nodes' own devices are independent, so their powers add. The bias noise reaches all
twelve nodes at once, so their amplitudes add, and its harmonic terms cancel around the ring and
are left out. The output runs at three times the ring, which adds 20 log10(3) = 9.5 dB, and L(f)
is scaled from the measured frequency to exactly 1.0 GHz.

The coherent sum for the bias is checked in every run. Two short transients with vbn_ring forced at
its own value and 5 mV above give the ring's frequency step, and the ISF, weighted with the change of
ring000's current for the same step at the 24 frozen points, predicts it. The estimate fails when
the two differ by more than 25 %.

Figure of merit
~~~~~~~~~~~~~~~

FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW), with f0 and L(f) at the output and P
the supply power of the vco and the bias cell in the run without kicks. The FoM is the same when
read at the ring's own frequency.

Loop
----

The linear model holds the PFD gain Icp / 2 pi, the exact third-order network (C2 in parallel
with R1 and C1 in series, then R3 and C3), the oscillator 2 pi Kvco / s, the divider 1 / N and a
half-period sampling delay. Each source reaches the output phase through its own transfer:

.. list-table::
   :header-rows: 1

   * - Source
     - Input
     - Transfer to the output
   * - ring and bias
     - free-running L(f) at the output
     - 1 / (1 + G), high-pass
   * - pump
     - noise current into vp
     - Z(s) 2 pi Kvco / s / (1 + G)
   * - filter resistors
     - 4 kTR in series with R1 and with R3
     - their own network transfer to vctrl, then as the pump
   * - reference and divider
     - phase at the PFD input
     - G N / (1 + G), low-pass with a gain of N in band

G is the open-loop gain. The sources are set as follows:

- Pump: ``.noise`` of the charge pump with both switches on and vp held at 0.6 V, scaled to Icp
  from the up current of the same deck. The pump conducts for about 0.3 ns each reference cycle,
  an assumed reset width. Noise faster than that pulse is scaled by the duty (0.015) and slower
  noise by its square.
- Filter resistors: 4kTR of R1 and R3 at the corner's temperature.
- Reference: an assumed 50 MHz crystal at -150 dBc/Hz, flat over the band.
- Divider and buffers: kT/C noise of 10 fF on six gates (divider) and three gates (buffers), over
  the output's edge rate from the ring run. This is a stated estimate, not a simulation.

Each spectrum is integrated from 10 kHz to 100 MHz at the 1.0 GHz output, and the rms jitter is
sqrt(2 integral L df) / (2 pi f0).

Results
-------

The loop parameters are those of the plan: Icp of 14 units of 8.2 uA (115 uA), R1 12 kOhm,
C1 39 pF, C2 0.32 pF, R3 2.2 kOhm, C3 0.8 pF, Kvco 200 MHz/V, N = 20 and a 50 MHz reference.
Every figure is an estimate from one run of ``model/noise_budget.py`` by hand at each corner, the
same runs that ``make noise`` makes, with the ring's tails on the filtered bias vbn_ring and its
start-up bypass in the bias cell (schematic ring, model loop). It has not been run in CI.

Ring, free-running:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - output frequency (GHz)
     - 1.030
     - 1.042
     - 1.015
   * - Gamma_rms, Gamma_dc
     - 0.191, -0.027
     - 0.131, -0.004
     - 0.193, -0.022
   * - node capacitance, q_max (fF, fC)
     - 299, 114
     - 255, 88
     - 340, 127
   * - vco and bias power (mW)
     - 6.17
     - 4.66
     - 8.50
   * - L(1 MHz) at the output (dBc/Hz)
     - -97.3
     - -97.7
     - -98.1
   * - FoM (dB)
     - 149.6
     - 151.4
     - 148.9
   * - FoM of the ring's own devices, without the bias (dB)
     - 150.1
     - 151.5
     - 149.7
   * - 1/f^3 corner (kHz)
     - 351
     - 221
     - 467
   * - 1/f^3 corner of the ring's own devices (kHz)
     - 13
     - 108
     - 56
   * - vbn_ring gain at the output, ISF and transient (GHz/V)
     - 7.55, 7.06
     - 2.84, 2.96
     - 8.45, 7.80

Jitter from 10 kHz to 100 MHz at 1.0 GHz, locked (ps rms):

.. list-table::
   :header-rows: 1

   * - Source
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
     - Budget
   * - ring, own devices
     - 2.91
     - 2.81
     - 2.59
     - 7.0 (ring)
   * - ring, shared tail bias
     - 1.16
     - 0.45
     - 1.28
     - within the ring's 7.0
   * - pump
     - 0.41
     - 0.45
     - 0.38
     - 1.5
   * - filter resistors
     - 0.45
     - 0.52
     - 0.40
     - 1.0
   * - reference
     - 0.31
     - 0.31
     - 0.31
     - 1.0
   * - divider and buffers
     - 0.04
     - 0.12
     - 0.03
     - 1.0
   * - total
     - 3.20
     - 2.95
     - 2.96
     - 7.4, limit 12

The corners took 4.1 (typical), 4.0 (slow) and 3.8 (fast) CPU minutes, within the model bench's
5 minutes a corner, on a machine shared with other runs.

.. image:: plots/phase_noise_by_source.png

The plot shows the estimated phase noise by source at typical and the total at each corner, from
the same runs.

The bias cell drives the tails through a low-pass filter, an rhigh of 0.5 by 200 um (about
0.6 MOhm) onto 30 pF of cap_cmim, with its corner near 10 kHz. Without it the flicker noise of
the diode-connected 20/1 um nmos on vbn reached all six tails, and the estimate was 43.2, 21.3 and
40.3 ps (typical, slow, fast) from an earlier ring. With it, the shared bias contributes 0.4 to
1.3 ps including the resistor's own thermal noise, and the estimate meets the 12 ps limit at every
corner. The ring's own devices now set the jitter, and the FoM with the bias lies within 1 dB of
the ring's own, about 150 dB. That is still short of the 158 dB in the budget, but the ring's
share of the jitter is under half of its 7 ps line.

The filter would hold vbn_ring low for about 150 us after power-up, so a bypass across its resistor
is closed while the bias starts and opens about 4 us later, and the logic's bias_hold keeps the
filter shorted from its reset until the loop is released, so the filter's noise corner applies only
in lock. The operating point has both open, so every run above sees the filtered bias, and the bypass added nothing measurable to the
estimate (3.20, 2.95 and 2.96 ps before it). These runs were made with an earlier timer for the
bypass (a pmos on vbp). A model bench run at typical with the final timer (an nmos on vbn), on a trial copy that still
had the 4-bit pump, gave 2.61 ps and a FoM of 149.69 dB for its own calibrated loop. In the
clean-clone CI run of bf0496d, with the 5-bit pump and the scaled filter, the model bench
estimated 3.19, 2.82 and 2.91 ps at typical, slow and fast, with ring FoMs of 149.7, 151.8 and
148.9 dB. The tails' gate leakage holds vbn_ring 0.5 to 1 mV
below vbn through the filter resistor, which the operating point includes.

Not counted
-----------

- The varactor's bias (vvar) modulates the node capacitance, and the frozen runs see only the
  small current it drives through the coupling capacitor, so that path is missing.
- The combiners' and swing amplifiers' own noise, supply noise and substrate noise.
- The PFD's own gate noise, the flicker noise of the divider and buffers, and the crystal's
  close-in noise.
- The ring runs at 1.015 to 1.042 GHz rather than 1.0 GHz, and its L(f) is scaled by 20 log10 of
  the ratio.

Running it
----------

``make noise`` runs the three corners and rewrites ``doc/plots/phase_noise_by_source.png``, which
needs matplotlib. The decks, data and each corner's ``noise.json`` go under ``build/noise/``. The
model bench calls the estimate directly at each corner:

.. code-block:: python

    noise_budget.estimate(includes, vdd, folder, loop) -> dict

``includes`` are the corner's include lines as ``spice.includes`` gives them, and ``folder`` is the
run folder. ``loop`` holds ``icp`` (A), ``r1``, ``c1``, ``c2``, ``r3``, ``c3``, ``kvco`` (Hz/V),
``divide`` and ``reference`` (Hz), and may hold ``band`` and ``vctrl`` for the ring's runs. The
result holds ``jitter_ps``, ``sources_ps`` (one figure for each source),
``ring_phase_noise_dbc_1mhz``, ``fom_db``, ``flicker_corner_hz``, ``gamma_rms``, ``gamma_dc``,
``power_mw``, the vbn check and the spectra. Any failed run or failed check raises.
