#!/usr/bin/env python3
"""Draw the delay line's tuning curves: line delay against vctrl/vdd, one curve a band.

Runs the line bench through signoff at one corner (from the project's root), reads the
`d_b<B>_v<P>_ps = x` lines of its run.log (B = 0..7, P = 40..70 in steps of 5), and draws
docs/plots/line_tuning_<corner>.png: every band's curve, the control window (0.40 to 0.70
of vdd) and the 250 ps and 500 ps lines (the line at one period of 4.0 and 2.0 GHz). The
title names the run: the signoff command with its corner, and the commit of cells/ and
benches/ ("+changes" when they differ from it). Exits non-zero when the run fails or a
value is missing. The line bench takes about 80 s of one core at tt.

    python3 scripts/plot_tuning.py [--corner tt] [--config signoff/dotap.toml] [--no-run]
"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = "line"
BANDS = range(8)
POINTS = [40, 45, 50, 55, 60, 65, 70]
WINDOW = (0.40, 0.70)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def commit():
    out = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "cells", "benches"],
                           capture_output=True, text=True).stdout.strip()
    return (out.stdout.strip() or "uncommitted") + ("+changes" if dirty else "")


def read_figures(log):
    """Every `name = number` line of a run.log (the last value of a name wins)."""
    figures = {}
    elapsed = None
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
        elif line.startswith("Total elapsed time"):
            elapsed = line.split("=")[-1].strip()
    return figures, elapsed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/dotap.toml")
    parser.add_argument("--no-run", action="store_true", help="draw from the last run of the same corner")
    parser.add_argument("--out", default=None, help="default: docs/plots/line_tuning_<corner>.png")
    args = parser.parse_args()

    config = Path(args.config)
    stem = config.stem
    command = ["signoff", "sim", str(config), BENCH, "--corner", args.corner]
    if not args.no_run:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout.strip())
        if done.returncode:
            print(done.stderr.strip(), file=sys.stderr)
            sys.exit(f"the line bench failed (exit {done.returncode}): {' '.join(command)}")
    log = ROOT / "build" / "signoff" / f"{stem}.sim.{BENCH}" / "spec" / BENCH / args.corner / "run.log"
    if not log.is_file():
        sys.exit(f"no run.log at {log}")
    figures, elapsed = read_figures(log)

    missing = []
    curves = {}
    for band in BANDS:
        ys = []
        for point in POINTS:
            value = figures.get(f"d_b{band}_v{point}_ps")
            if value is None or not math.isfinite(value) or value <= 0:
                missing.append(f"d_b{band}_v{point}_ps")
            ys.append(value)
        curves[band] = ys
    if missing:
        sys.exit(f"{log}: missing or invalid values: {', '.join(missing)}")

    out = Path(args.out) if args.out else ROOT / "docs" / "plots" / f"line_tuning_{args.corner}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    xs = [p / 100 for p in POINTS]
    fig, ax = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    ax.axvspan(*WINDOW, color="0.93", zorder=0, label="control window")
    for edge in WINDOW:
        ax.axvline(edge, color="0.5", linewidth=0.8, zorder=1)
    for band in BANDS:
        ax.plot(xs, curves[band], marker="o", markersize=3, linewidth=1.2, label=f"band {band}")
    for delay, text in ((250, "250 ps (4.0 GHz)"), (500, "500 ps (2.0 GHz)")):
        ax.axhline(delay, color="k", linestyle="--", linewidth=0.8)
        ax.text(WINDOW[0] + 0.005, delay, text, va="bottom", fontsize=7)
    ax.set_xlabel("vctrl / vdd")
    ax.set_ylabel("line delay p0 to p8 (ps)")
    ax.set_xlim(WINDOW[0] - 0.04, WINDOW[1] + 0.04)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=6, ncol=3, loc="upper right")
    summary = []
    for name, label, unit in (("min_delay_ps", "min", "ps"), ("max_delay_ps", "max", "ps"),
                              ("band_overlap_pct", "overlap", "%")):
        if name in figures:
            summary.append(f"{label} {figures[name]:.1f} {unit}")
    if elapsed:
        summary.append(f"bench CPU {float(elapsed):.0f} s")
    run = " ".join(command) + ("" if not args.no_run else " (last run)")
    ax.set_title(f"{run}\ncorner {args.corner}, commit {commit()}\n" + ", ".join(summary), fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    size = out.stat().st_size
    print(f"wrote {out} ({size} bytes) from {log}" + (f" (bench CPU {elapsed} s)" if elapsed else ""))
    if size >= 100_000:
        sys.exit(f"{out} is {size} bytes: keep the plot under 100 kB")


if __name__ == "__main__":
    main()
