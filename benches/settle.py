#!/usr/bin/env python3
"""Ring tails' bias through a calibration after power-up, as a frequency error of the ring.

settle: the bias cell with the tails' gates from a 10 ns supply ramp, the filter hold driven as the
logic drives it, enable 1 us after the ramp (benches/lib/bias_settle.py).

gain: the oscillator at its operating point with a 2 mV step on its tail bias, as in the start-up
bench, for the ring's frequency change per volt there.
"""
import os
import resource
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, HERE)
import bias_settle  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import startup  # noqa: E402


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    cut = startup.oscillator_cut(env["SIGNOFF_NETLIST"])

    runs = {name: os.path.join(folder, name) for name in ("settle", "gain")}
    for name, place in runs.items():
        spice.cleanup(place, name + ".dat")
    logs = spice.run_together([
        (runs["settle"], "settle", bias_settle.deck(includes, vdd, startup.tail_lines(env["SIGNOFF_NETLIST"]))),
        (runs["gain"], "gain", startup.gain_deck(includes, vdd, cut)),
    ])

    operating = bias_settle.operating_point(logs[0])
    time, (vbn_ring, hold) = measure.read_table(os.path.join(runs["settle"], "settle.dat"), 2)
    gain = startup.gain_figures(*measure.read_table(os.path.join(runs["gain"], "gain.dat"),
                                                    len(startup.GAIN_PROBES)))
    found = bias_settle.figures(time, vbn_ring, hold, operating, gain["gain_per_v"], vdd)
    found["tail_gain_pct_per_mv"] = 0.1 * gain["gain_per_v"]
    lines = [f"{name} = {value:.5g}" for name, value in found.items()]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"settle_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
