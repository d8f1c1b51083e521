#!/usr/bin/env python3
"""Write an ngspice header for one corner of signoff/anitri.limits.toml."""
import glob
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def header(corner_name):
    with open(os.path.join(ROOT, "signoff", "anitri.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if corner_name not in corners:
        raise SystemExit(f"unknown corner {corner_name}; have {', '.join(corners)}")
    corner = corners[corner_name]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")
    lines = [
        f"* corner {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".include {stdcells}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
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
