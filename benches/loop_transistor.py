#!/usr/bin/env python3
"""The whole transistor IP at N = 20 from preset release until lock, outside CI."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import calibration  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import phase_step  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

# 150 cycles would take about 75 CPU minutes on the whole IP, so the run is cut to 80 cycles, which
# still hold the R1 C1 tail at typical and the 20 cycles that lock_error_ns reads.
CYCLES = int(os.environ.get("LOOP_TRANSISTOR_CYCLES", "80"))
OPTIONS = "klu"
SAVE = ["v(ref_clk)", "v(fb_clk)", "v(xip.vctrl)", "v(hi)", "v(lo)"]


def held_state(vdd, tap):
    volts = loop.TAP_SHARES[tap] * vdd
    return {node: volts for node in ("vctrl", "vp", "xlf.zero", "xlf.r1_1", "xlf.r1_2", "xlf.r1_3")}


def read_run(folder, vdd, release_ns):
    time, columns = measure.read_table(os.path.join(folder, "loop.dat"), len(SAVE))
    reference = [edge for edge in measure.crossings(time, columns[0], vdd / 2) if edge > release_ns * 1e-9]
    if len(reference) != CYCLES + 1:
        raise measure.MeasureError(f"{len(reference)} reference edges, expected {CYCLES + 1}")
    feedback = measure.crossings(time, columns[1], vdd / 2)
    errors = measure.edge_errors(reference, feedback)
    return {
        "initial": errors[0],
        "settle": phase_step.settle_time(reference, errors, loop.LOCK_NS * 1e-9),
        "lock": measure.lock_error(reference, feedback, loop.HOLD_CYCLES),
        "static": sum(errors[-loop.HOLD_CYCLES:]) / loop.HOLD_CYCLES,
        "vctrl": columns[2][-1],
        "hi": columns[3][-1] > vdd / 2,
        "lo": columns[4][-1] > vdd / 2,
        "errors": errors,
    }


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    loads = oscillator.input_loads(env["SIGNOFF_NETLIST"])
    print("note: every figure comes from the whole IP (spice/anitri.sp) with the extracted oscillator core and "
          f"the other blocks as schematics, started at preset release, {CYCLES} reference cycles")

    # start band and pump code as the loop bench finds them
    probe = os.path.join(folder, "start_probe")
    spice.run(probe, "start_probe", loop.probe_deck(includes, vdd, loads))
    guess = loop.start_guess(probe, vdd)
    band, control, kvco, start_hz = loop.start_point(includes, vdd, os.path.join(folder, "start_bands"), guess,
                                                     loads)
    code = calibration.pump_code(kvco, vdd, loop.DIVIDE, loop.CROSSOVER_HZ)
    print(f"start_band = {band}")
    print(f"start_freq_ghz = {start_hz / 1e9:.5f}")
    print(f"pump_code = {code}")
    fitted = loop.cpu_minutes()

    # pre-run with preset held, for the feedback edge that the reference leads
    state = held_state(vdd, loop.PRESET_TAP)
    deck = loop.loop_deck(includes, vdd, band, code, [], 1e6, loop.PRERUN_NS, ["v(fb_clk)"], state,
                          options=OPTIONS)
    edges, _, _ = loop.first_edges(os.path.join(folder, "prerun"), "loop_prerun", deck, 0, vdd, loop.STARTED_NS)
    prerun = loop.cpu_minutes()

    period_ns = 1e9 / loop.REFERENCE_HZ
    first_ns = edges[0] * 1e9 - loop.PHASE_ERROR_NS
    release_ns = first_ns - 5.0
    reference_ns = [first_ns + index * period_ns for index in range(CYCLES + 1)]
    stop_ns = reference_ns[-1] + 3.0
    place = os.path.join(folder, "lock")
    deck = loop.loop_deck(includes, vdd, band, code, reference_ns, release_ns, stop_ns, SAVE, state,
                          options=OPTIONS)
    spice.run(place, "loop", deck)
    found = read_run(place, vdd, release_ns)

    print(f"cycles = {CYCLES}")
    print(f"initial_error_ns = {found['initial'] * 1e9:.4f}")
    if found["settle"] is not None:
        print(f"settle_ns = {found['settle'] * 1e9:.1f}")
    print(f"lock_error_ns = {found['lock'] * 1e9:.4f}")
    print(f"static_error_ns = {found['static'] * 1e9:.4f}")
    print(f"vctrl_end_v = {found['vctrl']:.4f}")
    print(f"comparator_hi = {int(found['hi'])}")
    print(f"comparator_lo = {int(found['lo'])}")
    for index, error in enumerate(found["errors"]):
        print(f"error{index}_ns = {error * 1e9:.4f}")
    print(f"fit_cpu_min = {fitted:.2f}")
    print(f"prerun_cpu_min = {prerun - fitted:.2f}")
    print(f"lock_cpu_min = {loop.cpu_minutes() - prerun:.2f}")
    print(f"loop_transistor_cpu_min = {loop.cpu_minutes():.2f}")
    if found["settle"] is None:
        raise measure.MeasureError("the edge error is still outside 0.5 ns at the end of the run")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"loop_transistor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
