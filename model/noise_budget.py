#!/usr/bin/env python3
"""Phase-noise and jitter estimate of the locked loop, from the schematic ring's impulse
sensitivity and device noise and a linear model of the loop."""
import argparse
import json
import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
ANGLES = list(range(0, 360, 30))
KICKED = "xcore.ring000"

# Twelve kicks, in one run or in two interleaved runs, left the ISF's check on the vbn step 40 % and
# 36 % short at typical.
KICKS = 24
KICK_AMPS = 200e-6
KICK_EDGE = 5e-12
KICK_FLAT = 10e-12
KICK_CHARGE = KICK_AMPS * (KICK_EDGE + KICK_FLAT)
KICK_CYCLES = 2
# kicks planned from the fitted oscillator's period run beside the reference run while the period
# read from it lies this close; otherwise the kicked run is made again after it. Each kick's phase
# step misses 1/24 cycle by about twice the period's error, so 24 kicks miss a whole cycle by 48
# times it. A fitted frequency 0.43 % high at slow_1p14V_125C left a fifth of the cycle unsampled,
# and the ISF then missed the vbn step by a third.
KICK_PLAN_TOLERANCE = 0.002
SETTLE_NS = 20.0
LONGEST_PERIOD_NS = 3.1
# 200 steps of the ring's 3.0 ns cycle at 1.0 GHz. Against 10 ps at typ_1p20V_25C the jitter read
# 0.3 % lower and Gamma_rms 0.6 % lower, in 153 CPU seconds for the budget against 182.
STEP = 15e-12
FROZEN_POINTS = 24
BIAS_STEP = 5e-3
BIAS_RUN_NS = 50.0
BIAS_AGREEMENT = 0.25
NOISE_FREQUENCIES = list(np.logspace(3, 9, 13))
OUTPUT_LOAD = "20f"

UNIT_AMPS = 8.2e-6
PUMP_FLOOR_UNITS = 6
PUMP_CODE_MAX = 31
PUMP_ON = 0.3e-9
REFERENCE_DBC = -150.0
GATE_CAP = 10e-15
DIVIDER_GATES = 6
BUFFER_GATES = 3

BAND = 23
CONTROL = 0.6
LOW, HIGH = 10e3, 100e6
PLAN = {"icp": 14 * UNIT_AMPS, "r1": 12e3, "c1": 39e-12, "c2": 0.32e-12, "r3": 2.2e3, "c3": 0.8e-12,
        "kvco": 200e6, "divide": 20, "reference": 50e6}
BANDS = {"typ_1p20V_25C": 23, "slow_1p14V_125C": 22, "fast_1p26V_m40C": 30}
SOURCES = ["ring", "bias", "pump", "resistors", "reference", "divider", "buffers"]


class NoiseError(Exception):
    pass


# integration

def jitter(frequencies, phase_noise_dbc, carrier):
    """Rms jitter in seconds from single-sideband phase noise L(f) in dBc/Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = 10.0 ** (np.asarray(phase_noise_dbc, dtype=float) / 10.0)
    if frequencies.size < 2 or frequencies.shape != density.shape:
        raise NoiseError("phase noise needs two points or more, one value per frequency")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or not np.all(np.isfinite(density)):
        raise NoiseError("phase noise needs rising positive frequencies and finite values")
    area = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequencies))
    return math.sqrt(2.0 * area) / (2.0 * math.pi * carrier)


def offsets(points=400):
    return np.logspace(math.log10(LOW), math.log10(HIGH), points)


# impulse sensitivity

def sensitivity(phases, shifts, charge, q_max, points=360):
    """ISF on a uniform grid from the phase shift (rad) each kick of `charge` caused at its
    phase (rad); returns the grid, Gamma on it, Gamma_rms and Gamma_dc."""
    phases = np.mod(np.asarray(phases, dtype=float), 2.0 * math.pi)
    shifts = np.asarray(shifts, dtype=float)
    if phases.size < 8 or phases.shape != shifts.shape or not np.all(np.isfinite(shifts)):
        raise NoiseError(f"{phases.size} kicks, need eight or more with finite shifts")
    order = np.argsort(phases)
    if np.max(np.diff(np.concatenate([phases[order], [phases[order][0] + 2 * math.pi]]))) > math.pi / 2:
        raise NoiseError("kicks leave a quarter of the cycle unsampled")
    grid = np.linspace(0.0, 2.0 * math.pi, points, endpoint=False)
    gamma = np.interp(grid, phases[order], shifts[order] * q_max / charge, period=2.0 * math.pi)
    return grid, gamma, math.sqrt(np.mean(gamma ** 2)), float(np.mean(gamma))


def spectrum_at(frequencies, density, offset):
    """Noise density at each offset, interpolated on log scales and held flat past the ends."""
    floor = np.maximum(np.asarray(density, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(offset), np.log(frequencies), np.log(floor)))


def node_weights(grid, gamma, points, frequencies, spectra, offset):
    """Hajimiri and Lee's weighting of the noise current on one node, with the density of each point
    of the cycle (rows of spectra, A^2/Hz at frequencies). Gamma's mean sees the density at the offset
    itself, and its harmonics see the density at the top frequency, which stands for the white noise
    near the carrier's harmonics. Returns the first per offset and the second."""
    spectra = np.asarray(spectra, dtype=float)
    if spectra.shape != (len(points), len(frequencies)) or np.any(spectra < 0) or not np.all(np.isfinite(spectra)):
        raise NoiseError("noise spectra need one finite, positive row for each point of the cycle")
    at_offset = np.array([spectrum_at(frequencies, row, offset) for row in spectra])
    mean = np.empty(np.size(offset))
    for index, column in enumerate(np.atleast_2d(at_offset.T)):
        mean[index] = np.mean(gamma * np.sqrt(np.interp(grid, points, column, period=2.0 * math.pi))) ** 2
    top = np.interp(grid, points, spectra[:, -1], period=2.0 * math.pi)
    harmonics = float(np.mean(gamma ** 2 * top) - np.mean(gamma * np.sqrt(top)) ** 2)
    return mean, harmonics


def ring_phase_noise(offset, density, q_max):
    """L(f) in dBc/Hz at the ring's own frequency from the ISF-weighted noise current density
    (A^2/Hz) of the whole ring, after Hajimiri and Lee."""
    offset = np.asarray(offset, dtype=float)
    return 10.0 * np.log10(density / (2.0 * q_max ** 2 * (2.0 * math.pi * offset) ** 2))


def flicker_corner(offset, density, white):
    """Offset where the ring's weighted density is twice its white part, with 1/f beyond the ends."""
    excess = np.asarray(density) / white - 1.0
    below = np.nonzero(excess <= 1.0)[0]
    if below.size == 0:
        return float(offset[-1] * excess[-1])
    if below[0] == 0:
        return float(offset[0] * excess[0])
    index = below[0]
    share = math.log(excess[index - 1]) / (math.log(excess[index - 1]) - math.log(excess[index]))
    return float(offset[index - 1] * (offset[index] / offset[index - 1]) ** share)


def figure_of_merit(phase_noise_dbc, carrier, offset, power):
    return -phase_noise_dbc + 20.0 * math.log10(carrier / offset) - 10.0 * math.log10(power / 1e-3)


# loop

def filter_transfer(s, loop):
    """vctrl per ampere into vp, per volt in series with R1 and per volt in series with R3."""
    y1 = 1.0 / (loop["r1"] + 1.0 / (s * loop["c1"]))
    y3 = 1.0 / loop["r3"]
    top = s * loop["c2"] + y1 + y3
    bottom = s * loop["c3"] + y3
    determinant = top * bottom - y3 * y3
    return y3 / determinant, y3 * y1 / determinant, y3 * (top - y3) / determinant


def loop_transfer(frequencies, loop):
    """Squared magnitudes of the output phase per unit of each input: reference phase,
    pump current, R1 and R3 voltage, and the ring's own phase."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    pump, resistor1, resistor3 = filter_transfer(s, loop)
    ring = 2.0 * math.pi * loop["kvco"] / s
    delay = np.exp(-s / (2.0 * loop["reference"]))
    forward = loop["icp"] / (2.0 * math.pi) * pump * ring * delay
    closed = 1.0 / (1.0 + forward / loop["divide"])
    return {"reference": np.abs(forward * closed) ** 2, "pump": np.abs(pump * ring * closed) ** 2,
            "r1": np.abs(resistor1 * ring * closed) ** 2, "r3": np.abs(resistor3 * ring * closed) ** 2,
            "ring": np.abs(closed) ** 2}


def open_loop(frequencies, loop):
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    pump = filter_transfer(s, loop)[0]
    return loop["icp"] / (2.0 * math.pi) * pump * 2.0 * math.pi * loop["kvco"] / s * np.exp(
        -s / (2.0 * loop["reference"])) / loop["divide"]


def edge_jitter(slew, gates, temperature):
    """Rms timing error per edge of `gates` gates, each with kT/C noise on GATE_CAP."""
    return math.sqrt(gates * BOLTZMANN * temperature / GATE_CAP) / slew


def sources_at_output(frequencies, loop, ring_dbc, bias_dbc, pump, temperature, divider_edge, buffer_edge):
    """Single-sideband phase noise (dBc/Hz) at the output from each source, in the locked loop."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = loop_transfer(frequencies, loop)
    output = loop["reference"] * loop["divide"]
    duty = PUMP_ON * loop["reference"]
    # the pump conducts for PUMP_ON each reference cycle, so noise faster than that pulse
    # scales with the duty and slower noise with its square
    pump_top = pump[1][-1]
    pump = duty * pump_top + duty ** 2 * (spectrum_at(pump[0], pump[1], frequencies) - pump_top)
    resistors = 4.0 * BOLTZMANN * temperature * (loop["r1"] * gain["r1"] + loop["r3"] * gain["r3"])
    reference = 2.0 * 10.0 ** (REFERENCE_DBC / 10.0)
    divider = 2.0 * (2.0 * math.pi * loop["reference"] * divider_edge) ** 2 / loop["reference"]
    buffers = 2.0 * (2.0 * math.pi * output * buffer_edge) ** 2 / output
    one_sided = {
        "ring": 2.0 * 10.0 ** (np.asarray(ring_dbc) / 10.0) * gain["ring"],
        "bias": 2.0 * 10.0 ** (np.asarray(bias_dbc) / 10.0) * gain["ring"],
        "pump": pump * gain["pump"],
        "resistors": resistors,
        "reference": reference * gain["reference"],
        "divider": divider * gain["reference"],
        "buffers": np.full_like(frequencies, buffers),
    }
    return {name: 10.0 * np.log10(value / 2.0) for name, value in one_sided.items()}


# decks

def ring_deck(includes, vdd, band, control, stop, kicks, name="ring", vbn=None):
    """The vco and its bias in one band, with charge kicks on one ring node at the given times (s).
    The dividers, prescalers and buffers sit behind the swing amplifiers and load only the outputs,
    so they are left out for speed and each output carries OUTPUT_LOAD instead."""
    lines = ["ring with charge kicks", includes.rstrip(), f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {control}"]
    lines += oscillator.bit_sources(("b", "012345"), [band], [0.0], vdd)
    lines += ["xvco vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high ph0 ph90 ph180 ph270 vdd 0 vco",
              "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias" if vbn is None else
              f"xbias vbn vbn_bias vbp vvar_low vvar_high 0 vdd 0 bias\nvbn vbn_ring 0 {vbn:.5f}"]
    lines += [f"xload{phase} ph{phase} 0 cparasitic c={OUTPUT_LOAD}" for phase in (0, 90, 180, 270)]
    if kicks:
        points = ["0 0"]
        for start in kicks:
            for moment, amps in ((0, 0), (KICK_EDGE, KICK_AMPS), (KICK_EDGE + KICK_FLAT, KICK_AMPS),
                                 (2 * KICK_EDGE + KICK_FLAT, 0)):
                points.append(f"{(start + moment) * 1e9:.4f}n {amps:g}")
        lines.append(f"ikick 0 xvco.{KICKED} pwl({' '.join(points)})")
    nodes = " ".join(f"v(xvco.xcore.ring{angle:03d})" for angle in ANGLES)
    lines += [oscillator.start_line("xvco.xcore", vdd), ".option rshunt=1e9 klu", ".control",
              f"save {nodes} v(ph0) v(vbn_ring) v(vvar_low) v(vvar_high) i(vdd)",
              f"tran {STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {STEP * 1e12:g}p",
              f"wrdata {name}.dat {nodes} v(ph0) v(vbn_ring) v(vvar_low) v(vvar_high) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frozen_deck(includes, vdd, band, control, bias, moments, name):
    """The oscillator core with every ring node held at the voltages of each point of the cycle, through a
    noiseless 1 Ohm, so the node's short-circuit noise current reads as volts on the kicked node.
    With bias given, the tails' gates and both varactor biases are held there and the bias cell's
    noise is left out; with None, the bias cell drives them through its filter."""
    lines = ["ring core frozen at points of its cycle", includes.rstrip(), f"vdd vdd 0 {vdd}",
             f"vctrl vctrl 0 {control}"]
    if bias is None:
        lines.append("xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias")
    else:
        lines += [f"vbn vbn_ring 0 {bias[0]:.5f}", f"vvar_low vvar_low 0 {bias[1]:.5f}",
                  f"vvar_high vvar_high 0 {bias[2]:.5f}"]
    lines += oscillator.bit_sources(("b", "012345"), [band], [0.0], vdd)
    for angle, volts in zip(ANGLES, moments[0]):
        drive = " ac 1" if angle == 0 else ""
        lines += [f"vh{angle:03d} h{angle:03d} 0 dc {volts:.5f}{drive}",
                  f"rh{angle:03d} h{angle:03d} xcore.ring{angle:03d} 1 noisy=0"]
    # the drawn core keeps its ring nodes inside, so they are reached by their flattened names
    lines.append("xcore vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high comb0 comb90 comb180 comb270 vdd 0 "
                 "oscillator_core")
    lines.append(".control")
    decade = f"dec 2 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}"
    for index, volts in enumerate(moments):
        lines += [f"alter @vh{angle:03d}[dc] = {value:.5f}" for angle, value in zip(ANGLES, volts)]
        lines += [f"noise v(xcore.ring000) vh000 {decade}", "setplot noise1", f"wrdata {name}{index:02d}.dat onoise_spectrum",
                  "destroy all"]
        if bias is not None:
            lines += ["op", "print i(vh000)", f"alter @vbn[dc] = {bias[0] + BIAS_STEP:.5f}", "op", "print i(vh000)",
                      f"alter @vbn[dc] = {bias[0]:.5f}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(includes, vdd, code, control):
    """The pump with both switches on, vp held at the control voltage through a noiseless 1 Ohm.
    An operating point with the down switch off first gives the up current."""
    lines = ["charge pump noise with both sources on", includes.rstrip(), f"vdd vdd 0 {vdd}",
             f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}", "vpre preset 0 0",
             f"vh hold 0 dc {control} ac 1", "rh hold vp 1 noisy=0",
             "vtap0 preset_tap0 0 0", "vtap1 preset_tap1 0 0",
             "xcp up upb dn dnb g0 g1 g2 g3 g4 preset preset_tap0 preset_tap1 vp vbn vbp vdd 0 charge_pump",
             "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias"]
    lines += oscillator.bit_sources(("g", "01234"), [code], [0.0], vdd)
    lines += [".option rshunt=1e9", ".control", "op", "print i(vh)", f"alter @vdn[dc] = {vdd}", "alter @vdnb[dc] = 0",
              f"noise v(vp) vh dec 2 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}", "setplot noise1",
              "wrdata pump.dat onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# readings

def read_spectrum(path):
    frequencies, (density,) = measure.read_table(path, 1)
    if len(frequencies) < len(NOISE_FREQUENCIES):
        raise NoiseError(f"{path}: {len(frequencies)} noise points, expected {len(NOISE_FREQUENCIES)}")
    return np.array(frequencies), np.array(density) ** 2


def temperature_of(includes):
    for path in re.findall(r"^\.include\s+(\S+)", includes, re.M | re.I):
        with open(path) as handle:
            found = re.search(r"^\.temp\s+(\S+)", handle.read(), re.M | re.I)
        if found:
            return float(found.group(1)) + 273.15
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    raise NoiseError("no .temp in the corner's includes and no SIGNOFF_TEMP")


def kick_shifts(reference, kicked, period, kicks):
    """Phase shift (rad) each kick caused and its phase in the cycle (rad, zero at the kicked
    node's rising mid-level crossing), from the edges of all twelve nodes in the next cycle."""
    time, columns, level = reference
    time_kicked, columns_kicked = kicked
    edges = np.array(sorted(edge for column in columns[:12] for rising in (True, False)
                            for edge in measure.crossings(time, column, level, rising)))
    edges_kicked = np.array(sorted(edge for column in columns_kicked[:12] for rising in (True, False)
                                   for edge in measure.crossings(time_kicked, column, level, rising)))
    starts = np.array(measure.crossings(time, columns[0], level, True))
    delays, phases = [0.0], []
    for index, kick in enumerate(kicks):
        middle = kick + KICK_EDGE + KICK_FLAT / 2
        before = starts[starts <= middle]
        if not before.size:
            raise NoiseError(f"kick {index} comes before the first edge")
        phases.append(2.0 * math.pi * (middle - before[-1]) / period)
        end = kicks[index + 1] if index + 1 < len(kicks) else kick + KICK_CYCLES * period
        low, high = kick + period, end - 0.02 * period
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size < 12:
            raise NoiseError(f"kick {index}: {inside.size} edges after it, the ring did not run")
        matched = [edges_kicked[np.argmin(np.abs(edges_kicked - edge))] - edge for edge in inside]
        delays.append(float(np.mean(matched)))
    return np.array(phases), -2.0 * math.pi * np.diff(delays) / period, np.array(delays[:-1])


def node_capacitance(reference, kicked, kicks, delays):
    """Median of charge over the voltage step each kick leaves on the kicked node, against the
    reference run moved by the delay that the kicks before it had built up."""
    time, columns = reference
    time_kicked, columns_kicked = kicked
    steps = []
    for kick, delay in zip(kicks, delays):
        end = kick + 2 * KICK_EDGE + KICK_FLAT
        steps.append(np.interp(end, time_kicked, columns_kicked[0]) - np.interp(end - delay, time, columns[0]))
    steps = np.array(steps)
    if np.any(steps <= 0):
        raise NoiseError("a kick did not raise the kicked node; the kick missed the ring")
    return float(np.median(KICK_CHARGE / steps))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# estimate

def kick_times(period, first=None):
    """Kick times (s) that step once across the cycle of a ring of the given period (s), from first
    (one period after the settling time by default)."""
    if first is None:
        first = SETTLE_NS * 1e-9 + period
    return [first + index * (KICK_CYCLES + 1.0 / KICKS) * period for index in range(KICKS)]


def ring_measurement(includes, vdd, folder, band, control, planned=None):
    """ISF, node charge and device noise of the ring at one corner, from its own runs. The run
    ring_reference must have been made in its own folder under folder, and with planned (the kick
    times of a ring_kicked run made beside it) that run too."""
    time, columns = measure.read_table(os.path.join(folder, "ring_reference", "ring_reference.dat"), 17)
    level = vdd / 2.0
    starts = np.array(measure.crossings(time, columns[0], level, True))
    settled = starts[starts > SETTLE_NS * 1e-9]
    if settled.size < 10:
        raise NoiseError(f"{settled.size} ring cycles after settling, the ring did not run")
    period = float(np.mean(np.diff(settled)))
    kicks, planned = choose_kicks(planned, settled[0], period)
    if kicks[-1] + KICK_CYCLES * period > time[-1]:
        raise NoiseError("ring period too long for the run's length")
    tail = np.array(time) > settled[-4]
    last = settled[-2]
    points = np.arange(FROZEN_POINTS) * 2.0 * math.pi / FROZEN_POINTS
    moments = [[float(np.interp(last + point / (2 * math.pi) * period, time, column)) for column in columns[:12]]
               for point in points]
    bias = tuple(float(np.mean(np.array(columns[index])[tail])) for index in (13, 14, 15))

    # frozen and vbn step runs side by side, with the kicked run when its planned kicks missed
    decks = {"ring_frozen": frozen_deck(includes, vdd, band, control, bias, moments, "frozen"),
             "ring_biased": frozen_deck(includes, vdd, band, control, None, moments, "biased")}
    if planned is None:
        decks["ring_kicked"] = ring_deck(includes, vdd, band, control, time[-1], kicks, "ring_kicked")
    for index, level_vbn in enumerate((bias[0], bias[0] + BIAS_STEP)):
        name = f"ring_vbn{index}"
        decks[name] = ring_deck(includes, vdd, band, control, BIAS_RUN_NS * 1e-9, [], name, level_vbn)
    logs = dict(zip(decks, spice.run_together([(os.path.join(folder, name), name, deck)
                                               for name, deck in decks.items()])))

    time_kicked, columns_kicked = measure.read_table(os.path.join(folder, "ring_kicked", "ring_kicked.dat"), 17)
    phases, shifts, delays = kick_shifts((time, columns, level), (time_kicked, columns_kicked), period, kicks)
    capacitance = node_capacitance((time, columns), (time_kicked, columns_kicked), kicks, delays)
    node = np.array(columns[0])[tail]
    q_max = capacitance * (node.max() - node.min()) / 2.0
    grid, gamma, gamma_rms, gamma_dc = sensitivity(phases, shifts, KICK_CHARGE, q_max)

    currents = [float(value) for value in re.findall(r"^i\(vh000\)\s*=\s*(\S+)", logs["ring_frozen"], re.M)]
    spectra = {}
    for name in ("frozen", "biased"):
        rows = [read_spectrum(os.path.join(folder, "ring_" + name, f"{name}{index:02d}.dat"))
                for index in range(FROZEN_POINTS)]
        frequencies = rows[0][0]
        spectra[name] = np.array([row[1] for row in rows])
    offset = np.append(offsets(), frequencies[-1])
    node, harmonics = node_weights(grid, gamma, points, frequencies, spectra["frozen"], offset)
    # the bias cell's share comes on every node at once, so the twelve nodes add in amplitude
    shared = np.maximum(spectra["biased"] - spectra["frozen"], 0.0)
    bias_node = node_weights(grid, gamma, points, frequencies, shared, offset)[0]
    nodes = len(ANGLES)

    # check the amplitude sum against the frequency step for a step of vbn in two short transients
    if len(currents) != 2 * FROZEN_POINTS:
        raise NoiseError(f"ring_frozen: {len(currents)} node currents, expected {2 * FROZEN_POINTS}")
    step = np.interp(grid, points, np.array(currents[1::2]) - np.array(currents[0::2]), period=2.0 * math.pi)
    predicted = nodes * float(np.mean(gamma * step)) / (2.0 * math.pi * q_max)
    rates = []
    for index in range(2):
        name = f"ring_vbn{index}"
        time_step, columns_step = measure.read_table(os.path.join(folder, name, name + ".dat"), 17)
        rising = np.array(measure.crossings(time_step, columns_step[0], level, True))
        rising = rising[rising > SETTLE_NS * 1e-9]
        if rising.size < 5:
            raise NoiseError(f"{name}: {rising.size} ring cycles, the ring did not run")
        rates.append(1.0 / float(np.mean(np.diff(rising))))
    measured = rates[1] - rates[0]
    if measured == 0 or abs(predicted / measured - 1.0) > BIAS_AGREEMENT:
        raise NoiseError(f"ISF predicts {predicted:.4g} Hz for a {BIAS_STEP * 1e3:g} mV step of vbn, "
                         f"the transient gives {measured:.4g} Hz")

    ph0 = np.array(columns[12])
    slopes = np.abs(np.gradient(ph0, time))[tail]
    power = vdd * -float(np.mean(np.array(columns[16])[tail]))
    return {"period": period, "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "q_max": q_max,
            "capacitance": capacitance, "own": nodes * (node[:-1] + harmonics), "bias": nodes ** 2 * bias_node[:-1],
            "own_white": nodes * (node[-1] + harmonics), "bias_white": nodes ** 2 * bias_node[-1],
            "slew": float(slopes.max()), "power": power, "grid": grid, "gamma": gamma,
            "phases": phases, "shifts": shifts, "vbn_step_predicted": predicted * 3.0,
            "vbn_step_measured": measured * 3.0}


def planned_period(kicks):
    return (kicks[1] - kicks[0]) / (KICK_CYCLES + 1.0 / KICKS)


def choose_kicks(planned, first_edge, period):
    """The planned kicks while their period lies within KICK_PLAN_TOLERANCE of the measured one, else
    kicks stepped from the first settled edge; returns the kicks and the planned ones that stand."""
    if planned is not None and abs(planned_period(planned) / period - 1.0) <= KICK_PLAN_TOLERANCE:
        return list(planned), planned
    return kick_times(period, first_edge), None


def pump_code(icp):
    return min(PUMP_CODE_MAX, max(0, round(icp / UNIT_AMPS) - PUMP_FLOOR_UNITS))


def pump_measurement(folder, log, code, icp):
    found = re.search(r"i\(vh\)\s*=\s*(\S+)", log)
    if not found:
        raise NoiseError("pump_noise: no up current in the log")
    current = abs(float(found.group(1)))
    if current < 0.3 * icp:
        raise NoiseError(f"pump_noise: up current {current:.3g} A against {icp:.3g} A asked")
    frequencies, density = read_spectrum(os.path.join(folder, "pump.dat"))
    return {"code": code, "current": current, "spectrum": (frequencies, density * icp / current)}


def estimate(includes, vdd, folder, loop):
    """Jitter estimate (ps rms, 10 kHz to 100 MHz at the output) of the locked loop at one corner,
    with the ring's phase noise at 1 MHz, its figure of merit, its flicker corner and each source's
    share. loop holds icp, r1, c1, c2, r3, c3, kvco (Hz/V), divide and reference in SI units, and
    may hold band and vctrl for the ring's runs, and frequency (the fitted output frequency there,
    Hz) to run the kicked ring beside the reference run."""
    missing = [key for key in PLAN if key not in loop]
    if missing:
        raise NoiseError("loop lacks " + " ".join(missing))
    os.makedirs(folder, exist_ok=True)
    spent = cpu_seconds()
    temperature = temperature_of(includes)
    control = loop.get("vctrl", CONTROL)
    band = loop.get("band", BAND)
    code = pump_code(loop["icp"])
    stop = (SETTLE_NS + KICK_CYCLES * (KICKS + 1) * LONGEST_PERIOD_NS) * 1e-9
    jobs = [(os.path.join(folder, "pump_noise"), "pump_noise", pump_deck(includes, vdd, code, control)),
            (os.path.join(folder, "ring_reference"), "ring_reference",
             ring_deck(includes, vdd, band, control, stop, [], "ring_reference"))]
    planned = None
    if loop.get("frequency"):
        planned = kick_times(3.0 / loop["frequency"])
        if planned[-1] + KICK_CYCLES * 3.0 / loop["frequency"] > stop:
            planned = None
    if planned is not None:
        jobs.append((os.path.join(folder, "ring_kicked"), "ring_kicked",
                     ring_deck(includes, vdd, band, control, stop, planned, "ring_kicked")))
    logs = spice.run_together(jobs)
    pump = pump_measurement(jobs[0][0], logs[0], code, loop["icp"])
    ring = ring_measurement(includes, vdd, folder, band, control, planned)

    carrier = 3.0 / ring["period"]
    output = loop["reference"] * loop["divide"]
    frequencies = offsets()
    to_output = 20.0 * math.log10(output * ring["period"])
    own = ring_phase_noise(frequencies, ring["own"], ring["q_max"]) + to_output
    bias = ring_phase_noise(frequencies, ring["bias"], ring["q_max"]) + to_output
    free = ring_phase_noise(frequencies, ring["own"] + ring["bias"], ring["q_max"]) + to_output
    at_1mhz = float(np.interp(6.0, np.log10(frequencies), free)) - to_output + 20.0 * math.log10(3.0)
    own_at_1mhz = float(np.interp(6.0, np.log10(frequencies), own)) - to_output + 20.0 * math.log10(3.0)
    divider_edge = edge_jitter(ring["slew"], DIVIDER_GATES, temperature)
    buffer_edge = edge_jitter(ring["slew"], BUFFER_GATES, temperature)
    spectra = sources_at_output(frequencies, loop, own, bias, pump["spectrum"], temperature, divider_edge,
                                buffer_edge)
    shares = {name: jitter(frequencies, spectrum, output) * 1e12 for name, spectrum in spectra.items()}
    total = 10.0 * np.log10(sum(10.0 ** (spectrum / 10.0) for spectrum in spectra.values()))
    return {
        "jitter_ps": jitter(frequencies, total, output) * 1e12,
        "sources_ps": shares,
        "ring_phase_noise_dbc_1mhz": at_1mhz,
        "ring_frequency_hz": carrier,
        "fom_db": figure_of_merit(at_1mhz, carrier, 1e6, ring["power"]),
        "fom_own_db": figure_of_merit(own_at_1mhz, carrier, 1e6, ring["power"]),
        "flicker_corner_hz": flicker_corner(frequencies, ring["own"] + ring["bias"],
                                            ring["own_white"] + ring["bias_white"]),
        "flicker_corner_own_hz": flicker_corner(frequencies, ring["own"], ring["own_white"]),
        "gamma_rms": ring["gamma_rms"], "gamma_dc": ring["gamma_dc"], "q_max_c": ring["q_max"],
        "node_capacitance_f": ring["capacitance"], "power_mw": ring["power"] * 1e3,
        "vbn_gain_isf_hz_per_v": ring["vbn_step_predicted"] / BIAS_STEP,
        "vbn_gain_transient_hz_per_v": ring["vbn_step_measured"] / BIAS_STEP,
        "pump_code": pump["code"], "pump_current_a": pump["current"],
        "divider_edge_s": divider_edge, "buffer_edge_s": buffer_edge,
        "frequencies": frequencies, "spectra": spectra, "free_ring": free, "total": total,
        "cpu_s": cpu_seconds() - spent,
    }


# by hand

def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=80)
    for corner, result in results.items():
        axes.semilogx(result["frequencies"], result["total"], label=f"total, {corner}", linewidth=2)
    corner, result = next(iter(results.items()))
    for name in SOURCES:
        axes.semilogx(result["frequencies"], result["spectra"][name], "--", label=f"{name}, {corner}")
    axes.semilogx(result["frequencies"], result["free_ring"], ":", color="grey", label=f"free-running ring, {corner}")
    axes.set_xlabel("offset from the 1.0 GHz output (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -40)
    axes.set_title("Estimate, locked at 1.0 GHz with N = 20: schematic ring, model loop", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="jitter estimate at one or more corners")
    parser.add_argument("corners", nargs="*", default=["typ_1p20V_25C"])
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "noise"))
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "plots", "phase_noise_by_source.png"))
    arguments = parser.parse_args()
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import corner_header

    results = {}
    for corner in arguments.corners:
        folder = os.path.join(arguments.folder, corner)
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "header.sp")
        with open(header, "w") as handle:
            handle.write(corner_header.header(corner))
        vdd = float(re.search(r"^\.param vdd=(\S+)", corner_header.header(corner), re.M).group(1))
        loop = dict(PLAN, band=BANDS.get(corner, BAND))
        result = estimate(f".include {header}\n", vdd, folder, loop)
        results[corner] = result
        with open(os.path.join(folder, "noise.json"), "w") as handle:
            json.dump({key: value.tolist() if isinstance(value, np.ndarray) else
                       {name: np.asarray(item).tolist() for name, item in value.items()} if isinstance(value, dict)
                       else value for key, value in result.items()}, handle)
        print(f"corner = {corner}")
        for key, value in result.items():
            if isinstance(value, float):
                print(f"{key} = {value:.6g}")
        for name, value in result["sources_ps"].items():
            print(f"jitter_{name}_ps = {value:.4g}")
    os.makedirs(os.path.dirname(arguments.plot), exist_ok=True)
    plot(results, arguments.plot)


if __name__ == "__main__":
    main()
