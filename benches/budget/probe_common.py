"""Shared pieces of the budget probes (benches/budget/README.md): the corners of the
locked limits file, the deck header that signoff writes for a corner, the leaf cells, and
the run of a probe's deck. A deck runs through model/measure.py's run_deck, the project's
one ngspice runner: it writes the deck, runs `ngspice -b` in the deck's folder, fails on a
non-zero exit or an error in the log, and returns the log's `name = number` figures (the
last of each name) with the process's own CPU time (its rusage). Here it is given the
start-up file that signoff writes in its run folders (one thread, the kit's OSDI model)."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402  (the one ngspice runner and `name = number` reader)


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


def run_probe(folder, name, text):
    """Writes the start-up file in folder, then runs the deck `text` as folder/NAME.sp with
    measure.run_deck (log folder/NAME.log); returns its result: "values" (the log's
    `name = number` figures), "log", "cpu_s" (the ngspice process's user + system time),
    "wall_s". Exits with the probe's message when the run fails (measure.Failed)."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    try:
        return measure.run_deck(folder, name, text)
    except measure.Failed as error:
        sys.exit(f"{os.path.basename(sys.argv[0])}: {error}")


def figures(result, names, probe):
    """The figures `names` of a run_probe result, in that order; exits naming the missing."""
    missing = [n for n in names if n not in result["values"]]
    if missing:
        sys.exit(f"{probe}: not in {result['log']}: {', '.join(missing)}")
    return [result["values"][n] for n in names]
