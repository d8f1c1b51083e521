#!/usr/bin/env python3
"""A band step of the locked loop at N = 20, set off by the window comparator as the die drifts, with the
drift tracker co-simulated in Icarus."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import band_step  # noqa: E402
import calibration  # noqa: E402
import lock_transient  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import phase_step  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

SOURCES = ["benches/step_harness.sv", "rtl/drift_tracker.sv", "rtl/sync2.sv"]
FIT_SHARES = (0.3, 0.5, 0.7)
RELOCK_PCT = 0.5

# The loop starts locked 15 mV above the low comparator's threshold, and the oscillator's drift then
# carries the locked vctrl to 15 mV below it. The ramp is far faster than any die heats, and the loop
# lags it by about 0.2 ns when the comparator fires; at 30 mV either side over 0.6 us it lagged by 0.5 ns.
START_ABOVE_V = 0.015
END_BELOW_V = 0.015
HOLD_NS = 100.0
RAMP_NS = 800.0
STOP_NS = 2700.0
RESET_NS = 30.0
STEP_PS = 200


def compile_harness(folder, band, code):
    paths = [os.path.join(spice.ROOT, source) for source in SOURCES]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        raise spice.SpiceError("missing Verilog source " + " ".join(missing))
    os.makedirs(folder, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", "step_harness", f"-Pstep_harness.START_BAND={band}",
                             f"-Pstep_harness.START_CODE={code}", "-o", "step.vvp"] + paths, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SpiceError("iverilog: " + (result.stdout + result.stderr).strip())


def band_controls(vdd):
    return [share * vdd for share in FIT_SHARES]


def fit_deck(includes, vdd, band, loads):
    """The start band and the band above it at the window's low end, centre and high end, each band led
    in by one segment that is not read."""
    controls = band_controls(vdd)
    bands = [band] * 4 + [band + 1] * 4
    sequence = [controls[0]] + controls + [controls[-1]] + controls
    return oscillator.deck(includes, vdd, bands, sequence, title="oscillator fit either side of the band step",
                           loads=loads, options=loop.SOLVER)


def fit_bands(folder, vdd):
    """Quadratic fits of both bands, and the control load from the start band's ramps."""
    controls = band_controls(vdd)
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, 8)
    tables = [list(zip(controls, found[1:4])), list(zip(controls, found[5:8]))]
    begin = oscillator.starts(8)
    ramps = [(begin[index] * 1e-9, controls[index - 2], controls[index - 1]) for index in (2, 3)]
    return tables, phase_step.control_load(time, columns[5], ramps, loop.LOAD_WINDOW_NS * 1e-9)


def polynomial(fit):
    a, b, c = fit
    return f"({a:.9e}+{b:.9e}*v(vctrl)+{c:.9e}*v(vctrl)*v(vctrl))"


def value(fit, volts):
    a, b, c = fit
    return a + b * volts + c * volts * volts


# d_cosim takes a vector port most significant bit first
GAIN_PINS = " ".join(f"g{bit}" for bit in reversed(range(5)))
GAIN_DIGITAL = " ".join(f"g{bit}_d" for bit in reversed(range(5)))

SAVE = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(hi)", "v(lo)", "v(stepped_up)", "v(stepped_down)",
        "v(frequency_error)"]


def step_deck(includes, vdd, code, fits, drift, load, delay, edges_ns, state, step_ps):
    """fits are the quadratics of the start band and the band above, drift the oscillator's fractional
    offset at the start and at the end of the ramp, state the filter's start."""
    nominal = loop.DIVIDE * loop.REFERENCE_HZ
    lines = ["anitri band step at N = 20 with a behavioural oscillator and divider", includes.rstrip()]
    # the pump code comes from the harness, which adds the tracker's shift
    lines += [line for line in loop.drive_lines(vdd, edges_ns, 1.0, code, tap=0)
              if not re.match(r"vg\d g\d 0 ", line)]
    lines += loop.loop_blocks()

    # behavioural oscillator of two bands and divider, as in the loop bench's settling run
    frequency = (f"({polynomial(fits[0])}*(1-v(stepped_up))+{polynomial(fits[1])}*v(stepped_up))"
                 f"*(1+v(drift_offset))")
    lines += [
        f"cload vctrl 0 {load:.4e}",
        f"vdrift drift_offset 0 pwl(0 {drift[0]:.6e} {HOLD_NS}n {drift[0]:.6e} {HOLD_NS + RAMP_NS}n {drift[1]:.6e})",
        f"bdrift 0 drift i = 1e-9*({frequency}-{nominal:.6e})",
        "cdrift drift 0 1n",
        f"bfrequency frequency_error 0 v = 100*({frequency}/{nominal:.6e}-1)",
        f"bdivide fb_raw 0 v = {vdd / 2}*(1+tanh({loop.EDGE_SHARPNESS}*sin(2*pi*({nominal:.6e}*(time-{delay:.4e})"
        f"+v(drift))/{loop.DIVIDE})))",
        "xfbdrv fb_clk fb_raw vdrv 0 sg13g2_buf_4",
        ".ic v(drift)=0 " + " ".join(f"v({node})={volts:.5f}" for node, volts in state.items()),
    ]

    # drift tracker in Icarus
    analog = "ref_clk rst_n hi lo"
    digital = " ".join(name + "_d" for name in analog.split())
    lines += [
        f"vrst rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {vdd})",
        f"abridge [{analog}] [{digital}] threshold",
        f".model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "atracker [" + digital + "] [stepped_up_d stepped_down_d " + GAIN_DIGITAL + "] tracker",
        '.model tracker d_cosim simulation="ivlng" sim_args=["step.vvp"]',
        "abank [stepped_up_d stepped_down_d] [stepped_up stepped_down] bank",
        ".model bank dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p",
        "again [" + GAIN_DIGITAL + "] [" + GAIN_PINS + "] gain",
        f".model gain dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        ".option rshunt=1e9 " + loop.SOLVER,
        ".control",
        # XSPICE drops trtol to 1 for the whole circuit. It is kept there, because at the other benches' 7
        # the steps crossed the feedback edge at the 200 ps ceiling and the edges fell on the step grid.
        "save " + " ".join(SAVE),
        f"tran 10p {STOP_NS:.4f}n 0 {step_ps}p",
        "wrdata step.dat " + " ".join(SAVE),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_step(folder, deck_for):
    """The step run at 200 ps steps, or at 50 ps when it stops on a time step too small."""
    for step_ps in (STEP_PS, STEP_PS // 4):
        try:
            return spice.run(folder, "step", deck_for(step_ps)), step_ps
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step_ps != STEP_PS:
                raise
            print(f"note: step run did not finish at {step_ps} ps steps, run again at {step_ps // 4} ps",
                  file=sys.stderr)
    raise spice.SpiceError("step run did not finish")


def logged_steps(log):
    return re.findall(r"band_step\s+(up|down) from band (\d+) at ([0-9.]+) ns", log)


def code_shifts(log):
    """Pump code shifts that the drift tracker logged, in order."""
    return [int(value) for value in re.findall(r"code_shift\s+(-?\d+) at [0-9.]+ ns", log)]


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    loads = oscillator.input_loads(env["SIGNOFF_NETLIST"])
    print("note: relock_us, peak_error_ns and slip come from the settling-run method (schematic PFD, pump, "
          "filter, window comparators and bias, behavioural oscillator of the two bands either side of the "
          f"step and divider, fitted at {env['SIGNOFF_CORNER']}), with the drift tracker RTL co-simulated in "
          "Icarus; the whole transistor IP, at about 1.7 CPU seconds a nanosecond, would need about "
          f"{STOP_NS * 1.7 / 60:.0f} CPU minutes for the run")

    # start band, divider and comparator thresholds side by side
    bench = loop.model_bench()
    first = loop.side_by_side(folder, {"start_probe": loop.probe_deck(includes, vdd, loads),
                                       "divider": loop.divider_deck(includes, vdd),
                                       "comparator": bench.comparator_deck(includes, vdd)})
    window = bench.comparator_read(first["comparator"][0], first["comparator"][1], vdd)
    band = loop.start_guess(first["start_probe"][0], vdd)
    divider_delay, buffer_delay, divided = loop.fit_divider(first["divider"][0], vdd)
    if any(count != loop.DIVIDE for count in divided):
        raise measure.MeasureError(f"the divider alone counted {divided}, not {loop.DIVIDE}")

    place = os.path.join(folder, "band_fit")
    spice.run(place, "band_fit", fit_deck(includes, vdd, band, loads))
    tables, load = fit_bands(place, vdd)
    fits = [phase_step.quadratic(table) for table in tables]
    for index, table in enumerate(tables):
        for (volts, hertz), share in zip(table, FIT_SHARES):
            print(f"fit_band{index}_{int(share * 10)}_ghz = {hertz / 1e9:.5f}")
    low, high = FIT_SHARES[0] * vdd, FIT_SHARES[-1] * vdd
    gain = (value(fits[0], high) - value(fits[0], low)) / (high - low)
    code = calibration.pump_code(gain, vdd, loop.DIVIDE, loop.CROSSOVER_HZ)
    step_pct = 100 * (1 - value(fits[1], low) / value(fits[0], low))

    nominal = loop.DIVIDE * loop.REFERENCE_HZ
    start_v, end_v = window["window_low"] + START_ABOVE_V, window["window_low"] - END_BELOW_V
    drift = (nominal / value(fits[0], start_v) - 1, nominal / value(fits[0], end_v) - 1)
    print(f"start_band = {band}")
    print(f"pump_code = {code}")
    print(f"band_step_pct = {step_pct:.3f}")
    print(f"fit_kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"fit_control_load_pf = {load * 1e12:.4f}")
    print(f"comparator_low_v = {window['window_low']:.4f}")
    print(f"start_vctrl_v = {start_v:.4f}")
    print(f"drift_start_pct = {drift[0] * 100:.4f}")
    print(f"drift_end_pct = {drift[1] * 100:.4f}")
    fitted_cpu = loop.cpu_minutes()
    print(f"fit_cpu_min = {fitted_cpu:.2f}")

    # the loop starts locked at start_v, with each reference edge on the feedback edge of a drift of zero
    period_ns = 1e9 / loop.REFERENCE_HZ
    count = int(STOP_NS // period_ns)
    edges_ns = [divider_delay * 1e9 + index * period_ns for index in range(1, count)]
    state = {"vctrl": start_v, "vp": start_v, "xlf.zero": start_v, "xlf.r1_1": start_v, "xlf.r1_2": start_v,
             "xlf.r1_3": start_v}
    place = os.path.join(folder, "step")
    compile_harness(place, band, code)

    log, step_ps = run_step(place, lambda step_ps: step_deck(includes, vdd, code, fits, drift, load,
                                                             divider_delay - buffer_delay, edges_ns, state, step_ps))
    print(f"step_step_ps = {step_ps}")

    time, columns = measure.read_table(os.path.join(place, "step.dat"), len(SAVE))
    reference, control, hi, lo, up, down, error_pct = (columns[0], columns[2], columns[3], columns[4], columns[5],
                                                       columns[6], columns[7])
    reference = [edge for edge in measure.crossings(time, reference, vdd / 2) if edge > RESET_NS * 1e-9]
    feedback = measure.crossings(time, columns[1], vdd / 2)
    errors = measure.edge_errors(reference, feedback)
    wrong = []
    if max(down) > 0.5:
        wrong.append("the bank stepped down")
    if max(hi) > vdd / 2:
        wrong.append("the high comparator fired")
    fired = [edge for edge in measure.crossings(time, lo, vdd / 2) if edge > 0]
    if not fired:
        wrong.append("the low comparator never fired")
    elif fired[0] < HOLD_NS * 1e-9:
        wrong.append(f"the low comparator fired at {fired[0] * 1e9:.1f} ns, before the drift began")
    if wrong:
        raise measure.MeasureError("; ".join(wrong))
    stepped = band_step.step_time(time, up)
    steps = logged_steps(log)
    if len(steps) != 1 or steps[0][:2] != ("up", str(band)):
        raise measure.MeasureError(f"the drift tracker logged {steps or 'no step'}, not one step up from band {band}")
    shifts = code_shifts(log)
    if not shifts:
        raise measure.MeasureError("the harness logged no pump code, so the tracker was never loaded")
    threshold = lock_transient.sample(time, control, fired[:1])[0]
    before = [abs(error) for edge, error in zip(reference, errors) if HOLD_NS * 1e-9 < edge < stepped]

    print(f"code_shift = {shifts[-1]}")
    print(f"comparator_fired_us = {fired[0] * 1e6:.4f}")
    print(f"comparator_fired_vctrl_v = {threshold:.4f}")
    print(f"band_stepped_us = {stepped * 1e6:.4f}")
    print(f"drift_error_ns = {max(before) * 1e9:.4f}")
    print(f"peak_error_ns = {band_step.peak_error(reference, errors, stepped) * 1e9:.4f}")
    print(f"slip = {int(band_step.slipped(reference, feedback))}")
    print(f"vctrl_end_v = {control[-1]:.4f}")
    print(f"end_error_ns = {errors[-1] * 1e9:.4f}")
    print(f"relock_us = {band_step.relock_time(time, error_pct, stepped, RELOCK_PCT) * 1e6:.4f}")
    print(f"step_run_cpu_min = {loop.cpu_minutes() - fitted_cpu:.2f}")
    print(f"step_cpu_min = {loop.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
