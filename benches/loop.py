#!/usr/bin/env python3
"""Closed loop at N = 20 by the two-run method, and a linear model of it on a phase step."""
import importlib.util
import os
import re
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import calibration  # noqa: E402
import lock_transient  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import phase_step  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 1.0e9
REFERENCE_HZ = 50e6
DIVIDE = 20
PHASE_ERROR_NS = 2.0
HOLD_CYCLES = 20
LOCK_NS = 0.5
CROSSOVER_HZ = 2.2e6
PRESET_TAP = 1
FIT_SHARES = (0.3, 0.5, 0.7)
TAP_SHARES = (0.3, 0.5, 0.7)
LOAD_WINDOW_NS = 6.0
SETTLE_CYCLES = 100
SETTLE_STEP_PS = 200
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP_PS = 20
STEP_EDGE = 3
STEP_NS = 0.5
PRERUN_NS = 70.0

# KLU on the oscillator decks, as the tune bench uses it. The divider fit, the settling run and the
# whole IP keep the default solver, because at slow KLU warned of a singular matrix in each.
SOLVER = "klu"

# The divider's first edges are read from 20 ns, once its start-up count has passed. Three feedback
# periods after that hold three edges whatever its start phase, so its delay and two counts.
DIVIDER_FROM_NS = 20.0
DIVIDER_EDGES = 3
DIVIDER_STOP_NS = DIVIDER_FROM_NS + DIVIDER_EDGES * 1e9 / REFERENCE_HZ + 1.0
DIVIDER_STEP_PS = 20
STARTED_NS = 45.0
EDGE_SHARPNESS = 120.0
WIRES = os.path.join(spice.ROOT, "spice", "anitri.sp")


# The kit cells that drive the IP sit on their own ideal supply, so that i(vdd) is the IP's alone.
# ngspice holds a source's branch current to reltol times that current, and idle cells draw only
# about 1 uA of trap ringing, so at a breakpoint the branch never converged and the whole IP stopped
# on a timestep too small at slow. The bleed keeps about 1 mA in the branch.
BLEED_OHM = 1.2e3


def driver_supply(vdd):
    return [f"vdrv vdrv 0 {vdd}", f"rbleed vdrv 0 {BLEED_OHM:.4g}"]


def code_sources(prefix, value, width, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}" for bit in range(width)]


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


PROBE_BANDS = (16, 48)


def probe_deck(includes, vdd, loads):
    return oscillator.deck(includes, vdd, list(PROBE_BANDS), [0.5 * vdd] * len(PROBE_BANDS), loads=loads,
                           options=SOLVER, outputs=oscillator.PHASES)


def start_guess(folder, vdd):
    """Band whose period, on the line through the probe bands, is the target's."""
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(PROBE_BANDS))
    period = [1 / value for value in found]
    slope = (period[1] - period[0]) / (PROBE_BANDS[1] - PROBE_BANDS[0])
    guess = round(PROBE_BANDS[0] + (1 / TARGET_HZ - period[0]) / slope)
    return min(max(guess, 1), 62)


def start_point(includes, vdd, folder, guess, loads):
    """Band whose mid-window frequency is nearest the target, the control voltage for the target
    in it and the local oscillator gain there."""
    low, mid, high = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd

    # frequencies from the ring's own phases, because the output chain cannot follow the fastest bands
    # at the slow corner, and the first segment only lets the ring settle
    bands = [guess, guess - 1, guess, guess + 1, guess, guess]
    controls = [mid, mid, mid, mid, low, high]
    spice.run(folder, "start_bands", oscillator.deck(includes, vdd, bands, controls, loads=loads, options=SOLVER,
                                                     outputs=oscillator.PHASES))
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(bands))[1:]
    best = min(range(3), key=lambda index: abs(found[index] - TARGET_HZ))
    tuning = [(low, found[3]), (mid, found[1]), (high, found[4])]
    if best == 1:
        control, gain = calibration.control_for(tuning, TARGET_HZ)
    else:
        control, gain = mid, (found[4] - found[3]) / (high - low)
    return guess - 1 + best, control, gain, found[best]


def model_bench():
    path = os.path.join(spice.ROOT, "benches", "model.py")
    specification = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def wire_loads(nets):
    """The estimated wire loads of spice/anitri.sp on the nets that a bench deck shares with it."""
    with open(WIRES) as handle:
        found = re.findall(r"^(x\S+)\s+(\S+)\s+vss\s+cparasitic\s+(c=\S+)", handle.read(), re.I | re.M)
    return [f"{name} {net} 0 cparasitic {value}" for name, net, value in found if net in nets]


def fit_controls(vdd, control):
    return [control] + [share * vdd for share in FIT_SHARES] + [control]


def fit_deck(includes, vdd, band, control, loads):
    controls = fit_controls(vdd, control)
    return oscillator.deck(includes, vdd, [band] * len(controls), controls, title="oscillator fit in the start band",
                           loads=loads, options=SOLVER, outputs=oscillator.PHASES)


def fit_oscillator(folder, vdd, control):
    """Frequency against vctrl in the start band, and the load that vctrl drives."""
    controls = fit_controls(vdd, control)
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(controls))[1:]
    table = sorted(zip(controls[1:], found))
    begin = oscillator.starts(len(controls))
    ramps = [(begin[index] * 1e-9, controls[index - 1], controls[index]) for index in range(1, len(controls))]
    return table, phase_step.control_load(time, columns[5], ramps, LOAD_WINDOW_NS * 1e-9)


def divider_deck(includes, vdd):
    """The feedback divider at N = 20, and a kit buffer behind an edge shaped like the behavioural
    divider's."""
    period_ns = 1e9 / TARGET_HZ
    lines = [
        "feedback divider at N = 20", includes.rstrip(),
        f"vdd vdd 0 {vdd}", *driver_supply(vdd),
        f"vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p {period_ns / 2 - 0.05:.4f}n {period_ns:.4f}n)",
        "xclkdrv fin clksrc vdrv 0 sg13g2_buf_4",
        "xwfin fin 0 cparasitic c=8f",
    ]
    lines += code_sources("p", DIVIDE - 16, 4, vdd)
    lines += [
        "xdiv fin p0 p1 p2 p3 fb vdd 0 divider",
        "xwfb fb 0 cparasitic c=10f",
        "xfbpfd 0 fb vdrv u ub d db n w vdd 0 pfd",

        # a kit buffer behind an edge shaped like the behavioural divider's, loaded like fb_clk
        f"bprobe probe_raw 0 v = {vdd / 2}*(1+tanh({EDGE_SHARPNESS}*sin(2*pi*time/20n)))",
        "xprobedrv probe_out probe_raw vdrv 0 sg13g2_buf_4",
        "xprobewire probe_out 0 cparasitic c=10f",
        "xprobepfd 0 probe_out vdrv pu pub pd pdb pn pw vdd 0 pfd",
        ".option rshunt=1e9",
    ]
    lines += control_lines(["v(fin)", "v(fb)", "v(probe_out)"], DIVIDER_STOP_NS, DIVIDER_STEP_PS, "divider")
    return "\n".join(lines) + "\n"


def fit_divider(folder, vdd):
    """Delay of the feedback divider from its input edge, its count, and the delay of the kit buffer
    that the behavioural divider drives fb_clk through."""
    time, (clock, divided, probe) = measure.read_table(os.path.join(folder, "divider.dat"), 3)
    output = measure.crossings(time, clock, vdd / 2)
    feedback = [edge for edge in measure.crossings(time, divided, vdd / 2) if edge > DIVIDER_FROM_NS * 1e-9]
    if len(feedback) < DIVIDER_EDGES:
        raise measure.MeasureError(f"{len(feedback)} divider edges after {DIVIDER_FROM_NS:.0f} ns, "
                                   f"fewer than {DIVIDER_EDGES}")
    delays = [edge - max(other for other in output if other <= edge) for edge in feedback]
    buffered = [edge - round(edge / 20e-9) * 20e-9 for edge in measure.crossings(time, probe, vdd / 2) if edge > 5e-9]
    if not buffered:
        raise measure.MeasureError("no edge from the buffer probe")
    return sum(delays) / len(delays), sum(buffered) / len(buffered), phase_step.counts(feedback, output)


def reference_line(vdd, edges_ns):
    """The reference source: a pulse on each listed rising edge, 50 ps edges, half a period high."""
    if not edges_ns:
        return "vrefsrc refsrc 0 0"
    half = 0.5e9 / REFERENCE_HZ
    steps = {round(later - earlier, 6) for earlier, later in zip(edges_ns, edges_ns[1:])}
    if len(steps) == 1:
        return (f"vrefsrc refsrc 0 pulse(0 {vdd} {edges_ns[0]:.4f}n 50p 50p {half - 0.05:.4f}n "
                f"{2 * half:.4f}n)")
    points = ["0 0"]
    for edge in edges_ns:
        points += [f"{edge:.4f}n 0", f"{edge + 0.05:.4f}n {vdd}", f"{edge + half:.4f}n {vdd}",
                   f"{edge + half + 0.05:.4f}n 0"]
    return f"vrefsrc refsrc 0 pwl({' '.join(points)})"


def drive_lines(vdd, edges_ns, release_ns, code, tap=PRESET_TAP):
    lines = [f"vdd vdd 0 {vdd}", *driver_supply(vdd), reference_line(vdd, edges_ns),
             "xrefdrv ref_clk refsrc vdrv 0 sg13g2_buf_4",
             f"vpresrc presrc 0 pwl(0 {vdd} {release_ns:.4f}n {vdd} {release_ns + 0.05:.4f}n 0)",
             "xpredrv preset presrc vdrv 0 sg13g2_buf_2"]
    lines += code_sources("g", code, 5, vdd)
    lines += code_sources("preset_tap", tap, 2, vdd)
    return lines


def control_lines(save, stop_ns, step_ps, name, options=""):
    return ([f".option {options}"] if options else []) + [
            ".control", "save " + " ".join(save), f"tran 10p {stop_ns:.4f}n 0 {step_ps}p",
            f"wrdata {name}.dat " + " ".join(save), ".endc", ".end"]


def loop_blocks():
    """The bias, PFD, pump, filter and window comparators of the IP, with their wire loads."""
    lines = [
        "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias",
        "xpfd ref_clk fb_clk preset up upb dn dnb narrow wide vdd 0 pfd",
        "xcp up upb dn dnb g0 g1 g2 g3 g4 preset preset_tap0 preset_tap1 vp vbn vbp vdd 0 charge_pump",
        "xlf vp vctrl 0 loop_filter",
        "xwin vctrl hi lo vbn vdd 0 window_comparator",
    ]
    return lines + wire_loads({"ref_clk", "fb_clk", "up", "upb", "dn", "dnb", "vp", "vctrl", "vbn", "vbp",
                               "vvar_low", "vvar_high"})


def settling_deck(includes, vdd, code, table, load, delay, edges_ns, release_ns, stop_ns, save,
                  step_ps=SETTLE_STEP_PS, options=""):
    nominal = DIVIDE * REFERENCE_HZ
    lines = ["anitri loop at N = 20 with a behavioural oscillator and divider", includes.rstrip()]
    lines += drive_lines(vdd, edges_ns, release_ns, code)
    lines += loop_blocks()

    # behavioural oscillator and divider
    # The phase is kept as its drift from 1.0 GHz, in cycles, because the whole phase would reach
    # thousands of volts and lose its fraction to the relative tolerance. The frequency is the
    # table's quadratic, because a pwl of the table stopped the run on a time step too small.
    a, b, c = phase_step.quadratic(table)
    lines += [
        f"cload vctrl 0 {load:.4e}",
        f"bdrift 0 drift i = 1e-9*({a - nominal:.6e}+{b:.6e}*v(vctrl)+{c:.6e}*v(vctrl)*v(vctrl))",
        "cdrift drift 0 1n",
        f"bdivide fb_raw 0 v = {vdd / 2}*(1+tanh({EDGE_SHARPNESS}*sin(2*pi*({nominal:.6e}*(time-{delay:.4e})"
        f"+v(drift))/{DIVIDE})))",
        "xfbdrv fb_clk fb_raw vdrv 0 sg13g2_buf_4",
        ".ic v(drift)=0",
        ".option rshunt=1e9",
    ]
    lines += control_lines(save, stop_ns, step_ps, "settle", options)
    return "\n".join(lines) + "\n"


def loop_deck(includes, vdd, band, code, edges_ns, release_ns, stop_ns, save, state, tap=PRESET_TAP,
              options="", step_ps=TRANSISTOR_STEP_PS):
    lines = ["anitri loop at N = 20", includes.rstrip()]
    lines += drive_lines(vdd, edges_ns, release_ns, code, tap)
    lines += code_sources("b", band, 6, vdd)
    lines += code_sources("p", DIVIDE - 16, 4, vdd)
    lines += [
        "xip ref_clk b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 g4 p0 p1 p2 p3 preset preset_tap0 preset_tap1 0 "
        "clk0 clk90 clk180 clk270 fb_clk mon_clk mon_state1 mon_state2 mon_state3 hi lo narrow wide vdd 0 anitri",
        "cl0 clk0 0 200f",
        "cl90 clk90 0 200f",
        "cl180 clk180 0 200f",
        "cl270 clk270 0 200f",
        "xmon mon_q mon_qn mon_clk mon_qn vdrv vdrv 0 sg13g2_dfrbp_1",
        oscillator.start_line("xip.xvco.xcore", vdd),
        ".ic " + " ".join(f"v(xip.{node})={volts:.5f}" for node, volts in state.items()),
        ".option rshunt=1e9",
    ]
    lines += control_lines(save, stop_ns, step_ps, "loop", options)
    return "\n".join(lines) + "\n"


def first_edges(folder, name, deck, column, vdd, after_ns):
    spice.run(folder, name, deck)
    time, columns = measure.read_table(os.path.join(folder, name.split("_")[0] + ".dat"), column + 1)
    edges = [edge for edge in measure.crossings(time, columns[column], vdd / 2) if edge > after_ns * 1e-9]
    if not edges:
        raise measure.MeasureError(f"{name}: no feedback edge after {after_ns} ns")
    return edges, time, columns


def offset_deck(includes, vdd, band, code, control):
    """The whole IP with preset held and the filter started at the start point."""
    state = {"vctrl": control, "vp": control, "xlf.zero": control, "xlf.r1_1": control, "xlf.r1_2": control,
             "xlf.r1_3": control}
    save = ["v(xip.ph0)", "v(xip.vctrl)", "v(fb_clk)"]
    return loop_deck(includes, vdd, band, code, [], 1e6, PRERUN_NS, save, state)


def loop_offset(folder, vdd, table):
    """Output frequency of the oscillator inside the transistor loop with preset held, over that of the
    table at the same vctrl, and the feedback edges once the IP has started."""
    time, (output, control_v, feedback) = measure.read_table(os.path.join(folder, "loop.dat"), 3)
    edges = [edge for edge in measure.crossings(time, output, vdd / 2) if edge > STARTED_NS * 1e-9]
    hertz = measure.frequency(edges)
    volts = phase_step.mean_between(time, control_v, edges[0], edges[-1])
    started = [edge for edge in measure.crossings(time, feedback, vdd / 2) if edge > STARTED_NS * 1e-9]
    if not started:
        raise measure.MeasureError(f"loop_offset: no feedback edge after {STARTED_NS} ns")
    return hertz / phase_step.table_value(table, volts), volts, hertz, started


def settling_run(includes, vdd, folder, code, table, load, delay):
    period_ns = 1e9 / REFERENCE_HZ
    save = ["v(fb_clk)"]
    deck = settling_deck(includes, vdd, code, table, load, delay, [], 1e6, PRERUN_NS, save)
    edges, _, _ = first_edges(folder, "settle_prerun", deck, 0, vdd, STARTED_NS)
    first_ns = edges[0] * 1e9 - PHASE_ERROR_NS
    release_ns = first_ns - 5.0
    reference_ns = [first_ns + index * period_ns for index in range(SETTLE_CYCLES + 1)]
    stop_ns = reference_ns[-1] + 5.0

    save = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(vp)", "v(xlf.zero)", "v(xlf.r1_1)", "v(xlf.r1_2)",
            "v(xlf.r1_3)", "v(hi)", "v(lo)"]
    # A run that stops on a time step too small is run once more at a quarter of the step, because
    # the slow corner once stopped so at 200 ps inside the reference buffer.
    for step_ps in (SETTLE_STEP_PS, SETTLE_STEP_PS // 4):
        deck = settling_deck(includes, vdd, code, table, load, delay, reference_ns, release_ns, stop_ns, save,
                             step_ps)
        try:
            spice.run(folder, "settle", deck)
            break
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step_ps != SETTLE_STEP_PS:
                raise
            # the note leaves out ngspice's words, which signoff reads as a failed run
            print(f"note: settling run did not finish at {step_ps} ps steps, run again at {step_ps // 4} ps",
                  file=sys.stderr)
    print(f"settle_step_ps = {step_ps}")
    time, columns = measure.read_table(os.path.join(folder, "settle.dat"), len(save))
    reference = [edge for edge in measure.crossings(time, columns[0], vdd / 2) if edge > release_ns * 1e-9]
    feedback = measure.crossings(time, columns[1], vdd / 2)
    errors = measure.edge_errors(reference, feedback)
    state = {"vctrl": columns[2][-1], "vp": columns[3][-1], "xlf.zero": columns[4][-1],
             "xlf.r1_1": columns[5][-1], "xlf.r1_2": columns[6][-1], "xlf.r1_3": columns[7][-1]}
    return {
        "initial": errors[0],
        "settle": phase_step.settle_time(reference, errors, LOCK_NS * 1e-9),
        "lock": measure.lock_error(reference, feedback, HOLD_CYCLES),
        "static": sum(errors[-HOLD_CYCLES:]) / HOLD_CYCLES,
        "state": state,
        "hi": columns[8][-1] > vdd / 2,
        "lo": columns[9][-1] > vdd / 2,
        "cycles": len(reference) - 1,
        "reference": reference,
        "errors": errors,
        "controls": lock_transient.sample(time, columns[2], reference),
    }


def preset_tap(vdd, vctrl):
    """The preset tap nearest the settled vctrl, so the release moves the loop least."""
    return min(range(3), key=lambda index: abs(TAP_SHARES[index] * vdd - vctrl))


TRANSISTOR_SAVE = ["v(ref_clk)", "v(fb_clk)", "i(vdd)", "v(xip.vctrl)", "v(xip.up)", "v(xip.ph0)", "v(hi)", "v(lo)"]


def transistor_deck(includes, vdd, band, code, state, static, edges, tap):
    """The whole IP started in lock, and its reference edges in ns; edges are the feedback edges of a
    run with the same preset held."""
    period_ns = 1e9 / REFERENCE_HZ

    # the reference edge sits where the settled loop holds it against the feedback edge
    first_ns = (edges[0] - static) * 1e9
    release_ns = first_ns - 5.0
    reference_ns = [first_ns + index * period_ns - (STEP_NS if index >= STEP_EDGE else 0.0)
                    for index in range(TRANSISTOR_CYCLES + 1)]
    stop_ns = reference_ns[-1] + 3.0
    deck = loop_deck(includes, vdd, band, code, reference_ns, release_ns, stop_ns, TRANSISTOR_SAVE, state, tap)
    return deck, release_ns


def transistor_read(folder, vdd, release_ns, tap):
    period_ns = 1e9 / REFERENCE_HZ
    time, columns = measure.read_table(os.path.join(folder, "loop.dat"), len(TRANSISTOR_SAVE))
    reference = [edge for edge in measure.crossings(time, columns[0], vdd / 2) if edge > release_ns * 1e-9]
    if len(reference) != TRANSISTOR_CYCLES + 1:
        raise measure.MeasureError(f"{len(reference)} reference edges in the transistor run")
    feedback = measure.crossings(time, columns[1], vdd / 2)
    errors = measure.edge_errors(reference, feedback)
    locked = [edge for edge in feedback if reference[0] - 1e-9 < edge < reference[STEP_EDGE] - 1e-9]
    counted = phase_step.counts(locked, measure.crossings(time, columns[5], vdd / 2))

    half = 0.5 * period_ns * 1e-9
    widths = [phase_step.high_time(time, columns[4], vdd / 2, edge - half, edge + half) for edge in reference[:-1]]
    before = sum(widths[1:STEP_EDGE]) / (STEP_EDGE - 1)
    settle = 2e-9
    vctrl_before = phase_step.mean_between(time, columns[3], reference[STEP_EDGE - 1] + settle, reference[STEP_EDGE])
    vctrl_after = phase_step.mean_between(time, columns[3], reference[STEP_EDGE] + settle, reference[STEP_EDGE + 1])
    power = -measure.mean_power(time, columns[2], vdd, reference[0], reference[STEP_EDGE])
    return {
        "errors": errors,
        "counts": counted,
        "up_change": widths[STEP_EDGE] - before,
        "vctrl_change": vctrl_after - vctrl_before,
        "power": power,
        "vctrl_end": columns[3][-1],
        "tap": tap,
        "hi": columns[6][-1] > vdd / 2,
        "lo": columns[7][-1] > vdd / 2,
    }


PUMP_PAIRS_NS = (0.05, 0.2, 0.5)


def pump_deck(includes, vdd, bench, code, vp):
    """Pulse pairs of the code from the settled vp into the filter, as the pump bench drives them,
    with the pump's DC currents and the capacitance on vp at that vp."""
    import pump

    ports = bench.ports(os.environ["SIGNOFF_NETLIST"], "charge_pump")
    deck = pump.charge_deck(includes, vdd, ports, code, vp / vdd, PUMP_PAIRS_NS)
    lines = []
    for name, (up, down) in {"up": (1, 0), "dn": (0, 1), "idle": (0, 0)}.items():
        lines += bench.pump_fixture(name, ports, vdd, bench.pump_state(ports, up, down, code), f"vp_{name}")
        lines.append(f"vvp_{name} vp_{name} 0 dc {vp:.5f}" + (" ac 1" if name == "idle" else ""))
    control = ["op", "let current = i(vvp_up)", "echo pump_up = $&current",
               "let current = i(vvp_dn)", "echo pump_dn = $&current",
               "ac lin 1 1e6 1e6", "let cap = -imag(i(vvp_idle))/(2*pi*1e6)", "echo vp_cap = $&cap"]
    fixtures = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n"
    if deck.count(".control\n") != 1:
        raise spice.SpiceError("the pump bench's charge deck has no single control block")
    return deck.replace(".control\n", fixtures, 1)


def pump_read(log):
    """Current that the pulses deliver at the settled vp (charge over net width) and the pump's own
    capacitance on vp. The DC current and their ratio are printed beside them."""
    import pump_charge

    found = spice.figures(log)
    missing = [name for name in ("pump_up", "pump_dn", "vp_cap") if name not in found]
    if missing:
        raise measure.MeasureError("pump run printed no " + " ".join(missing))
    if not found["pump_up"] > 0 > found["pump_dn"]:
        raise measure.MeasureError(f"pump currents {found['pump_up']:.3e} and {found['pump_dn']:.3e} A have the wrong sign")
    wires = sum(float(line.split("c=")[1].rstrip("f")) * 1e-15 for line in wire_loads({"vp"}))
    charge = pump_charge.charges(found, pump_charge.pair_widths(PUMP_PAIRS_NS), found["vp_cap"] + wires)
    current = pump_charge.effective_current(charge)
    direct = (found["pump_up"] - found["pump_dn"]) / 2
    print(f"model_pump_dc_ua = {direct * 1e6:.3f}")
    print(f"model_charge_ratio = {current / direct:.4f}")
    return current, found["vp_cap"]


def model_loop(values, comparator_cap, current, vp_cap):
    """Filter values with the pump's, the comparator's and the wires' loads on vp and vctrl."""
    wires = {net: sum(float(line.split("c=")[1].rstrip("f")) * 1e-15 for line in wire_loads({net}))
             for net in ("vp", "vctrl")}
    values = dict(values)
    values["c2"] += vp_cap + wires["vp"]
    values["c3"] += comparator_cap + wires["vctrl"]
    return values


def side_by_side(folder, decks):
    """Run {name: deck} side by side, each in its own folder; return {name: (folder, log)}."""
    folders = {name: os.path.join(folder, name) for name in decks}
    logs = spice.run_together([(folders[name], name, deck) for name, deck in decks.items()])
    return {name: (folders[name], log) for name, log in zip(decks, logs)}


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    commit = spice.commit()
    print(f"note: lock_error_ns and settle_ns come from the settling run (schematic PFD, pump, filter, "
          f"comparators and bias, behavioural oscillator and divider fitted at {env['SIGNOFF_CORNER']}); "
          "count, correction_sign and power_mw from the transistor run (whole schematic IP)")

    # The oscillator decks carry the tune bench's ring loads (output buffers cut to their first
    # inverter, dividers and prescalers to their clocked gates), and the loop offset run on the whole
    # IP still scales the table.
    loads = oscillator.ring_loads(env["SIGNOFF_NETLIST"])

    # runs that need nothing from another
    bench = model_bench()
    first = side_by_side(folder, {"start_probe": probe_deck(includes, vdd, loads),
                                  "divider": divider_deck(includes, vdd),
                                  "comparator": bench.comparator_deck(includes, vdd, ramp=False),
                                  "filter": bench.filter_deck(includes)})
    guess = start_guess(first["start_probe"][0], vdd)
    divider_delay, buffer_delay, divided = fit_divider(first["divider"][0], vdd)
    comparator_cap = bench.comparator_load(first["comparator"][1])
    filter_values = bench.filter_read(first["filter"][1])

    band, control, kvco, start_hz = start_point(includes, vdd, os.path.join(folder, "start_bands"), guess, loads)
    code = calibration.pump_code(kvco, vdd, DIVIDE, CROSSOVER_HZ)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {control:.4f}")
    print(f"start_freq_ghz = {start_hz / 1e9:.5f}")
    print(f"start_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"pump_code = {code}")

    # oscillator fit and loop offset in the start band
    second = side_by_side(folder, {"oscillator_fit": fit_deck(includes, vdd, band, control, loads),
                                   "loop_offset": offset_deck(includes, vdd, band, code, control)})
    table, load = fit_oscillator(second["oscillator_fit"][0], vdd, control)

    # The table is scaled by the loop deck's own reading near the start point, as a guard. It read
    # 3.5 % while the oscillator decks' shunt loaded the varactor bias, and now reads under 0.1 %.
    ratio, offset_volts, offset_hz, held_edges = loop_offset(second["loop_offset"][0], vdd, table)
    table = [(volts, hertz * ratio) for volts, hertz in table]
    for index, (volts, hertz) in enumerate(table):
        print(f"fit_vctrl{index}_v = {volts:.4f}")
        print(f"fit_freq{index}_ghz = {hertz / 1e9:.5f}")
    a, b, c = phase_step.quadratic(table)
    departure = max(abs(a + b * volts + c * volts * volts - hertz) / hertz for volts, hertz in table)
    print(f"fit_quadratic_error_pct = {departure * 100:.4f}")
    print(f"fit_control_load_pf = {load * 1e12:.4f}")
    print(f"fit_divider_delay_ps = {divider_delay * 1e12:.1f}")
    print(f"fit_buffer_delay_ps = {buffer_delay * 1e12:.1f}")
    print(f"fit_divider_count = {min(divided)}")
    print(f"loop_offset_vctrl_v = {offset_volts:.4f}")
    print(f"loop_offset_freq_ghz = {offset_hz / 1e9:.5f}")
    print(f"loop_offset_pct = {(ratio - 1) * 100:.3f}")
    fitted_cpu = cpu_minutes()
    print(f"fit_cpu_min = {fitted_cpu:.2f}")

    settled = settling_run(includes, vdd, os.path.join(folder, "settle"), code, table, load,
                           divider_delay - buffer_delay)
    print(f"settle_cycles = {settled['cycles']}")
    print(f"initial_error_ns = {settled['initial'] * 1e9:.4f}")
    if settled["settle"] is not None:
        print(f"settle_ns = {settled['settle'] * 1e9:.1f}")
    print(f"lock_error_ns = {settled['lock'] * 1e9:.4f}")
    print(f"static_error_ns = {settled['static'] * 1e9:.4f}")
    print(f"settle_vctrl_v = {settled['state']['vctrl']:.4f}")
    print(f"settle_comparator_hi = {int(settled['hi'])}")
    print(f"settle_comparator_lo = {int(settled['lo'])}")
    lock_transient.write(os.path.join(folder, "settle", lock_transient.NAME), commit, env["SIGNOFF_CORNER"],
                         settled["reference"], settled["errors"], settled["controls"])
    settling_cpu = cpu_minutes()
    print(f"settle_cpu_min = {settling_cpu - fitted_cpu:.2f}")

    # The offset run holds preset on the same tap, and its feedback edges stand in for a pre-run of
    # the transistor deck. Its filter starts a few mV from the settled state, which moved the first
    # edge after 45 ns by 13 ps at typical. Another tap needs a pre-run of its own.
    tap = preset_tap(vdd, settled["state"]["vctrl"])
    if tap != PRESET_TAP:
        deck = loop_deck(includes, vdd, band, code, [], 1e6, PRERUN_NS, ["v(fb_clk)"], settled["state"], tap)
        held_edges, _, _ = first_edges(os.path.join(folder, "loop_prerun"), "loop_prerun", deck, 0, vdd, STARTED_NS)
    pump = pump_deck(includes, vdd, bench, code, settled["state"]["vp"])
    deck, release_ns = transistor_deck(includes, vdd, band, code, settled["state"], settled["static"], held_edges, tap)
    third = side_by_side(folder, {"loop": deck, "pump": pump})
    print(f"transistor_step_ps = {TRANSISTOR_STEP_PS}")
    transistor = transistor_read(third["loop"][0], vdd, release_ns, tap)
    current, vp_cap = pump_read(third["pump"][1])
    print(f"transistor_preset_tap = {transistor['tap']}")
    print(f"count = {min(transistor['counts'])}")
    print(f"count_max = {max(transistor['counts'])}")
    print(f"step_up_width_ns = {transistor['up_change'] * 1e9:.4f}")
    print(f"step_vctrl_mv = {transistor['vctrl_change'] * 1e3:.4f}")
    sign = 1 if transistor["up_change"] > 0 and transistor["vctrl_change"] > 0 else -1
    print(f"correction_sign = {sign}")
    print(f"power_mw = {transistor['power'] * 1e3:.4f}")
    print(f"vctrl_end_v = {transistor['vctrl_end']:.4f}")
    print(f"comparator_hi = {int(transistor['hi'])}")
    print(f"comparator_lo = {int(transistor['lo'])}")
    for index, error in enumerate(transistor["errors"]):
        print(f"transistor_error{index}_ns = {error * 1e9:.4f}")
    transistor_cpu = cpu_minutes()
    print(f"transistor_cpu_min = {transistor_cpu - settling_cpu:.2f}")

    # linear model of the same loop: ideal PFD and pump, the fitted filter and loads, local oscillator gain
    values = model_loop(filter_values, comparator_cap, current, vp_cap)
    values["c3"] += load
    a, b, c = phase_step.quadratic(table)
    gain = b + 2 * c * settled["state"]["vctrl"]
    # both runs are taken about the settled static error, and the model starts where the transistor run did
    measured = [error - settled["static"] for error in transistor["errors"]]
    model = phase_step.started_response(values, current, gain, DIVIDE, REFERENCE_HZ, TRANSISTOR_CYCLES + 1,
                                        measured[0], STEP_EDGE, STEP_NS * 1e-9)
    for index, value in enumerate(model):
        print(f"model_error{index}_ns = {value * 1e9:.4f}")
    measured, expected = measured[1:], model[1:]
    print(f"model_pump_ua = {current * 1e6:.3f}")
    print(f"model_kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"model_error_pct = {phase_step.agreement_pct(measured, expected):.2f}")
    print(f"loop_cpu_min = {cpu_minutes():.2f}")

    wrong = []
    if any(count != DIVIDE for count in divided):
        wrong.append(f"the divider alone counted {divided}, not {DIVIDE}")
    if any(count != DIVIDE for count in transistor["counts"]):
        wrong.append(f"output periods a reference period {transistor['counts']}, not {DIVIDE}")
    if sign < 0:
        wrong.append("the transistor loop corrected the reference step with the wrong sign")
    if wrong:
        raise measure.MeasureError("; ".join(wrong))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
