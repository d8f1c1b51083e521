#!/usr/bin/env python3
"""Whole transistor loop at one corner: find the start band, then lock from a 2 ns phase error at N = 20."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import calibration  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 1.0e9
REFERENCE_HZ = 50e6
DIVIDE = 20
PHASE_ERROR_NS = 2.0
HOLD_CYCLES = 20
RUN_CYCLES = 36
LOCK_NS = 0.5
CROSSOVER_HZ = 2.2e6
PRESET_TAP = 1


def code_sources(prefix, value, width, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}" for bit in range(width)]


def start_point(includes, vdd, folder):
    """Band whose mid-window frequency is nearest the target, the control voltage for the target
    in it and the local oscillator gain there."""
    low, mid, high = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    probe = [16, 48]
    spice.run(folder, "start_probe", oscillator.deck(includes, vdd, probe, [mid, mid]))
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(probe))
    period = [1 / value for value in found]
    slope = (period[1] - period[0]) / (probe[1] - probe[0])
    guess = round(probe[0] + (1 / TARGET_HZ - period[0]) / slope)
    guess = min(max(guess, 1), 62)

    # frequencies from the ring's own phases, because the output chain cannot follow the fastest bands
    # at the slow corner, and the first segment only lets the ring settle
    bands = [guess, guess - 1, guess, guess + 1, guess, guess]
    controls = [mid, mid, mid, mid, low, high]
    spice.run(folder, "start_bands", oscillator.deck(includes, vdd, bands, controls))
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(bands))[1:]
    best = min(range(3), key=lambda index: abs(found[index] - TARGET_HZ))
    tuning = [(low, found[3]), (mid, found[1]), (high, found[4])]
    if best == 1:
        control, gain = calibration.control_for(tuning, TARGET_HZ)
    else:
        control, gain = mid, (found[4] - found[3]) / (high - low)
    return guess - 1 + best, control, gain, found[best]


def loop_deck(includes, vdd, band, gain, reference_delay_ns, release_ns, stop_ns, with_reference, save):
    period_ns = 1e9 / REFERENCE_HZ
    lines = ["anitri loop at N = 20", includes.rstrip(), f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}"]
    if with_reference:
        lines.append(f"vrefsrc refsrc 0 pulse(0 {vdd} {reference_delay_ns:.4f}n 50p 50p "
                     f"{period_ns / 2 - 0.05:.4f}n {period_ns:.4f}n)")
    else:
        lines.append("vrefsrc refsrc 0 0")
    lines += [
        "xrefdrv ref_clk refsrc vdrv 0 sg13g2_buf_4",
        f"vpresrc presrc 0 pwl(0 {vdd} {release_ns:.4f}n {vdd} {release_ns + 0.05:.4f}n 0)",
        "xpredrv preset presrc vdrv 0 sg13g2_buf_2",
    ]
    lines += code_sources("b", band, 6, vdd)
    lines += code_sources("g", gain, 5, vdd)
    lines += code_sources("preset_tap", PRESET_TAP, 2, vdd)
    lines += code_sources("p", DIVIDE - 16, 4, vdd)
    lines += [
        "xip ref_clk b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 g4 p0 p1 p2 p3 preset preset_tap0 preset_tap1 "
        "clk0 clk90 clk180 clk270 fb_clk mon_clk hi lo narrow wide vdd 0 anitri",
        "cl0 clk0 0 200f",
        "cl90 clk90 0 200f",
        "cl180 clk180 0 200f",
        "cl270 clk270 0 200f",
        "xmon mon_q mon_qn mon_clk mon_qn vdrv vdrv 0 sg13g2_dfrbp_1",
        oscillator.start_line("xip.xvco", vdd),
        ".option rshunt=1e9",
        ".control",
        "save " + " ".join(save),
        f"tran 10p {stop_ns:.4f}n 0 20p",
        "wrdata loop.dat " + " ".join(save),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)

    band, control, kvco, start_hz = start_point(includes, vdd, folder)
    code = calibration.pump_code(kvco, vdd, DIVIDE, CROSSOVER_HZ)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {control:.4f}")
    print(f"start_freq_ghz = {start_hz / 1e9:.5f}")
    print(f"start_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"pump_code = {code}")

    period_ns = 1e9 / REFERENCE_HZ
    spice.run(folder, "loop_prerun", loop_deck(includes, vdd, band, code, 0, 1e6, 70.0, False, ["v(fb_clk)"]))
    time, (feedback,) = measure.read_table(os.path.join(folder, "loop.dat"), 1)
    edges = [edge for edge in measure.crossings(time, feedback, vdd / 2) if edge > 45e-9]
    if not edges:
        raise measure.MeasureError("no feedback edge in the pre-run")
    first_ns = edges[0] * 1e9 - PHASE_ERROR_NS
    delay_ns = first_ns % period_ns
    release_ns = first_ns - 5.0
    stop_ns = first_ns + RUN_CYCLES * period_ns + 5.0

    save = ["v(ref_clk)", "v(fb_clk)", "i(vdd)", "v(xip.vctrl)", "v(hi)", "v(lo)", "v(narrow)", "v(wide)"]
    spice.run(folder, "loop", loop_deck(includes, vdd, band, code, delay_ns, release_ns, stop_ns, True, save))
    time, columns = measure.read_table(os.path.join(folder, "loop.dat"), len(save))
    reference = [edge for edge in measure.crossings(time, columns[0], vdd / 2) if edge > first_ns * 1e-9 - 1e-9]
    feedback = measure.crossings(time, columns[1], vdd / 2)
    errors = measure.edge_errors(reference, feedback)
    print(f"initial_error_ns = {errors[0] * 1e9:.4f}")
    settle = None
    for index in range(len(errors)):
        if all(abs(error) < LOCK_NS * 1e-9 for error in errors[index:]):
            settle = (reference[index] - reference[0]) * 1e9
            break
    if settle is not None:
        print(f"lock_settle_ns = {settle:.1f}")
    lock = measure.lock_error(reference, feedback, HOLD_CYCLES)
    print(f"lock_error_ns = {lock * 1e9:.4f}")
    window = reference[-HOLD_CYCLES - 1], reference[-1]
    power = -measure.mean_power(time, columns[2], vdd, window[0], window[1])
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"vctrl_end_v = {columns[3][-1]:.4f}")
    print(f"comparator_hi = {1 if columns[4][-1] > vdd / 2 else 0}")
    print(f"comparator_lo = {1 if columns[5][-1] > vdd / 2 else 0}")
    print(f"narrow_end = {1 if columns[6][-1] > vdd / 2 else 0}")
    print(f"wide_end = {1 if columns[7][-1] > vdd / 2 else 0}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
