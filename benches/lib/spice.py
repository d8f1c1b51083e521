"""Running ngspice decks inside a signoff run folder."""
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LEVELS = ["ring_core.sp", "oscillator_core.sp", "vco.sp", "divider.sp", "anitri.sp"]
# levels that a drawn block replaces when the netlist holds it as extracted
DRAWN = {"oscillator_core": ["ring_core.sp", "oscillator_core.sp"]}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class SpiceError(Exception):
    pass


def environment():
    """The corner's header, netlist and run folder, which signoff sets."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not set: " + " ".join(missing) + " (run through signoff sim or signoff run)")
    return {name: os.environ[name] for name in names}


def includes(env):
    """Include lines for the header, the leaf cells, kit standard cells and the levels above."""
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    with open(env["SIGNOFF_NETLIST"]) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.I | re.M))
    lines.append(".include " + standard_cells(env["SIGNOFF_DIR"], {name.lower() for name in defined}))
    replaced = {level for block, levels in DRAWN.items() if block in defined for level in levels}
    for level in LEVELS:
        if level in replaced:
            continue
        path = os.path.join(ROOT, "spice", level)
        if not os.path.exists(path):
            raise SpiceError(f"missing SPICE level {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def standard_cells(folder, defined):
    """The kit's standard cells that the netlist does not define already, for the bench drivers."""
    source = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                          "sg13g2_stdcell.spice")
    kept, keep = [], True
    with open(source) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(\S+)", line, re.I)
            if match:
                keep = match.group(1).lower() not in defined
            if keep:
                kept.append(line)
            if re.match(r"\.ends", line, re.I):
                keep = True
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "standard_cells.spice")
    with open(path, "w") as handle:
        handle.writelines(kept)
    return path


def prepare(folder):
    os.makedirs(folder, exist_ok=True)
    source = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(source, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("\nset num_threads=1\n")


def run(folder, name, deck, expected=None):
    """Run one deck in folder; return its log. Any error or failed measure raises, except lines that
    match the regular expression `expected`, such as the notes of a deck's own stop breakpoints."""
    prepare(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*error|interrupted|aborted|timestep too small|singular matrix|"
                          r"meas\w*.*failed|no such vector", line, re.I)
                and not (expected and re.search(expected, line, re.I))]
    if result.returncode != 0 or problems:
        raise SpiceError(f"{name}: ngspice exit {result.returncode}: " + "; ".join(problems[:5]))
    return log


def run_together(jobs, expected=None):
    """Run (folder, name, deck) jobs side by side, one ngspice each and no more at once than the
    cores this process may use; return their logs in order. Raises once all have ended if any failed."""
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(run, *job, expected) for job in jobs]
    logs, failures = [], []
    for job, future in zip(jobs, pending):
        try:
            logs.append(future.result())
        except (SpiceError, OSError) as error:
            failures.append(f"{job[0]}: {error}")
    if failures:
        raise SpiceError("; ".join(failures))
    return logs


def commit():
    """Short hash of the checked-out commit, marked when tracked files differ from it."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return found + "+changes" if changed else found


def figures(log):
    """The `name = number` lines of a log, last value of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def cleanup(folder, pattern):
    for path in glob.glob(os.path.join(folder, pattern)):
        os.remove(path)
