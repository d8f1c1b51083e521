#!/usr/bin/env python3
"""Writes startup_good.dat, a start-up table in the startup bench's wrdata layout: the ring starts
0.1 us after a 1 us supply ramp, its swing and period settle with a 100 ns time constant (known
settling time 0.40 us to 1 % and 5 %), ring b lags by 30 deg and the timer falls through half
vdd at 2.05 us."""
import math
import os

VDD = 1.2
STEP = 2.5e-9
STOP = 2.6e-6
PERIOD = 25e-9
SWING = 0.8


def sample(moment, phase):
    grown = moment - 1.1e-6
    swing = 0.0 if grown < 0 else SWING * (1 - math.exp(-grown / 100e-9))
    supply = VDD * min(1.0, moment / 1e-6)
    timer = supply if moment < 2.0e-6 else max(0.0, VDD * (1 - (moment - 2.0e-6) / 0.1e-6))
    ring_a = swing / 2 * math.sin(phase)
    ring_b = swing / 2 * math.sin(phase - math.radians(30))
    bias = 0.46 * supply / VDD
    return [supply / 2 + ring_a, supply / 2 - ring_a, supply / 2 + ring_b, supply / 2 - ring_b, timer,
            bias, bias, supply]


def main():
    rows = []
    phase = 0.0
    for index in range(int(round(STOP / STEP)) + 1):
        moment = index * STEP
        grown = max(0.0, moment - 1.1e-6)
        period = PERIOD * (1 + 0.2 * math.exp(-grown / 100e-9))
        values = sample(moment, phase)
        rows.append(" ".join(f"{moment:.6e} {value:.6e}" for value in values))
        phase += 2 * math.pi * STEP / period
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "startup_good.dat"), "w") as handle:
        handle.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
