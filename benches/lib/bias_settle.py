"""The ring tails' bias after a fast supply ramp, with the filter held as the logic holds it.

The bias cell and the six tails' own gates run from a 10 ns supply ramp. The logic's bias_hold comes
through a kit buffer, high from power-up (its reset value) until the loop is released, as the
sequencer drives it. The operating point is taken first with the hold low, as in lock.
"""
import measure
import ring_start

RAMP_NS = 10.0
ENABLE_US = 1.0
# the sequencer's shortest wait for its first count in range after enable
WAIT_US = 1.42
RELEASE_US = 13.0
AFTER_RELEASE_US = 0.3
STOP_US = RELEASE_US + 1.0
MAX_STEP_NS = 20
TAIL_SHARE = 0.25
PROBES = ["v(vbn_ring)", "v(hold)"]


def search_start_us():
    """Start of the band search after the ramp, with enable ENABLE_US after it."""
    return RAMP_NS * 1e-3 + ENABLE_US + WAIT_US


def deck(includes, vdd, tails, release_us=RELEASE_US, stop_us=STOP_US):
    ramp = f"{RAMP_NS}n"
    lines = [
        "ring tails' bias from a fast supply ramp with the filter hold",
        includes.rstrip(),
        f"vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})",
        f"vtail tail 0 dc {TAIL_SHARE * vdd:.4f} pwl(0 0 {ramp} {TAIL_SHARE * vdd:.4f})",
        f"vlogic logic 0 dc 0 pwl(0 0 {ramp} {vdd} {release_us}u {vdd} {release_us + 0.002}u 0)",
        "xdrive hold logic vdd 0 sg13g2_buf_1",
        "xbias vbn vbn_ring vbp vvar_low vvar_high hold vdd 0 bias",
        *tails,
        ".option method=trap",
        ".control",
        "op",
        "let op_vbn_ring = v(vbn_ring)",
        "print op_vbn_ring",
        f"tran 5n {stop_us}u 0 {MAX_STEP_NS}n uic",
        "wrdata settle.dat " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(log):
    """vbn_ring at the operating point, from the deck's printed line."""
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "op_vbn_ring" and fields[1] == "=":
            return float(fields[2])
    raise measure.MeasureError("the settle run printed no operating point of vbn_ring")


def figures(time, vbn_ring, hold, operating, gain_per_v, vdd, release_us=RELEASE_US):
    """Distances of vbn_ring, in volts, over the calibration (from the search's start to the release)
    from its value at the release and from the operating point, and its step at the release; each
    also as a frequency fraction through the ring's gain on its tail bias (per volt)."""
    begin = search_start_us() * 1e-6
    released = ring_start.falling_time(time, hold, vdd / 2, after=begin)
    if abs(released - release_us * 1e-6) > 0.1e-6:
        raise measure.MeasureError(f"the hold fell at {released * 1e6:.3f} us, not at {release_us} us")
    if time[-1] < released + AFTER_RELEASE_US * 1e-6:
        raise measure.MeasureError("the settle run ended too soon after the release")
    held = ring_start.value_at(time, vbn_ring, released - 0.01e-6)
    window = [value for moment, value in zip(time, vbn_ring) if begin <= moment <= released - 0.01e-6]
    if len(window) < 10:
        raise measure.MeasureError("fewer than 10 points between the search's start and the release")
    drift = max((value - held for value in window), key=abs)
    offset = max((value - operating for value in window), key=abs)
    step = ring_start.value_at(time, vbn_ring, released + AFTER_RELEASE_US * 1e-6) - held
    return {
        "settle_mv": 1e3 * drift,
        "settle_pct": 100 * abs(gain_per_v * drift),
        "offset_mv": 1e3 * offset,
        "offset_pct": 100 * gain_per_v * offset,
        "release_mv": 1e3 * step,
        "release_pct": 100 * gain_per_v * step,
    }
