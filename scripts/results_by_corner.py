#!/usr/bin/env python3
"""Print the loop, model, agreement and power-up rows of a signoff run by corner, as Markdown
tables (for the README).

Reads the run's spec/values.csv (written by signoff: row, where, value, unit, netlist) and
prints, for each corner, the worst of each loop row over the points that the row holds
there: lock (delay_periods, the value farthest from 1), static phase error and residual
skew at 4.0 GHz (over the four trees), and the same at 2.0 GHz. Then, from the loop
bench's run folders beside it (spec/loop/<point>/: the deck's run.log and the post
script's post.log), the lock time tlock_ns (from the release of reset) and the CPU time
cpu_s of each run, by corner: least and greatest over the four trees at 4.0 GHz, and the
2.0 GHz run. Then the model rows (model bench), the agreement row and the power-up rows by
corner, and the CPU time of those benches' runs (their cpu_s, from their run folders); last,
each bench's CPU seconds summed over its runs.

    python3 scripts/results_by_corner.py build/signoff/dotap/spec/values.csv
"""
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLUMNS = [  # (row, header, worst-of rule)
    ("lock_4g", "lock 4.0 GHz (periods)", "far1"),
    ("phase_error_4g", "spe 4.0 GHz (ps)", "max"),
    ("skew_4g", "skew 4.0 GHz (ps)", "max"),
    ("lock_2g", "lock 2.0 GHz (periods)", "far1"),
    ("phase_error_2g", "spe 2.0 GHz (ps)", "max"),
    ("skew_2g", "skew 2.0 GHz (ps, no limit)", "max"),
]


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    values = {}
    with open(sys.argv[1], newline="") as handle:
        for rec in csv.DictReader(handle):
            corner = rec["where"].split()[0]
            values.setdefault((rec["row"], corner), []).append(float(rec["value"]))
    print("| corner | " + " | ".join(h for _, h, _ in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for corner in CORNERS:
        cells = []
        for row, _, rule in COLUMNS:
            got = values.get((row, corner))
            if not got:
                cells.append("not measured")
            elif rule == "far1":
                cells.append(f"{max(got, key=lambda v: abs(v - 1)):.4f}")
            else:
                cells.append(f"{max(got):.2f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")
    runs(Path(sys.argv[1]).parent / "loop")
    others(values, Path(sys.argv[1]).parent)
    cpu_by_bench(Path(sys.argv[1]).parent)


BENCH_LOGS = [  # (bench, the log that holds each run's cpu_s: the process's rusage)
    ("line", "run.log"), ("loop", "run.log"), ("powerup", "run.log"),
    ("model", "command.log"), ("agreement", "command.log"), ("logic", "command.log"),
]


def cpu_by_bench(spec):
    """Each bench's CPU seconds in the run: the sum of its runs' cpu_s (benches/cpu.sh for
    decks, the children's and the script's rusage for commands), the runs counted, the
    longest run. A run folder without a cpu_s line is counted as missing, not as zero."""
    print()
    print("| bench | runs | CPU s (sum) | longest run (s) | runs without cpu_s |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, log in BENCH_LOGS:
        folders = sorted(p.parent for p in (spec / bench).glob("*/" + log))
        got = [figure(d / log, "cpu_s") for d in folders]
        have = [g for g in got if g is not None]
        total += sum(have)
        print(f"| {bench} | {len(folders)} | {sum(have):.0f} | "
              f"{(max(have) if have else 0):.0f} | {len(got) - len(have)} |")
    print(f"| all | | {total:.0f} | | |")


OTHER = [  # (row, header, format)
    ("temp_ramp", "ramp peak err (ps)", "{:.2f}"),
    ("temp_ramp_band_step", "ramp band steps", "{:.0f}"),
    ("step_down", "lock 4->2 (ns)", "{:.1f}"),
    ("step_up", "lock 2->4 (ns)", "{:.1f}"),
    ("bandwidth_2g", "bw 2.0 GHz (MHz)", "{:.1f}"),
    ("bandwidth_4g", "bw 4.0 GHz (MHz)", "{:.1f}"),
    ("model_agreement", "agreement (%)", "{:.1f}"),
    ("powerup_bias", "power-up bias (ns)", "{:.2f}"),
    ("powerup_line", "power-up line (ns)", "{:.2f}"),
    ("powerup_first_step", "power-up first step (ns)", "{:.2f}"),
]


def others(values, spec):
    print()
    print("| corner | " + " | ".join(h for _, h, _ in OTHER) + " |")
    print("|---" * (len(OTHER) + 1) + "|")
    for corner in CORNERS:
        cells = []
        for row, _, fmt in OTHER:
            got = values.get((row, corner))
            cells.append(fmt.format(max(got)) if got else "not measured")
        print(f"| {corner} | " + " | ".join(cells) + " |")
    print()
    print("| corner | CPU model (s) | CPU agreement (s) | CPU power-up (s) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        cells = []
        for bench, log in (("model", "command.log"), ("agreement", "command.log"), ("powerup", "run.log")):
            found = [figure(d / log, "cpu_s") for d in sorted((spec / bench).glob(corner + "*"))
                     if d.name == corner or d.name.startswith(corner + "_")]
            found = [f for f in found if f is not None]
            cells.append(f"{max(found):.0f}" if found else "not measured")
        print(f"| {corner} | " + " | ".join(cells) + " |")


def figure(path, name):
    """The last `name = number` of a log, or None."""
    found = None
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            m = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
            if m:
                try:
                    found = float(m.group(1))
                except ValueError:
                    pass
    return found


def runs(folder):
    got = {}
    for run in sorted(folder.glob("*_fin_ghz_*")):
        corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if run.name.startswith(c + "_")), None)
        fin = re.search(r"fin_ghz_([0-9.]+)", run.name)
        if not corner or not fin:
            continue
        got.setdefault((corner, fin.group(1)), []).append(
            (figure(run / "run.log", "tlock_ns"), figure(run / "run.log", "cpu_s")))
    if not got:
        print(f"\nno loop run folders in {folder}")
        return
    print()
    print("| corner | tlock 4.0 GHz (ns) | tlock 2.0 GHz (ns) | CPU 4.0 GHz (s) | CPU 2.0 GHz (s) |")
    print("|---|---|---|---|---|")

    def span(values):
        values = [v for v in values if v is not None]
        if not values:
            return "not measured"
        return f"{min(values):.1f}" if min(values) == max(values) else f"{min(values):.1f} to {max(values):.1f}"
    for corner in CORNERS:
        four, two = got.get((corner, "4.0"), []), got.get((corner, "2.0"), [])
        print(f"| {corner} | {span([a for a, _ in four])} | {span([a for a, _ in two])} | "
              f"{span([b for _, b in four])} | {span([b for _, b in two])} |")


if __name__ == "__main__":
    main()
