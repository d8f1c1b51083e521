#!/usr/bin/env python3
"""Oscillator start-up from a supply ramp, through the bias cell's own start branch and bypass timer."""
import os
import re
import resource
import statistics
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import ring_start  # noqa: E402
import spice  # noqa: E402

RAMP_US = 1.0
BAND = 32
PAST_OPENING_US = 0.1
LONGEST_US = 10.0
MAX_STEP_PS = 1000
HYSTERESIS_V = 0.05
REFERENCE_CYCLES = 20
PERIOD_TOLERANCE = 0.01
SWING_TOLERANCE = 0.05
AFTER_OPENING_CYCLES = 20

PROBES = ["v(xvco.ring000)", "v(xvco.ring180)", "v(xvco.ring030)", "v(xvco.ring210)", "v(xbias.timer)",
          "v(vbn)", "v(vbn_ring)", "v(vdd)"]


def deck(includes, vdd):
    half = vdd / 2
    lines = [
        "oscillator start-up from a supply ramp",
        includes.rstrip(),
        "",
        "* supply and centre tap ramp together",
        f"vsupply vdd 0 pwl(0 0 {RAMP_US}u {vdd})",
        f"vctrl vctrl 0 pwl(0 0 {RAMP_US}u {half})",
        "",
        "xbias vbn vbn_ring vbp vvar_low vvar_high vdd 0 bias",
        "",
        "* band code from kit buffers on the ramping supply",
        *[f"xd{bit} b{bit} {'vdd' if BAND >> bit & 1 else '0'} vdd 0 sg13g2_buf_2" for bit in range(6)],
        "",
        "xvco vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high ph0 ph90 ph180 ph270 vdd 0 vco",
        "",
        "* output buffers into their pads' load",
        "xbuf0 ph0 clk0 vdd 0 output_buffer",
        "xbuf90 ph90 clk90 vdd 0 output_buffer",
        "xbuf180 ph180 clk180 vdd 0 output_buffer",
        "xbuf270 ph270 clk270 vdd 0 output_buffer",
        "cl0 clk0 0 200f",
        "cl90 clk90 0 200f",
        "cl180 clk180 0 200f",
        "cl270 clk270 0 200f",
        "",
        "* divider at N = 20 and prescaler, with their dummies",
        "xdiv ph0 0 0 vdd 0 fb vdd 0 divider",
        "xdivd90 ph90 0 0 dd90 dm90 vdd 0 div23_tspc",
        "xdivd180 ph180 0 0 dd180 dm180 vdd 0 div23_tspc",
        "xdivd270 ph270 0 0 dd270 dm270 vdd 0 div23_tspc",
        "xpre ph90 mon vdd 0 prescaler",
        "xpred0 ph0 pd0 vdd 0 prescaler",
        "xpred180 ph180 pd180 vdd 0 prescaler",
        "xpred270 ph270 pd270 vdd 0 prescaler",
        "xwph0 ph0 0 cparasitic c=8f",
        "xwph90 ph90 0 cparasitic c=8f",
        "xwph180 ph180 0 cparasitic c=8f",
        "xwph270 ph270 0 cparasitic c=8f",
        "",
        ".option method=trap xmu=0.4",
        ".control",
        "save " + " ".join(PROBES),
        "",
        "* timer lifted with the supply",
        f"stop when time > {(RAMP_US + 0.5) * 1e-6:g}",
        f"tran 20p {LONGEST_US}u 0 {MAX_STEP_PS}p uic",
        f"if v(xbias.timer)[length(time)-1] < {half:.4f}",
        "  echo error: bypass timer not lifted by the supply",
        "end",
        "",
        "* run on past the bypass opening",
        "delete all",
        f"stop when v(xbias.timer) < {half:.4f}",
        "resume",
        "let opened = time[length(time)-1]",
        f"let later = opened + {PAST_OPENING_US}u",
        "delete all",
        "stop when time > $&later",
        "resume",
        "wrdata startup.dat " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text):
    """Run the deck; the breakpoints' interruptions are expected, any other problem raises."""
    spice.prepare(folder)
    with open(os.path.join(folder, "startup.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "startup.log"), "w") as handle:
        handle.write(log)
    expected = re.compile(r"^\s*(tran )?simulation interrupted\s*$|condition met|pause requested", re.I)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*error|interrupted|aborted|timestep too small|singular matrix|"
                             r"meas\w*.*failed|no such vector", line, re.I) and not expected.search(line)]
    if result.returncode != 0 or problems:
        raise spice.SpiceError(f"startup: ngspice exit {result.returncode}: " + "; ".join(problems[:5]))


def figures(time, columns, vdd):
    ring000, ring180, ring030, ring210, timer = columns[:5]
    ramp_end = RAMP_US * 1e-6
    ring_a = [first - second for first, second in zip(ring000, ring180)]
    ring_b = [first - second for first, second in zip(ring030, ring210)]

    opened = ring_start.falling_time(time, timer, vdd / 2, after=ramp_end)
    if time[-1] < opened + 0.5 * PAST_OPENING_US * 1e-6:
        raise measure.MeasureError("the run ended too soon after the bypass opened")

    # settling against the cycles just before the opening
    edges_a = ring_start.rising_edges(time, ring_a, HYSTERESIS_V)
    edges_b = ring_start.rising_edges(time, ring_b, HYSTERESIS_V)
    found = ring_start.cycles(time, ring_a, edges_a)
    settled, period, swing = ring_start.settling(found, opened, REFERENCE_CYCLES, PERIOD_TOLERANCE,
                                                 SWING_TOLERANCE)

    # mode from settling to the end of the run
    lags = ring_start.lags(edges_a, edges_b, settled, time[-1])

    # cycles after the opening against the final ones
    after = [cycle for cycle in found if cycle[0] >= opened]
    holding = [cycle for cycle in after if abs(cycle[1] / period - 1) <= PERIOD_TOLERANCE
               and abs(cycle[2] / swing - 1) <= SWING_TOLERANCE]
    step = 0.0
    if after:
        step = 100 * (period / statistics.median(cycle[1] for cycle in after) - 1)

    return [
        ("startup_us", (settled - ramp_end) * 1e6),
        ("mode_deg", ring_start.worst_lag(lags)),
        ("mode_cycles", len(lags)),
        ("bypass_open_us", opened * 1e6),
        ("cycles_after_bypass", len(after)),
        ("runs_through_bypass", 1 if len(after) >= AFTER_OPENING_CYCLES and len(holding) == len(after) else 0),
        ("bypass_step_pct", step),
        ("output_ghz", 3e-9 / period),
        ("ring_swing_v", swing),
    ]


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    spice.cleanup(folder, "startup.dat")
    run(folder, deck(spice.includes(env), vdd))
    time, columns = measure.read_table(os.path.join(folder, "startup.dat"), len(PROBES))
    lines = [f"{name} = {value:.5g}" for name, value in figures(time, columns, vdd)]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"startup_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
