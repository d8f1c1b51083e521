#!/usr/bin/env python3
"""Oscillator start-up from a 1 us supply ramp, in three runs that need nothing from each other and run
side by side.

ramp: the bias cell, the band code from kit buffers and the oscillator with its swing amplifiers cut
before their output stage, from 0 V with no kick. The bias starts through its own start branch, the
logic's bias_hold (high from its reset, from a kit buffer here) and the timer's bypass hold the tails on
the ring diode, and the run ends 0.8 us after the ramp. It gives the time to
steady oscillation and the coupled mode. It ends 1.2 us or more before the timer opens the bypass, so
it shows nothing of the opening, and its last cycles are final only as far as the bias stays put.

opening: the bias cell alone, with the ring tails' own devices on vbn_ring and the hold as in the ramp
run, from the same ramp to 0.1 us after the timer node falls through half the supply. It gives the time
of the opening and how far vbn_ring moves from the end of the ramp run to past the opening. It has no
ring in it.

gain: the oscillator at its operating point, with vbn_ring stepped by 2 mV on the tails' gates and
back. It gives the ring's frequency change per volt on its tail bias and shows the ring running
through a step of its tail bias, cycle by cycle, in its mode.

The ring sees the bias cell through vbn_ring alone (vvar_low and vvar_high carry no current), and it
follows a change there within a few cycles, while the opening takes microseconds. The frequency step at
the opening and the drift after the ramp run are therefore the opening run's moves of vbn_ring times
the gain run's gain. A drift beyond the period tolerance fails the bench, because the ramp run's final
cycles would then not be the final oscillation.
"""
import os
import re
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import ring_start  # noqa: E402
import spice  # noqa: E402

RAMP_US = 1.0
BAND = 32
RING_STOP_US = RAMP_US + 0.8
PAST_OPENING_US = 0.1
LONGEST_US = 10.0
HYSTERESIS_V = 0.05
REFERENCE_CYCLES = 20
PERIOD_TOLERANCE = 0.01
SWING_TOLERANCE = 0.05

# KLU gives a quarter less CPU time on these decks
RING_OPTIONS = "method=trap xmu=0.4 klu"
RING_MAX_STEP_PS = 1000

# tails' drains at a quarter of the supply, near the ring's mean tail node
TAIL_SHARE = 0.25
TAIL_STAGES = 6
OPENING_MAX_STEP_NS = 5
OPENING_LEAD_US = 1.0

# The tail bias steps up and back, and the gain is read against the mean of the periods before and
# after, because the ring still drifts by about 0.1 % a cycle for some 20 ns after its start.
STEP_MV = 2.0
GAIN_LEAD_NS = 16.0
GAIN_WINDOW_NS = 16.0
GAIN_SETTLE_NS = 5.0

RING_PROBES = ["v(xvco.xcore.ring000)", "v(xvco.xcore.ring180)", "v(xvco.xcore.ring030)", "v(xvco.xcore.ring210)", "v(xbias.timer)",
               "v(vbn)", "v(vbn_ring)", "v(vdd)"]
OPENING_PROBES = ["v(xbias.timer)", "v(vbn)", "v(vbn_ring)", "v(vdd)"]
GAIN_PROBES = RING_PROBES[:4]


def oscillator_cut(netlist):
    """The vco level with each swing amplifier cut before its output stage. The combiners and the
    amplifiers' first two stages keep the load that the ring drives, and the output stages, buffers,
    dividers and prescalers behind them are left out."""
    level = os.path.join(spice.ROOT, "spice", "vco.sp")
    return ring_start.without_output(netlist) + ring_start.cut_level(level, "vco", netlist)


def tail_lines(netlist):
    """The six ring tails' own transistors on vbn_ring, drains on the node tail."""
    with open(netlist) as handle:
        drawn = re.search(r"^\.subckt\s+oscillator_core\s", handle.read(), re.I | re.M)
    if drawn:
        lines = ring_start.tail_cell(netlist, "oscillator_core", tails=TAIL_STAGES)
        return lines + ["xtails tail vbn_ring 0 oscillator_core_tail"]
    lines = ring_start.tail_cell(netlist)
    return lines + [f"xtail{stage} tail vbn_ring 0 ring_stage_tail" for stage in range(TAIL_STAGES)]


def band_lines():
    return [f"xd{bit} b{bit} {'vdd' if BAND >> bit & 1 else '0'} vdd 0 sg13g2_buf_2" for bit in range(6)]


def ramp_deck(includes, vdd, cut):
    half = vdd / 2
    lines = [
        "oscillator start-up from a supply ramp",
        includes.rstrip(),
        f"vsupply vdd 0 pwl(0 0 {RAMP_US}u {vdd})",
        f"vctrl vctrl 0 pwl(0 0 {RAMP_US}u {half})",
        "xhold hold vdd vdd 0 sg13g2_buf_1",
        "xbias vbn vbn_ring vbp vvar_low vvar_high hold vdd 0 bias",
        *band_lines(),
        "xvco vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high 0 0 0 0 vdd 0 vco_cut",
        *cut,
        f".option {RING_OPTIONS}",
        ".control",
        "save " + " ".join(RING_PROBES),
        f"tran 20p {RING_STOP_US}u 0 {RING_MAX_STEP_PS}p uic",
        "wrdata ramp.dat " + " ".join(RING_PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def opening_deck(includes, vdd, tails):
    half = vdd / 2
    lines = [
        "bias cell with the ring tails across the bypass opening",
        includes.rstrip(),
        f"vsupply vdd 0 pwl(0 0 {RAMP_US}u {vdd})",
        f"vtail tail 0 pwl(0 0 {RAMP_US}u {TAIL_SHARE * vdd:.4f})",
        "xhold hold vdd vdd 0 sg13g2_buf_1",
        "xbias vbn vbn_ring vbp vvar_low vvar_high hold vdd 0 bias",
        *tails,
        ".option method=trap",
        ".control",
        "save " + " ".join(OPENING_PROBES),
        f"stop when time > {(RAMP_US + 0.5) * 1e-6:g}",
        f"tran 1n {LONGEST_US}u 0 {OPENING_MAX_STEP_NS}n uic",
        f"if v(xbias.timer)[length(time)-1] < {half:.4f}",
        "  echo error: bypass timer not lifted by the supply",
        "end",
        "delete all",
        f"stop when v(xbias.timer) < {half:.4f}",
        "resume",
        "let opened = time[length(time)-1]",
        f"let later = opened + {PAST_OPENING_US}u",
        "delete all",
        "stop when time > $&later",
        "resume",
        "wrdata opening.dat " + " ".join(OPENING_PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gain_windows():
    """Read windows in ns: before the step up, on the step, after the step back."""
    up = GAIN_LEAD_NS + GAIN_WINDOW_NS
    down = up + GAIN_SETTLE_NS + GAIN_WINDOW_NS
    back = down + GAIN_SETTLE_NS
    return [(GAIN_LEAD_NS, up), (up + GAIN_SETTLE_NS, down), (back, back + GAIN_WINDOW_NS)]


def gain_deck(includes, vdd, cut):
    (_, up), (_, down), (_, stop) = gain_windows()
    step = STEP_MV * 1e-3
    lines = [
        "oscillator with a step on its tail bias",
        includes.rstrip(),
        f"vsupply vdd 0 {vdd}",
        f"vctrl vctrl 0 {vdd / 2}",
        "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias",
        f"vstep tails vbn_ring pwl(0 0 {up}n 0 {up + 0.5}n {step} {down}n {step} {down + 0.5}n 0)",
        *band_lines(),
        "xvco vctrl b0 b1 b2 b3 b4 b5 tails vvar_low vvar_high 0 0 0 0 vdd 0 vco_cut",
        *cut,
        oscillator.start_line("xvco.xcore", vdd),
        ".option method=trap xmu=0.4 klu",
        ".control",
        "save " + " ".join(GAIN_PROBES),
        f"tran 10p {stop}n 0 40p",
        "wrdata gain.dat " + " ".join(GAIN_PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def differences(columns):
    ring_a = [first - second for first, second in zip(columns[0], columns[1])]
    ring_b = [first - second for first, second in zip(columns[2], columns[3])]
    return ring_a, ring_b


def ramp_cycles(time, columns):
    """Edges of both rings and the cycles of ring a, from the ramp run's table."""
    if time[-1] < RING_STOP_US * 1e-6 * 0.999:
        raise measure.MeasureError(f"the ramp run ended at {time[-1] * 1e6:.3f} us")
    ring_a, ring_b = differences(columns)
    edges_a = ring_start.rising_edges(time, ring_a, HYSTERESIS_V)
    edges_b = ring_start.rising_edges(time, ring_b, HYSTERESIS_V)
    return edges_a, edges_b, ring_start.cycles(time, ring_a, edges_a)


def reference_start(found, end):
    """Start of the first of the last REFERENCE_CYCLES whole cycles before end."""
    kept = [cycle for cycle in found if cycle[0] + cycle[1] <= end]
    if len(kept) < REFERENCE_CYCLES:
        raise measure.MeasureError(f"{len(kept)} whole cycles in the ramp run, need {REFERENCE_CYCLES}")
    return kept[-REFERENCE_CYCLES][0]


def ramp_figures(edges_a, edges_b, found, end, drift=0.0):
    """Start-up time after the ramp, final period and swing, the worst lag and its count. The run's last
    cycles stand for the final ones, and drift (a fraction) is how far the ring still moves after them,
    so the settling is judged within the period tolerance less the drift."""
    if abs(drift) >= PERIOD_TOLERANCE:
        raise measure.MeasureError(f"the ring drifts by {100 * drift:.2f} % after the ramp run's last cycles, "
                                   "beyond its period tolerance, so they are not final")
    settled, period, swing = ring_start.settling(found, end, REFERENCE_CYCLES, PERIOD_TOLERANCE - abs(drift),
                                                 SWING_TOLERANCE)
    lags = ring_start.lags(edges_a, edges_b, settled, end)
    return {"startup_us": (settled - RAMP_US * 1e-6) * 1e6, "period": period, "swing": swing,
            "mode_deg": ring_start.worst_lag(lags), "mode_cycles": len(lags)}


def opening_figures(time, columns, vdd, reference):
    """Opening time, vbn_ring's largest move from `reference` (the start of the ramp run's last cycles,
    seconds) to the end of the run and its step from OPENING_LEAD_US before the opening to the end, in
    volts."""
    timer, vbn_ring = columns[0], columns[2]
    opened = ring_start.falling_time(time, timer, vdd / 2, after=RAMP_US * 1e-6)
    if time[-1] < opened + 0.5 * PAST_OPENING_US * 1e-6:
        raise measure.MeasureError("the opening run ended too soon after the bypass opened")
    if opened - OPENING_LEAD_US * 1e-6 < reference:
        raise measure.MeasureError(f"the bypass opened at {opened * 1e6:.3f} us, less than {OPENING_LEAD_US} us "
                                   "after the ramp run's last cycles began")
    start = ring_start.value_at(time, vbn_ring, reference)
    moves = [value - start for moment, value in zip(time, vbn_ring) if moment >= reference]
    drift = max(moves, key=abs)
    step = vbn_ring[-1] - ring_start.value_at(time, vbn_ring, opened - OPENING_LEAD_US * 1e-6)
    return {"opened": opened, "drift": drift, "step": step}


def mean_period(edges, begin, end):
    chosen = [edge for edge in edges if begin <= edge <= end]
    if len(chosen) < 3:
        raise measure.MeasureError(f"{len(chosen)} ring edges from {begin * 1e9:.1f} to {end * 1e9:.1f} ns, "
                                   "need 3")
    return (chosen[-1] - chosen[0]) / (len(chosen) - 1)


def gain_figures(time, columns):
    """Relative frequency change per volt on the tail bias, the cycles from the first window on that keep
    neither period, and the worst lag over them."""
    windows = [(begin * 1e-9, end * 1e-9) for begin, end in gain_windows()]
    ring_a, ring_b = differences(columns)
    edges_a = ring_start.rising_edges(time, ring_a, HYSTERESIS_V)
    edges_b = ring_start.rising_edges(time, ring_b, HYSTERESIS_V)
    before, stepped, after = [mean_period(edges_a, *window) for window in windows]
    base = (before + after) / 2
    gain = (base / stepped - 1) / (STEP_MV * 1e-3)
    low = min(base, stepped) * (1 - PERIOD_TOLERANCE)
    high = max(base, stepped) * (1 + PERIOD_TOLERANCE)
    crossing = [edge for edge in edges_a if windows[0][0] <= edge <= windows[-1][1]]
    odd = sum(1 for first, second in zip(crossing, crossing[1:]) if not low <= second - first <= high)
    lags = ring_start.lags(edges_a, edges_b, windows[0][0], windows[-1][1])
    return {"gain_per_v": gain, "odd_cycles": odd, "mode_deg": ring_start.worst_lag(lags)}


def figures(ramp_table, opening_table, gain_table, vdd):
    """The bench's figures from the three runs' tables, each (time, columns)."""
    time, columns = ramp_table
    edges_a, edges_b, found = ramp_cycles(time, columns)
    reference = reference_start(found, time[-1])
    gain = gain_figures(*gain_table)
    opening = opening_figures(*opening_table, vdd, reference)
    drift = gain["gain_per_v"] * opening["drift"]
    ramp = ramp_figures(edges_a, edges_b, found, time[-1], drift)
    match = columns[6][-1] - ring_start.value_at(opening_table[0], opening_table[1][2], time[-1])
    return [
        ("startup_us", ramp["startup_us"]),
        ("mode_deg", ramp["mode_deg"]),
        ("mode_cycles", ramp["mode_cycles"]),
        ("output_ghz", 3e-9 / ramp["period"]),
        ("ring_swing_v", ramp["swing"]),
        ("bypass_open_us", opening["opened"] * 1e6),
        ("bias_match_mv", match * 1e3),
        ("bias_drift_mv", opening["drift"] * 1e3),
        ("bias_drift_pct", 100 * drift),
        ("bypass_step_mv", opening["step"] * 1e3),
        ("bypass_step_pct", 100 * gain["gain_per_v"] * opening["step"]),
        ("tail_gain_pct_per_mv", 0.1 * gain["gain_per_v"]),
        ("step_odd_cycles", gain["odd_cycles"]),
        ("step_mode_deg", gain["mode_deg"]),
    ]


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    cut = oscillator_cut(env["SIGNOFF_NETLIST"])
    tails = tail_lines(env["SIGNOFF_NETLIST"])

    # three runs side by side
    runs = {name: os.path.join(folder, name) for name in ("ramp", "opening", "gain")}
    for name, place in runs.items():
        spice.cleanup(place, name + ".dat")
    spice.run_together([
        (runs["ramp"], "ramp", ramp_deck(includes, vdd, cut)),
        (runs["opening"], "opening", opening_deck(includes, vdd, tails)),
        (runs["gain"], "gain", gain_deck(includes, vdd, cut)),
    ], expected=ring_start.STOPS)

    tables = [measure.read_table(os.path.join(runs[name], name + ".dat"), len(probes))
              for name, probes in (("ramp", RING_PROBES), ("opening", OPENING_PROBES), ("gain", GAIN_PROBES))]
    lines = [f"{name} = {value:.5g}" for name, value in figures(*tables, vdd)]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"startup_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
