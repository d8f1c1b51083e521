"""The oscillator with its real loads, stepped through bands and control voltages in one transient."""
import bisect
import math
import re

import measure

FIRST_NS = 20.0
SEGMENT_NS = 14.0
SETTLE_NS = 4.5
EDGE_NS = 0.05
RAMP_NS = 1.0

# The ring's balanced point is unstable but hard for the operating point to find, and a
# noiseless run can rest on it, so every deck holds the twelve nodes on one cycle of a
# 30 deg oscillation for the operating point and releases them at time zero.
#
# rshunt is 1 Gohm, as in the loop deck. At 10 Mohm the shunts on the varactor gates and their
# bias taps pulled vvar_low from 0.749 to 0.676 V and vvar_high from 1.199 to 1.143 V, and the
# oscillator ran 3.4 % fast against the loop at the same vctrl.
RSHUNT_OHM = 1e9

def start_line(core, vdd):
    """The .ic line that starts the ring of the oscillator core at path core."""
    nodes = []
    for angle in range(0, 360, 30):
        volts = vdd * (0.5 + 0.375 * math.cos(math.radians(angle)))
        nodes.append(f"v({core}.ring{angle:03d})={volts:.4f}")
    return ".ic " + " ".join(nodes)


# The swing amplifiers are self-biased, so the operating point puts the four phases near mid-rail,
# where every TSPC stage of the dividers and prescalers they clock conducts and each divider's
# loop closes. Holding the phases at the rails opens those loops, and the hold is released at
# time zero like the ring's.
def phase_hold_line(vdd):
    """The .ic line that holds the four phases at the rails for the operating point."""
    return f".ic v(ph0)={vdd:.4f} v(ph90)={vdd:.4f} v(ph180)=0 v(ph270)=0"


OUTPUTS = ("clk0", "clk90", "clk180", "clk270")
PHASES = ("ph0", "ph90", "ph180", "ph270")
RING_NODES = " ".join(f"v({{core}}.ring{angle:03d})" for angle in range(0, 360, 60))
COLUMNS = 12


def bit_sources(name, values, starts, vdd):
    """PWL sources for each bit of a code that changes at the segment starts."""
    lines = []
    for bit in range(len(name[1])):
        points = []
        level = None
        for start, value in zip(starts, values):
            new = vdd if (value >> bit) & 1 else 0.0
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points.append(f"{start:.3f}n {level}")
                points.append(f"{start + EDGE_NS:.3f}n {new}")
            level = new
        lines.append(f"v{name[0]}{bit} {name[0]}{bit} 0 pwl({' '.join(points)})")
    return lines


def starts(count, segment_ns=SEGMENT_NS):
    return [0.0] + [FIRST_NS + segment_ns * index for index in range(count - 1)]


def stop_ns(count, segment_ns=SEGMENT_NS):
    return FIRST_NS + segment_ns * (count - 1)


def window(index, count, segment_ns=SEGMENT_NS):
    """Start and end in seconds of the settled part of a segment."""
    begin = starts(count, segment_ns)[index]
    if index == 0:
        return (FIRST_NS - 8.0) * 1e-9, FIRST_NS * 1e-9
    return (begin + SETTLE_NS) * 1e-9, (begin + segment_ns) * 1e-9


# the phases' loads as in the IP
LOADS = [
    "xbuf0 ph0 clk0 vdd 0 output_buffer",
    "xbuf90 ph90 clk90 vdd 0 output_buffer",
    "xbuf180 ph180 clk180 vdd 0 output_buffer",
    "xbuf270 ph270 clk270 vdd 0 output_buffer",
    "cl0 clk0 0 200f",
    "cl90 clk90 0 200f",
    "cl180 clk180 0 200f",
    "cl270 clk270 0 200f",
    "vp4 p 0 0",
    "xdiv ph0 p p vdrv p fb vdd 0 divider",
    "xdivd90 ph90 0 0 dd90 dm90 vdd 0 div23_tspc",
    "xdivd180 ph180 0 0 dd180 dm180 vdd 0 div23_tspc",
    "xdivd270 ph270 0 0 dd270 dm270 vdd 0 div23_tspc",
    "xpre ph90 mon mon1 mon2 mon3 vdd 0 prescaler",
    "xpred0 ph0 pd0 pd0_1 pd0_2 pd0_3 vdd 0 prescaler",
    "xpred180 ph180 pd180 pd180_1 pd180_2 pd180_3 vdd 0 prescaler",
    "xpred270 ph270 pd270 pd270_1 pd270_2 pd270_3 vdd 0 prescaler",
    "xwph0 ph0 0 cparasitic c=8f",
    "xwph90 ph90 0 cparasitic c=8f",
    "xwph180 ph180 0 cparasitic c=8f",
    "xwph270 ph270 0 cparasitic c=8f",
]


# Every prescaler is its clocked gates alone, one pmos and one nmos with their channels on the
# rails at the widths of the cell's sixteen clocked transistors. In the loop-style deck (bands 13
# and 63 at typ_1p20V_25C, 32 and 63 at fast_1p26V_m40C, 0.45 to 0.55 vdd) the ring read within
# 6.2 ppm and its local gain within 0.08 % of the whole cells, and the deck took 68 to 77 CPU seconds
# at typical against 95 to 98.
def input_loads(netlist):
    """LOADS with every divider cut to its input cell and every prescaler to its clocked gates, for
    benches that read only the ring.

    The feedback divider keeps its first div23_tspc, which with p0 low divides by two as the dummies do.
    netlist is the corner's cell netlist, from which the prescaler's gates are read."""
    kept = [line for line in LOADS if not line.startswith(("vp4 ", "xdiv ", "xpre"))]
    gates = [f"{line.split()[0]} {line.split()[1]} vdd 0 prescaler_gates" for line in LOADS if line.startswith("xpre")]
    return (kept + ["xdiv ph0 0 0 fb fb_mod vdd 0 div23_tspc"] + gates
            + gate_replica(netlist, "prescaler", "in", 1.0))


# Decks that read only the ring can also cut the output buffers to their first inverter and the
# dividers to their clocked gates. In a deck of bands 0, 13, 32 and 63 at both window ends at
# fast_1p26V_m40C (schematic), these loads read the ring within 3 ppm of input_loads at a 5 ps
# ceiling, and the deck took 34.5 CPU seconds against 84.8 at 20 ps. The dividers' share is the
# monitor bench's.
DIVIDER_SHARE = 5 / 6


def ring_loads(netlist, divider_share=DIVIDER_SHARE):
    """input_loads with every output buffer cut to its first inverter, the second inverter's gates as a
    replica on its output and no 200 fF beyond, and every divider's input cell cut to its clocked gates
    at divider_share of their widths. The clk nodes are gone, so a deck on these loads writes the
    phases in their place (PHASES as outputs)."""
    kept = [line for line in input_loads(netlist) if "clk" not in line and not line.startswith("xdiv")]
    buffers = [f"xbuf{phase[2:]} {phase} vdd 0 output_buffer_input" for phase in PHASES]
    dividers = [f"{line.split()[0]} {line.split()[1]} vdd 0 div23_tspc_gates"
                for line in input_loads(netlist) if line.startswith("xdiv")]
    return (buffers + dividers + kept + buffer_stage(netlist)
            + gate_replica(netlist, "div23_tspc", "fin", divider_share))


def buffer_stage(netlist):
    """A subcircuit output_buffer_input (in vdd vss): the buffer's first inverter, whose output carries
    a gate replica of the transistors that it drives in the cell."""
    stage = first_stage(netlist, "output_buffer", "in")
    ports, _ = subcircuit(netlist, "output_buffer")
    inside = sorted({node for line in stage[1:-1] for node in (line.split()[1], line.split()[3])} - set(ports))
    if len(inside) != 1:
        raise measure.MeasureError(f"the output buffer's first stage drives {len(inside)} nets, expected one")
    if "vdd" not in ports or "vss" not in ports:
        raise measure.MeasureError("the output buffer has no vdd and vss pins")
    node = inside[0]
    replica = gate_replica(netlist, "output_buffer", node, 1.0)
    replica[0] = replica[0].replace(".subckt output_buffer_gates", ".subckt output_buffer_second_gates")
    head = stage[0].split()
    return ([f".subckt output_buffer_input {' '.join(head[2:])}"] + stage[1:-1]
            + [f"xsecond {node} vdd vss output_buffer_second_gates", ".ends"] + replica)


def gate_replica(netlist, cell, pin, share):
    """A subcircuit CELL_gates of one pmos and one nmos, with source, drain and body on their rail,
    whose widths are share times the widths of the cell's transistors clocked by pin."""
    _, body = subcircuit(netlist, cell)
    widths = {"pmos": 0.0, "nmos": 0.0}
    lengths = set()
    for line in body:
        fields = line.split()
        if line[:1] not in "xXmM" or len(fields) < 6 or fields[2] != pin:
            continue
        kind = "pmos" if "pmos" in fields[5].lower() else "nmos" if "nmos" in fields[5].lower() else None
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if kind is None or not values.get("w", "").endswith("u") or not values.get("l", "").endswith("u"):
            raise measure.MeasureError(f"{fields[0]} of {cell} has no width and length in um")
        widths[kind] += float(values["w"][:-1]) * float(values.get("m", "1"))
        lengths.add(values["l"])
    if not widths["pmos"] or not widths["nmos"]:
        raise measure.MeasureError(f"{cell} has no pmos and nmos clocked by {pin}")
    if len(lengths) != 1:
        raise measure.MeasureError(f"the transistors of {cell} clocked by {pin} have lengths {sorted(lengths)}")
    length = lengths.pop()
    return [f".subckt {cell}_gates {pin} vdd vss",
            f"XMP vdd {pin} vdd vdd sg13_lv_pmos w={widths['pmos'] * share:.4g}u l={length} ng=1 m=1",
            f"XMN vss {pin} vss vss sg13_lv_nmos w={widths['nmos'] * share:.4g}u l={length} ng=1 m=1",
            ".ends"]


def subcircuit(path, name):
    """Ports and body lines of subcircuit name in the file at path, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise measure.MeasureError(f"no subcircuit {name} in {path}")
    return match.group(1).split(), match.group(2).splitlines()


def first_stage(netlist, cell, pin):
    """A subcircuit CELL_first_stage holding the transistors of cell that are clocked by pin, with every
    transistor channel-connected to them, as the cell's netlist gives them.

    The stage must drive every gate inside it, so that it runs on its own as it does in the cell; a gate
    on a net from outside the stage fails, since the cut would then change the input's load."""
    ports, body = subcircuit(netlist, cell)
    if pin not in ports:
        raise measure.MeasureError(f"{cell} has no pin {pin}")
    devices = [line.split() for line in body
               if line[:1] in "xXmM" and len(line.split()) > 5 and "mos" in line.split()[5].lower()]

    chosen = [device for device in devices if device[2] == pin]
    if not chosen:
        raise measure.MeasureError(f"no transistor of {cell} is clocked by {pin}")
    inside = set()
    while True:
        inside = {node for device in chosen for node in (device[1], device[3]) if node not in ports}
        grown = [device for device in devices if device in chosen or device[1] in inside or device[3] in inside]
        if len(grown) == len(chosen):
            break
        chosen = grown
    for device in chosen:
        if device[2] != pin and device[2] not in inside:
            raise measure.MeasureError(f"{device[0]} of {cell} is driven from outside its first stage")
        if device[4] not in ports:
            raise measure.MeasureError(f"{device[0]} of {cell} has its body off the rails")
    used = [port for port in ports if any(port in device[1:5] for device in chosen)]
    return ([f".subckt {cell}_first_stage {' '.join(used)}"] + [" ".join(device) for device in chosen]
            + [".ends"])


def deck(includes, vdd, bands, controls, segment_ns=SEGMENT_NS, title="oscillator with its real loads", options="",
         rshunt_ohm=RSHUNT_OHM, loads=None, hold_phases=False, outputs=OUTPUTS, max_step_ps=20.0):
    """Loaded oscillator stepped through (band, vctrl) pairs; vctrl in volts; options go on the .option line.
    loads replaces the IP's loads on the four phases (LOADS), for example with input_loads().
    hold_phases adds phase_hold_line() to the operating point. outputs are the four nodes written in
    the table's first four columns, and max_step_ps is the transient's step ceiling."""
    if len(outputs) != 4 or max_step_ps <= 0:
        raise ValueError("four outputs and a positive step ceiling")
    if len(bands) != len(controls) or not bands:
        raise ValueError("one control voltage for each band")
    begin = starts(len(bands), segment_ns)
    lines = [title, includes.rstrip(), f"vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}".replace("{vdd}", str(vdd))]
    lines += bit_sources(("b", "012345"), bands, begin, vdd)

    points = []
    for start, control in zip(begin, controls):
        if points:
            points.append(f"{start:.3f}n {points[-1].split()[1]}")
            points.append(f"{start + RAMP_NS:.3f}n {control}")
        else:
            points.append(f"0 {control}")
    lines.append(f"vctrl vctrl 0 pwl({' '.join(points)})")

    lines += [
        "xvco vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high ph0 ph90 ph180 ph270 vdd 0 vco",
        "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias",
    ]
    lines += loads or LOADS
    lines.append(start_line("xvco.xcore", vdd))
    if hold_phases:
        lines.append(phase_hold_line(vdd))
    written = " ".join(f"v({node})" for node in outputs) + " i(vdd) i(vctrl) " + RING_NODES.replace("{core}", "xvco.xcore")
    lines += [
        f".option rshunt={rshunt_ohm:g} {options}".rstrip(),
        ".control",
        "save " + written,
        f"tran 10p {stop_ns(len(bands), segment_ns):.3f}n 0 {max_step_ps:g}p",
        "wrdata oscillator.dat " + written,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chunk_segments(chunk, count, size, lead):
    """First and end segment of one chunk's deck: its own `size` segments after up to `lead` before them."""
    first = chunk * size
    if chunk < 0 or first >= count:
        raise ValueError(f"no chunk {chunk} in {count} segments in chunks of {size}")
    return max(0, first - lead), min(count, first + size)


def locate(segment, size, lead):
    """Chunk of a segment of the whole sequence, and the segment's index in that chunk's deck."""
    if segment < 0 or size < 1:
        raise ValueError(f"no segment {segment} in chunks of {size}")
    chunk, index = divmod(segment, size)
    return chunk, index + min(lead, chunk * size)


def join(chunks, count, size, lead):
    """Every chunk's per-segment results without its lead-in, in order, as one list of `count`."""
    if len(chunks) != -(-count // size):
        raise measure.MeasureError(f"{len(chunks)} chunk results for {count} segments in chunks of {size}")
    joined = []
    for index, chunk in enumerate(chunks):
        begin, end = chunk_segments(index, count, size, lead)
        if chunk is None or len(chunk) != end - begin:
            found = "none" if chunk is None else len(chunk)
            raise measure.MeasureError(f"chunk {index}: {found} segment results, expected {end - begin}")
        joined += chunk[index * size - begin:]
    return joined


def per_segment(edges, count, segment_ns, least):
    """Edge rate in each segment's settled part, from at least `least` edges."""
    result = []
    for index in range(count):
        low, high = window(index, count, segment_ns)
        inside = [edge for edge in edges if low <= edge < high]
        if len(inside) < least:
            raise measure.MeasureError(f"segment {index}: {len(inside)} edges, the oscillator did not run")
        result.append(measure.frequency(inside))
    return result


def segment_frequencies(time, clock, level, count, segment_ns=SEGMENT_NS):
    """Output frequency in each segment, from rising edges after the segment has settled."""
    return per_segment(measure.crossings(time, clock, level, rising=True), count, segment_ns, 3)


def ring_frequencies(time, nodes, level, count, segment_ns=SEGMENT_NS):
    """Output frequency in each segment, as three times the ring's, from the rising crossings
    of six ring nodes 60 deg apart; this holds where the output chain cannot follow."""
    crossings = [measure.crossings(time, node, level, rising=True) for node in nodes]
    edges = sorted(edge for node in aligned(crossings) for edge in node)
    return [3.0 * rate / len(nodes) for rate in per_segment(edges, count, segment_ns, 5)]


def aligned(crossings):
    """Each node's edges moved by its own static phase error, so that the nodes' edges fall
    exactly 1/len apart. The drawn core's nodes sit a few degrees off their ideal spacing, and
    a segment that holds only a few ring cycles would read that as a frequency error."""
    first = crossings[0]
    if len(first) < 2:
        raise measure.MeasureError(f"{len(first)} crossings of the first node, the oscillator did not run")
    result = [list(first)]
    for index, edges in enumerate(crossings[1:], start=1):
        fractions, periods = [], []
        for edge in edges:
            place = bisect.bisect_right(first, edge) - 1
            if 0 <= place < len(first) - 1:
                period = first[place + 1] - first[place]
                fractions.append((edge - first[place]) / period - index / len(crossings))
                periods.append((edge, period))
        if not fractions:
            raise measure.MeasureError(f"node {index} has no crossing between two of the first node's")
        wrapped = sorted((fraction + 0.5) % 1.0 - 0.5 for fraction in fractions)
        error = wrapped[len(wrapped) // 2]
        local = dict(periods)
        moved = []
        for edge in edges:
            place = min(max(bisect.bisect_right(first, edge) - 1, 0), len(first) - 2)
            period = local.get(edge, first[place + 1] - first[place])
            moved.append(edge - error * period)
        result.append(moved)
    return result


def segment_edges(time, clock, level, count, index, segment_ns=SEGMENT_NS):
    low, high = window(index, count, segment_ns)
    return [edge for edge in measure.crossings(time, clock, level, rising=True) if low <= edge < high]
