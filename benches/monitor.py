#!/usr/bin/env python3
"""Frequency monitor readings through the transistor prescaler, with the counter co-simulated in Icarus."""
import math
import os
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import monitor_reading  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

REFERENCE_HZ = 50e6
# both ratios exact, and one offset each way
INPUTS = [(16, 0.0), (16, -0.02), (20, 0.0), (20, 0.02)]
SOURCES = ["benches/monitor_harness.sv", "rtl/frequency_monitor.sv", "rtl/sync2.sv", "rtl/reset_sync.sv"]
# The reset must span the first reference edge, because the counter's flops are cleared only by a
# falling reset or a clock edge inside it. Released at 2 ns, the heartbeat stayed unknown and the
# watchdog flagged a lost reference.
RELEASE_NS = 20.0
# The first reading is printed at 1425 to 1445 ns: the 64-cycle window opens on the third reference
# edge after the release, and the count crosses back through two synchronisers. A run that ends before
# it has no reading and fails.
STOP_NS = 1460.0
MONITOR_MODE = 1
EDGE_PS = 40.0
# The monitor counts edges and reads no crossing time, so 25 steps a cycle serve. At 0.80 GHz and
# typical this gave the same count and a cycle count one higher (1025 against 1024.0 exact) in 11 % less
# CPU time than 50.
STEPS_PER_CYCLE = 25
# The dummy divider stage's clocked gates are replaced by one pmos and one nmos with their channels on
# the rails, at this share of the stage's clocked widths. At 0.80 GHz and typical the share put ph90's
# crossings within 0.1 ps of the whole stage's on average (the whole widths made them 1.6 ps late), and
# the stage's flip-flops took a third of the deck's time.
REPLICA_SHARE = 5 / 6


def compile_harness(folder):
    root = os.environ.get("ROOT", spice.ROOT)
    paths = [os.path.join(root, source) for source in SOURCES]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        raise spice.SpiceError("missing Verilog source " + " ".join(missing))
    result = subprocess.run(["iverilog", "-g2012", "-s", "monitor_harness", "-o", "monitor.vvp"] + paths,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SpiceError("iverilog: " + (result.stdout + result.stderr).strip())


def label(divide, offset):
    name = {0.0: "exact", 0.02: "high", -0.02: "low"}[offset]
    return f"{divide}_{name}"


def deck(includes, vdd, divide, offset, cuts):
    """cuts holds the input cells of the output buffer and of the logic's clock input."""
    input_hz = divide * REFERENCE_HZ * (1 + offset)
    period_ps = 1e12 / input_hz
    reference_ps = 1e12 / REFERENCE_HZ
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * input_hz * EDGE_PS * 1e-12)
    bits = [(divide >> bit) & 1 for bit in range(4, -1, -1)]
    select = [(MONITOR_MODE >> bit) & 1 for bit in (1, 0)]
    lines = [
        f"monitor at N = {divide}, input {1 + offset:.2f} x {divide} x 50 MHz",
        includes.rstrip(),
    ]
    lines += cuts
    lines += [
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        "",
        # The edges are tanh-shaped, 40 ps from 10 to 90 % as the 50 ps ramps of a pulse source,
        # because every corner of a pulse is a breakpoint and cuts the time step, four times a cycle.
        "* oscillator phase: swing amplifier fed from a 500 ohm source",
        f"bclk clock_source 0 v = {vdd / 2}*(1+tanh({sharpness:.4f}*sin(2*pi*{input_hz:.6e}*(time-325p))))",
        "rclk clock_source comb90 500",
        "xamp comb90 ph90 vdd 0 swing_amplifier",
        "",
        "* loads on the phase, cut to their input cells",
        "xbuf ph90 vdd 0 output_buffer_first_stage",
        "xdummy ph90 vdd 0 div23_tspc_gates",
        "xwire_core ph90 0 cparasitic c=8f",
        "xwire_vco ph90 0 cparasitic c=5f",
        "",
        "* prescaler and the logic's clock input",
        "xpre ph90 mon_clk mon_state1 mon_state2 mon_state3 vdd 0 prescaler",
        "xwire_mon mon_clk 0 cparasitic c=10f",
        "xwire_state1 mon_state1 0 cparasitic c=10f",
        "xwire_state2 mon_state2 0 cparasitic c=10f",
        "xwire_state3 mon_state3 0 cparasitic c=10f",
        "xclock_input mon_clk vdrv 0 sg13g2_buf_1_first_stage",
        "",
        "* reference, read only by the counter",
        f"vref ref_clk 0 pulse(0 {vdd} 5n 50p 50p {reference_ps / 2 - 50:.3f}p {reference_ps:.3f}p)",
        "",
        "* logic controls",
        f"vrst rst_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.05}n {vdd})",
        f"vstart start 0 {vdd}",
        f"vws1 ws1 0 {select[0] * vdd}",
        f"vws0 ws0 0 {select[1] * vdd}",
    ]
    lines += [f"vd{4 - index} d{4 - index} 0 {bit * vdd}" for index, bit in enumerate(bits)]
    analog = "ref_clk mon_clk mon_state3 mon_state2 mon_state1 rst_n start ws1 ws0 d4 d3 d2 d1 d0"
    digital = " ".join(name + "_d" for name in analog.split())
    lines += [
        "",
        "* counter in Icarus",
        f"abridge [{analog}] [{digital}] threshold",
        f".model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f"acounter [{digital}] [count_valid count_flag] counter",
        '.model counter d_cosim simulation="ivlng" sim_args=["monitor.vvp"]',
        "",
        ".control",
        # XSPICE drops trtol to 1 for the whole circuit when any A device is present, which
        # makes the run half as long again; keep the default of the other benches
        "set xtrtol=7",
        f"tran 10p {STOP_NS}n 0 {period_ps / STEPS_PER_CYCLE:.3f}p uic",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    compile_harness(folder)
    cuts = (oscillator.first_stage(env["SIGNOFF_NETLIST"], "output_buffer", "in")
            + oscillator.gate_replica(env["SIGNOFF_NETLIST"], "div23_tspc", "fin", REPLICA_SHARE)
            + oscillator.first_stage(os.path.join(folder, "standard_cells.spice"), "sg13g2_buf_1", "A"))

    # the four cases side by side, each in its own folder
    # d_cosim hung with the harness named by an absolute path, so each folder gets its own copy
    jobs = []
    for divide, offset in INPUTS:
        name = "monitor_" + label(divide, offset)
        place = os.path.join(folder, name)
        os.makedirs(place, exist_ok=True)
        shutil.copy(os.path.join(folder, "monitor.vvp"), place)
        jobs.append((place, name, deck(includes, vdd, divide, offset, cuts)))
    logs = spice.run_together(jobs)

    readings = {}
    cycles = {}
    for (divide, offset), log in zip(INPUTS, logs):
        count, flag, cycles[(divide, offset)] = monitor_reading.first_window(log, divide)
        readings[(divide, offset)] = (count, flag)
        print(f"count_{label(divide, offset)} = {count}")
        print(f"flag_{label(divide, offset)} = {flag}")
        print(f"cycles_{label(divide, offset)} = {cycles[(divide, offset)]}")

    count_error, offset_flag, false_flag = monitor_reading.figures(readings)
    print(f"count_error = {count_error}")
    print(f"offset_flag = {offset_flag}")
    print(f"false_flag = {false_flag}")
    # oscillator cycles over the same window, from the prescaler's state, against the input's exact count
    print(f"cycle_error = {monitor_reading.cycle_error(cycles):.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"monitor_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, monitor_reading.ReadingError, OSError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
