#!/usr/bin/env python3
"""Budget probe "faults" (benches/budget/README.md): the cost of one planted-fault rerun,
which reruns its row's bench at every corner, measured as one run of a short bench at one
corner through `signoff sim`. Prints the CPU of every child process (resource.getrusage of
the children: signoff, ngspice, the post), the wall time, and the bench's own cpu_s lines.

    python3 benches/budget/bench_cost.py RUN_FOLDER BENCH CORNER
"""
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


def main():
    out, bench, corner = sys.argv[1], sys.argv[2], sys.argv[3]
    t0 = time.time()
    proc = subprocess.run(["signoff", "sim", "signoff/dotap.toml", bench, "--corner", corner,
                           "-j", "1", "--out", out], cwd=ROOT, capture_output=True, text=True)
    wall = time.time() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(proc.stdout.strip())
    if proc.returncode != 0:
        print(proc.stderr.strip())
        sys.exit(f"bench_cost: signoff sim {bench} at {corner} exited {proc.returncode}")
    print(f"bench = {bench}")
    print(f"corner = {corner}")
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    main()
