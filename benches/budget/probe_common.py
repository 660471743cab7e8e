"""Shared pieces of the budget probes (benches/budget/README.md): the corners of the
locked limits file, the deck header that signoff writes for a corner, the kit's cells
with signoff's M -> N rewrite, and the CPU time of a finished child process."""
import os
import re
import resource
import subprocess
import time
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


def corners():
    """{name: corner table} from signoff/dotap.limits.toml."""
    with open(os.path.join(ROOT, "signoff", "dotap.limits.toml"), "rb") as handle:
        lim = tomllib.load(handle)
    return {c["name"]: c for c in lim["corner"]}


def header(corner, extra=None):
    """The lines that signoff puts at the top of a corner's deck (as in its run.sp)."""
    c = corners()[corner]
    lines = [f"* budget probe at {corner}",
             f".include {PDK}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    for key, val in c["params"].items():
        lines.append(f".param {key}={val}")
    for key, val in (extra or {}).items():
        lines.append(f".param {key}={val}")
    return "\n".join(lines) + "\n"


def leaf(name):
    """A leaf cell of cells/ as text."""
    with open(os.path.join(ROOT, "cells", name + ".sp")) as handle:
        return handle.read()


def run_ngspice(deck_path, log_path):
    """Runs `ngspice -b deck` in the deck's folder with one thread; returns (rc, cpu_s, wall_s)
    where cpu_s is the child's user + system time (resource.getrusage of the children)."""
    folder = os.path.dirname(deck_path)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                     f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    with open(log_path, "w") as log:
        rc = subprocess.call(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return rc, cpu, time.time() - t0


def log_values(log_path, names):
    """`name = number` lines of an ngspice log, {name: float}; missing names are absent."""
    found = {}
    with open(log_path) as handle:
        for line in handle:
            m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m and m.group(1) in names:
                found[m.group(1)] = float(m.group(2))
    return found
