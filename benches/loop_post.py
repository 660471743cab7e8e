#!/usr/bin/env python3
"""Figures of the loop bench, from the waveforms that benches/loop.sp wrote in its run folder.

Reads $SIGNOFF_DIR/loop.dat (ngspice wrdata, one time column, names in the first line) and
prints, as `name = number`:

  delay_periods  the line's delay from its input (the first tap p0, the input of the first
                 cell) to its last tap p8, as a multiple of the input period. Each edge is
                 followed through the line, p0 -> p1 -> ... -> p8 (the first rise of each tap
                 after the rise of the one before), so a harmonic lock reads 2.
  spe_ps         static phase error: |mean over the window of (p8 - p0 delay) - T|
  skew_ps        residual skew: |mean over the window of (return edge fb_in - nearest
                 clk_in edge)|, the difference folded to the nearest input edge. Not
                 printed when fewer than 50 return edges reach fb_in in the window (the
                 tree fixture can swallow the clock at the slow corners; return_edges says
                 how many came), so that the skew rows fail as not measured while the lock
                 and phase-error figures, which do not depend on the tree, still stand
  locked_flag    1: the controller's `locked` rose. If it never rose, the row figures are
                 not printed: the same measures over the last 50 cycles of the run are printed
                 as nolock_delay_periods, nolock_spe_ps, nolock_skew_ps (where the loop sits),
                 and the script exits non-zero, so that the rows fail as not measured
  band_code, sel the line's band code L (sum of the cells' band values) and the tap select
                 at the end of the window
  vctrl_v        control voltage at the end of the window

The window is 50 input cycles (the least that the specification allows), starting 4 cycles
after `locked` rose. The period T is taken from the input clock's own edges. Thresholds
are half the supply of the corner ($SIGNOFF_VDD).
"""
import os
import re
import sys

import numpy as np

from waves import rises, wrdata  # the shared waveform measures (benches/waves.py)

WINDOW = 50
SKIP = 4


def ngspice_cpu(folder):
    """ngspice's CPU time for the run in folder, or None: the cpu_s line that the deck's
    last command (benches/cpu.sh, the process's rusage) wrote into run.log."""
    log = os.path.join(folder, "run.log")
    cpu = None
    if os.path.exists(log):
        for line in open(log, errors="replace"):
            m = re.match(r"\s*cpu_s = ([0-9.]+)\s*$", line)
            if m:
                cpu = float(m.group(1))
    return cpu


def through_line(taps, starts):
    """Follow each rising edge of p0 in starts through p1 ... p8 (the first rise of each tap
    after the rise of the one before); return the starts that made it and their delays."""
    done, delays = [], []
    for t0 in starts:
        now = t0
        for edges in taps[1:]:
            later = edges[edges > now]
            if not len(later):
                break
            now = later[0]
        else:
            done.append(t0)
            delays.append(now - t0)
    return done, delays


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, "loop.dat")
    col = wrdata(path)
    if len(col["time"]) < 100:
        sys.exit(f"loop_post: {path} holds too few rows")
    t = col["time"]
    vh = 0.5 * vdd

    clk = rises(t, col["clk_in"], vh)
    period = float(np.median(np.diff(clk)))
    lock_times = rises(t, col["locked"], vh)
    locked = len(lock_times) > 0
    start = lock_times[0] + SKIP * period if locked else t[-1] - (WINDOW + 2) * period

    taps = [rises(t, col[f"xip.p{i}"], vh) for i in range(9)]
    _, delays = through_line(taps, taps[0][taps[0] >= start][:WINDOW])
    if len(delays) < 50:
        sys.exit(f"loop_post: only {len(delays)} edges went through the line in the window")
    delays = np.array(delays)

    fb = rises(t, col["fb_in"], vh)
    fb = fb[fb >= start][:WINDOW]
    diff = None
    if len(fb) >= 50:
        nearest = clk[np.clip(np.searchsorted(clk, fb), 1, len(clk) - 1)]
        before = clk[np.clip(np.searchsorted(clk, fb) - 1, 0, len(clk) - 1)]
        diff = np.where(np.abs(fb - nearest) < np.abs(fb - before), fb - nearest, fb - before)

    end = np.searchsorted(t, start + WINDOW * period) - 1
    bits = [col[f"band{i}"][end] > vh for i in range(24)]
    code = sum(bits[3 * k] + 2 * bits[3 * k + 1] + 4 * bits[3 * k + 2] for k in range(8))
    sel = sum((col[f"s{i}"][end] > vh) << i for i in range(3))

    pre = "" if locked else "nolock_"
    print(f"period_ps = {period * 1e12:.4f}")
    print(f"locked_flag = {int(locked)}")
    print(f"{pre}delay_periods = {delays.mean() / period:.5f}")
    print(f"{pre}spe_ps = {abs(delays.mean() - period) * 1e12:.4f}")
    print(f"spe_signed_ps = {(delays.mean() - period) * 1e12:.4f}")
    if diff is not None:
        print(f"{pre}skew_ps = {abs(diff.mean()) * 1e12:.4f}")
        print(f"skew_signed_ps = {diff.mean() * 1e12:.4f}")
    else:
        print(f"return_edges = {len(fb)}")
    print(f"band_code = {code}")
    print(f"sel = {sel}")
    print(f"vctrl_v = {col['xip.vctrl'][end]:.4f}")
    print(f"window_edges = {len(delays)}")
    # The deck's CPU time: the deck itself prints cpu_s (benches/cpu.sh); a run without it fails.
    if ngspice_cpu(folder) is None:
        sys.exit(f"loop_post: no CPU time (cpu_s) in {os.path.join(folder, 'run.log')}")
    if not locked:
        sys.exit("loop_post: the controller's locked never rose; no row figure is printed")


if __name__ == "__main__":
    main()
