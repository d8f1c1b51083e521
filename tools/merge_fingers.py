#!/usr/bin/env python3
"""Merge the fingers of each extracted transistor back into one multi-finger device.

Magic writes every gate finger as its own transistor, so the drawn core has 996
transistors where its schematic has 374, and ngspice spends four times as long on it.
Fingers in parallel (same model, gate, bulk, length and the same pair of
source/drain nets) become one device with the summed width, ng = the number of fingers,
and the summed junction areas and perimeters of each of the two nets.  The kit's
models take given areas as they are, with no ng adjustment, so the junctions are
unchanged.  Every other line (capacitors, resistors, MIM caps, comments) is kept as it is.

Magic writes the kit's RF transistors as plain ones, so with --rf SCHEMATIC every merged device
that matches an rfmode=1 device of the schematic (same model, bulk and length, drain and source on
the same two ports) gets rfmode=1 back, and the count must equal the schematic's.

usage: merge_fingers.py IN.spice OUT.spice [--rf SCHEMATIC.spice]
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


def value(text):
    """A SPICE number with an optional scale letter; anything else is an error."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def parse_device(line):
    """(nets, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"a transistor field without '=': {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"a transistor without {key}: {line.strip()}")
    return fields[1:5], fields[5], params


def merge(lines):
    """The netlist with parallel fingers merged; devices keep the place of their first finger."""
    out, groups = [], {}
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        (drain, gate, source, bulk), model, params = device
        ends = tuple(sorted((drain, source)))
        others = tuple(sorted((k, v) for k, v in params.items()
                              if k not in ("w", "ad", "as", "pd", "ps", "ng", "m")))
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise ValueError(f"a transistor already multiplied: {line.strip()}")
        key = (model, gate, bulk, ends, others)
        if key not in groups:
            groups[key] = {"w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["w"] += value(params["w"])
        group["ng"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))
    text, count = [], 0
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, (first, second), others = item
        group = groups[item]
        count += 1
        # a finger with drain and source on one net (a varactor) books both areas on it
        share = 0.5 if first == second else 1.0
        # the kit recomputes both areas from ng when as is zero, so an empty side keeps 1e-6 um2
        area = {net: max(a * share, 1e-18) for net, a in group["area"].items()}
        fields = [f"XM{count}", first, gate, second, bulk, model,
                  f"w={group['w'] * 1e6:.6g}u", f"ng={group['ng']}",
                  f"ad={area[first] * 1e12:.6g}p",
                  f"as={area[second] * 1e12:.6g}p",
                  f"pd={group['perimeter'][first] * share * 1e6:.6g}u",
                  f"ps={group['perimeter'][second] * share * 1e6:.6g}u"]
        fields += [f"{k}={v}" for k, v in others]
        text.append(" ".join(fields) + "\n")
    return text, count


def subcircuits(lines):
    """name -> (ports, body lines) of every subcircuit, continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:]
        else:
            joined.append(line)
    found, name = {}, None
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0].lower().startswith(".ends"):
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def rf_devices(schematic, top):
    """(signature, count) of the rfmode=1 transistors under top, with nets renamed to top's."""
    cells = subcircuits(schematic)
    if top not in cells:
        raise ValueError(f"the schematic has no subcircuit {top}")
    counts = {}

    def walk(name, nets):
        ports, body = cells[name]
        for line in body:
            fields = line.split()
            words = [field for field in fields if "=" not in field]
            if len(fields) > 5 and fields[5] in MOS:
                params = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
                if params.get("rfmode") == "1":
                    drain, source = (nets.get(net, "") for net in (fields[1], fields[3]))
                    if not drain or not source:
                        raise ValueError(f"an rf transistor of {name} has an end inside the cell: {line.strip()}")
                    key = (fields[5], nets.get(fields[4], ""), tuple(sorted((drain, source))),
                           value(params["l"]))
                    counts[key] = counts.get(key, 0) + int(params.get("m", "1"))
            elif words[0][:1] in "xX" and words[-1] in cells:
                inner = cells[words[-1]][0]
                if len(inner) != len(words) - 2:
                    raise ValueError(f"{words[0]} of {name} has {len(words) - 2} nets for {len(inner)} ports")
                walk(words[-1], {port: nets.get(net, "") for port, net in zip(inner, words[1:-1])})

    walk(top, {port: port for port in cells[top][0]})
    return counts


def mark_rf(lines, counts):
    """rfmode=1 on each merged transistor that matches an rf signature; the counts must agree."""
    found = dict.fromkeys(counts, 0)
    marked = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = dict(field.split("=", 1) for field in fields[6:])
            key = (fields[5], fields[4], tuple(sorted((fields[1], fields[3]))), value(params["l"]))
            if key in counts:
                found[key] += 1
                line = line.rstrip("\n") + " rfmode=1\n"
        marked.append(line)
    wrong = [key for key in counts if found[key] != counts[key]]
    if wrong:
        raise ValueError("rf transistors: " + "; ".join(f"{key}: {found[key]} merged against {counts[key]}"
                                                         for key in wrong))
    return marked


def main(argv):
    schematic = None
    if len(argv) == 5 and argv[3] == "--rf":
        schematic = argv[4]
        argv = argv[:3]
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{argv[1]}: no subcircuit")
    try:
        text, count = merge(lines)
        if schematic:
            top = next(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
            with open(schematic) as handle:
                text = mark_rf(text, rf_devices(handle.readlines(), top))
    except (ValueError, OSError) as error:
        sys.exit(f"{argv[1]}: {error}")
    if count == 0:
        sys.exit(f"{argv[1]}: no transistor")
    header = f"* generated by tools/merge_fingers.py from {argv[1]}: parallel fingers merged\n"
    with open(argv[2], "w") as handle:
        handle.write(header)
        handle.writelines(text)
    print(f"{argv[2]}: {count} transistors")


if __name__ == "__main__":
    main(sys.argv)
