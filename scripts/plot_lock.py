#!/usr/bin/env python3
"""Draw the lock transient of the loop bench: control voltage, phase error, band and tap.

Runs the loop bench through signoff at one corner and point (by default tt, 4.0 GHz, a
200 ps tree), reads the waveforms that the run wrote (loop.dat in its run folder), and
draws docs/plots/lock_4g_tt.png. The figure's title names the run (command, corner, commit).

    python3 scripts/plot_lock.py [--corner tt] [--fin 4.0] [--tree 200] [--no-run]
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from loop_post import through_line  # noqa: E402
from waves import rises, wrdata  # noqa: E402  (the shared waveform measures)


def commit():
    out = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "cells", "benches", "rtl"],
                           capture_output=True, text=True).stdout.strip()
    return (out.stdout.strip() or "uncommitted") + ("+changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fin", default="4.0")
    parser.add_argument("--tree", default="200")
    parser.add_argument("--no-run", action="store_true", help="draw from the last run of the same point")
    parser.add_argument("--dat", help="draw from this loop.dat (e.g. a run of signoff run) instead of running")
    parser.add_argument("--run-name", help="with --dat: the run to name in the title, with its commit")
    parser.add_argument("--out", default=str(ROOT / "docs" / "plots" / "lock_4g_tt.png"))
    args = parser.parse_args()

    command = ["signoff", "sim", "signoff/dotap.toml", "loop", "--corner", args.corner,
               "--at", f"fin_ghz={args.fin}", "--at", f"tree_ps={args.tree}"]
    if not args.no_run and not args.dat:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout.strip())
        if done.returncode:
            sys.exit(done.stderr.strip() or "the loop bench failed")
    runs = sorted((ROOT / "build" / "signoff" / "dotap.sim.loop" / "spec" / "loop").glob(f"{args.corner}*/loop.dat"),
                  key=os.path.getmtime)
    if args.dat:
        runs = [Path(args.dat)]
        command = (args.run_name or str(args.dat)).split()
    if not runs or not runs[-1].exists():
        sys.exit("no loop.dat: the loop bench did not write its waveforms")
    path = runs[-1]
    col = wrdata(path)
    t = col["time"]
    vh = 0.5 * col["xip.p0"].max()
    clk = rises(t, col["clk_in"], vh)
    period = np.median(np.diff(clk))
    taps = [rises(t, col[f"xip.p{i}"], vh) for i in range(9)]
    t0s, delays = through_line(taps, taps[0])
    err = [(d - period) * 1e12 for d in delays]
    bits = [col[f"band{i}"] > vh for i in range(24)]
    code = sum(bits[3 * k] + 2 * bits[3 * k + 1] + 4 * bits[3 * k + 2] for k in range(8))
    sel = sum((col[f"s{i}"] > vh).astype(int) << i for i in range(3))
    lock = rises(t, col["locked"], vh)

    fig, axes = plt.subplots(4, 1, figsize=(7.5, 7.5), sharex=True)
    axes[0].plot(t * 1e9, col["xip.vctrl"], lw=0.8)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(np.array(t0s) * 1e9, err, ".", ms=2)
    axes[1].set_ylabel("D - T (ps)")
    axes[1].set_ylim(max(min(err), -120), min(max(err), 120))
    axes[1].axhline(0, color="k", lw=0.5)
    axes[2].step(t * 1e9, code, where="post")
    axes[2].set_ylabel("band code L")
    axes[3].step(t * 1e9, sel, where="post")
    axes[3].set_ylabel("tap sel")
    axes[3].set_xlabel("time (ns)")
    for ax in axes:
        ax.grid(alpha=0.3)
        for tl in lock[:1]:
            ax.axvline(tl * 1e9, color="g", lw=0.8, ls="--")
    # A run of this script names the checkout it ran in; with --dat the run was made
    # elsewhere, and --run-name names it with its commit.
    where = "" if args.dat else f" @ {commit()}"
    fig.suptitle(f"Dotap lock transient, {args.corner}, {args.fin} GHz, tree {args.tree} ps\n"
                 f"run: {' '.join(command)}{where}", fontsize=8)
    fig.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
