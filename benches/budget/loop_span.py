#!/usr/bin/env python3
"""Runs the budget probe benches/budget/loop_span.sp (its header) at one corner, with the
project's cells as signoff writes them (CELLS, the cells.spice of a signoff run folder of
a deck bench, e.g. the power-up bench's), and prints the CPU at 2, 6 and 10 ns of
simulated time, the cost a nanosecond from 2 to 10 ns and the start (0 to 2 ns).

    python3 benches/budget/loop_span.py RUN_FOLDER CORNER RIPPLE_MVPP CELLS
"""
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(__file__))
from probe_common import ROOT, figures, header, run_probe  # noqa: E402


def main():
    out, corner, mvpp, cells = sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4]
    os.makedirs(out, exist_ok=True)
    shutil.copy(cells, os.path.join(out, "cells.spice"))
    for name in ("vcdl.sp", "dotap.sp"):
        shutil.copy(os.path.join(ROOT, "cells", name), os.path.join(out, name))
    shutil.copy(os.path.join(ROOT, "benches", "tree.sp"), os.path.join(out, "tree.sp"))
    with open(os.path.join(ROOT, "benches", "budget", "loop_span.sp")) as handle:
        text = handle.read()
    first, rest = text.split("\n", 1)
    rest = rest.replace("CPU_SH", os.path.join(ROOT, "benches", "cpu.sh"))
    rest = rest.replace(".param ripple_mvpp=20", f".param ripple_mvpp={mvpp:g}")
    res = run_probe(out, "span", first + "\n" + header(corner) + rest)
    spans = (2, 6, 10)
    cpus = figures(res, [f"cpu_at_{s}ns_s" for s in spans], f"loop_span at {corner}")
    cpu, wall = res["cpu_s"], res["wall_s"]
    for s, c in zip(spans, cpus):
        print(f"cpu_at_{s}ns_s = {c:.1f}")
    print(f"start_cpu_s = {cpus[0]:.1f}")
    print(f"cpu_s_per_ns = {(cpus[2] - cpus[0]) / 8:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    main()
