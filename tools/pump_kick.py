#!/usr/bin/env python3
"""Peak excursion of vp for one pulse of the pump into the loop filter, and the filter's phase margin
for a choice of C2. Ideal linear network, so every figure is from the model."""
import argparse
import math

import numpy as np

# filter and loads at typical, vp and vctrl loads as the pump bench sees them
R1 = 12e3
C1 = 39e-12
C2 = 0.32e-12
R3 = 2.2e3
C3 = 0.35e-12
VCTRL_LOAD = 0.39e-12 + 10e-15
VP_LOAD = 0.105e-12 + 5e-15

# unit current times R1 as a fraction of vdd
UNIT = 6 / 73

CROSSOVER_HZ = 2.2e6
GAIN_RANGE = (0.73, 1.37)
DELAY_S = 10e-9


def kick(units, width_s, vdd, c2=C2, step_s=1e-12):
    """Largest excursion of vp in V for `units` of current lasting width_s, from rest."""
    if not (units > 0 and width_s > 0 and vdd > 0 and c2 > 0):
        raise ValueError(f"no kick for {units} units, {width_s} s, {vdd} V, C2 {c2} F")
    current = units * UNIT * vdd / R1
    cvp, cvc = c2 + VP_LOAD, C3 + VCTRL_LOAD
    vp = zero = vc = 0.0
    peak = 0.0
    for index in range(int(round((width_s + 20e-9) / step_s))):
        source = current if index * step_s < width_s else 0.0
        into_zero = (vp - zero) / R1
        into_ctrl = (vp - vc) / R3
        vp += (source - into_zero - into_ctrl) / cvp * step_s
        zero += into_zero / C1 * step_s
        vc += into_ctrl / cvc * step_s
        peak = max(peak, vp)
    return peak


def impedance(frequency, c2):
    s = 2j * math.pi * frequency
    branch_zero = R1 + 1 / (s * C1)
    branch_ctrl = R3 + 1 / (s * (C3 + VCTRL_LOAD))
    admittance = s * (c2 + VP_LOAD) + 1 / branch_zero + 1 / branch_ctrl
    # vctrl follows vp through r3 and c3
    return (1 / admittance) * (1 / (s * (C3 + VCTRL_LOAD))) / branch_ctrl


def margins(c2):
    """Crossover in Hz and phase margin in degrees at the ends of the gain range, with the loop
    gain set for CROSSOVER_HZ at C2 nominal and a delay of half a reference period."""
    frequencies = np.logspace(5, 8, 6000)

    def open_loop(c2_value, gain):
        values = np.array([impedance(f, c2_value) / (2j * math.pi * f) for f in frequencies])
        return gain * values * np.exp(-2j * math.pi * frequencies * DELAY_S)

    nominal = open_loop(C2, 1.0)
    scale = 1 / abs(nominal[np.argmin(abs(frequencies - CROSSOVER_HZ))])
    found = []
    for gain in GAIN_RANGE:
        loop = open_loop(c2, gain * scale)
        index = np.argmax(abs(loop) < 1)
        found.append((frequencies[index], 180 + math.degrees(np.angle(loop[index]))))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--c2", type=float, nargs="+", default=[0.32, 0.48, 0.64], help="C2 in pF")
    args = parser.parse_args()
    print("| C2 (pF) | Units | Net width (ns) | Kick at 1.20 V (mV) | Kick at 1.14 V (mV) |")
    print("|---|---|---|---|---|")
    for c2 in args.c2:
        for units in (6, 37):
            for width in (0.05, 0.2, 1.0):
                high = kick(units, width * 1e-9, 1.2, c2 * 1e-12)
                low = kick(units, width * 1e-9, 1.14, c2 * 1e-12)
                print(f"| {c2:.2f} | {units} | {width:g} | {high * 1e3:.0f} | {low * 1e3:.0f} |")
    print()
    print("| C2 (pF) | Crossover at 0.73 (MHz) | Margin at 0.73 (deg) | Crossover at 1.37 (MHz) | Margin at 1.37 (deg) |")
    print("|---|---|---|---|---|")
    for c2 in args.c2:
        (low_f, low_m), (high_f, high_m) = margins(c2 * 1e-12)
        print(f"| {c2:.2f} | {low_f / 1e6:.2f} | {low_m:.1f} | {high_f / 1e6:.2f} | {high_m:.1f} |")


if __name__ == "__main__":
    main()
