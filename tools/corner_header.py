#!/usr/bin/env python3
"""Write an ngspice header for one corner of signoff/anitri.limits.toml, or for a crossing."""
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# a crossing such as ss_1p14V_m40C_bcs (one passive corner for res and cap) or ss_1p14V_m40C_wcs_bcs
# (res, then cap); with no suffix the passives are typical
CROSSING = re.compile(r"^(tt|ss|ff|sf|fs)_([0-9]+)p([0-9]+)V_(m?)([0-9]+)C(?:_(typ|bcs|wcs))?(?:_(typ|bcs|wcs))?$")


def crossing(name):
    """The corner that a crossing's name spells out; raises ValueError on any other name."""
    match = CROSSING.match(name)
    if not match:
        raise ValueError(f"{name} is neither a corner of the limits file nor a crossing "
                         "such as ss_1p14V_m40C_bcs")
    process, volts, fraction, minus, degrees, res, cap = match.groups()
    temp = int(degrees) * (-1 if minus else 1)
    if not -55 <= temp <= 150:
        raise ValueError(f"{name}: temperature {temp} C outside the models' range")
    res = res or "typ"
    return {"name": name, "process": process, "vdd": float(f"{volts}.{fraction}"), "temp": temp,
            "res": res, "cap": cap or res}


def corner(name):
    with open(os.path.join(ROOT, "signoff", "anitri.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    corners = {entry["name"]: entry for entry in limits["corner"]}
    if name in corners:
        return corners[name]
    return crossing(name)


def header(corner_name):
    try:
        chosen = corner(corner_name)
    except ValueError as error:
        raise SystemExit(str(error))
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")
    lines = [
        f"* corner {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{chosen['process']}",
        f".lib {models}/cornerRES.lib res_{chosen.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{chosen.get('cap', 'typ')}",
        f".include {stdcells}",
        f".temp {chosen['temp']}",
        f".param vdd={chosen['vdd']}",
    ]
    for path in sorted(glob.glob(os.path.join(ROOT, "build", "cells", "*.spice"))):
        lines.append(f".include {path}")
    for path in sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp"))):
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: corner_header.py CORNER")
    sys.stdout.write(header(sys.argv[1]))
