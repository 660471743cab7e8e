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
  window_start_ns, window_cycles   where the window starts (from the run's start) and its
                 length in input cycles
  clk_duty_pct, clk_min_pulse_ps   clk_out's duty cycle (its high time over the window's
                 whole periods of clk_out, %) and its least pulse width (high or low) over
                 the window
  clk_run_duty_pct, clk_run_min_pulse_ps   the same over the whole run after the release
                 of rst_n (tap steps and band steps included: a separate figure)
  clk_out_min_pulse_ps, clk_out_min_pulse_frac, clk_out_min_pulse_at_ns, clk_out_pulses
                 the narrowest high or low pulse of clk_out at half the supply over the whole
                 run, from its first crossing after the release of rst_n to its last crossing
                 before the run's end (every pulse whose two edges both lie in that span: the
                 band search, the tap search, every tap step and any band step after lock
                 included); the same over the input period T; where that pulse begins (ns
                 from the run's start); and how many pulses were measured. It starts at the
                 release because that is where the controller starts to move the select and
                 the bands (before it, the IP is held in reset with sel = 0 and the start band
                 while the supply and the line settle from the run's uic start, and no tap
                 step can happen); the first crossing after the release bounds the first whole
                 pulse, so a pulse cut by the release itself is never counted. A run with
                 fewer than two crossings after the release fails (not measured)
  late_share, over_share   the skew decisions as read in the window: the share of 1s of
                 late (dotap_skewhc, 1 when the return edge comes later than theta_lo = -T/16
                 after the input edge) and of over (dotap_skewov, 1 when it comes later than
                 theta_hi = +3T/32), each read half an input period after every rising edge
                 of clk_in in the window (the decisions' flops have settled by then). late
                 1 and over 0 on every sample: the return edge sits inside the tracking
                 window [theta_lo, theta_hi); a share between 0 and 1: it sits on a threshold
  en_p0_ps, en_p8_ps   the main detector's enable (en_m, the retimed !pd_rst) at each of its
                 rises after the release: the least time from the last rise of p0 before it
                 to it, and from it to the next rise of p8 (the enable must come after a p0
                 edge and before the p8 edge of that same input edge); en_rises says how
                 many rises were measured

The window is 50 input cycles (the least that the specification allows), starting 4 cycles
after `locked` rose, in which `locked`, the band code and sel hold still. If any of them
changes inside it, the window starts again 4 cycles after the last change (and after
`locked` is high again); a run with no such window of 50 cycles before its end prints no
row figure and exits non-zero with a message. The period T is taken from the input clock's
own edges. Thresholds are half the supply of the corner ($SIGNOFF_VDD).
"""
import os
import re
import sys

import numpy as np

from waves import crossings, rises, wrdata  # the shared waveform measures (benches/waves.py)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import core  # noqa: E402  (line_bits: a cell's band bits from cells/vcdl.sp)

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


def band_codes(col, vh):
    """The line's band code L at every sample: the sum of the eight cells' sub-bands, cell k's
    in band<bits k + j> with weight 2^j; the bits a cell from cells/vcdl.sp's band ports
    (model/core.py's line_bits: 5 on the line of issue 14, codes 0..248). A band line missing
    from the run's columns fails."""
    bits = core.line_bits()
    names = [f"band{i}" for i in range(core.CELLS * bits)]
    missing = [n for n in names if n not in col]
    if missing:
        sys.exit(f"loop_post: the run saved no {', '.join(missing)}")
    high = [col[n] > vh for n in names]
    return sum(high[bits * k + j] * (1 << j) for k in range(core.CELLS) for j in range(bits))


def still_window(t, state, lock_rise, period):
    """The start of the first window of WINDOW input cycles, SKIP cycles after `locked` rose,
    in which state (an integer a sample: locked, band code and sel together) holds still;
    None when the run has no such window. A change restarts the window SKIP cycles after it."""
    start = lock_rise + SKIP * period
    changes = t[1:][np.diff(state) != 0]
    while start + WINDOW * period <= t[-1]:
        i0, i1 = np.searchsorted(t, [start, start + WINDOW * period])
        seg = state[i0:i1 + 1]
        if len(seg) and np.all(seg == seg[0]):
            return start
        later = changes[(changes > start) & (changes <= t[min(i1, len(t) - 1)])]
        start = later[-1] + SKIP * period
    return None


def pulses(t, v, vh, t0, t1):
    """clk_out's duty cycle (%) and least pulse width (s) over [t0, t1]: the high time over
    the whole periods from its first rising crossing to its last, and the least high or
    low pulse between crossings that lie wholly inside; (None, None) if fewer than two
    rises."""
    up = crossings(t, v, vh, rising=True)
    dn = crossings(t, v, vh, rising=False)
    up = up[(up >= t0) & (up <= t1)]
    dn = dn[(dn >= t0) & (dn <= t1)]
    if len(up) < 2:
        return None, None
    edges = np.sort(np.concatenate([up, dn]))
    kind = np.isin(edges, up)
    widths = np.diff(edges)
    least = float(widths.min()) if len(widths) else None
    span0, span1 = up[0], up[-1]
    high = 0.0
    for k in range(len(edges) - 1):
        if kind[k] and edges[k] >= span0 and edges[k + 1] <= span1:
            high += edges[k + 1] - edges[k]
    return 100.0 * high / (span1 - span0), least


def least_pulse(t, v, vh, t0, t1):
    """The narrowest high or low pulse of v at vh between its first crossing after t0 and
    its last crossing before t1: (width, start of that pulse, number of pulses); (None,
    None, 0) with fewer than two crossings. A pulse is the time between two consecutive
    crossings (one rising, one falling), so a runt that crosses vh counts as a pulse."""
    edges = np.sort(np.concatenate([crossings(t, v, vh, rising=True),
                                    crossings(t, v, vh, rising=False)]))
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 2:
        return None, None, 0
    widths = np.diff(edges)
    k = int(np.argmin(widths))
    return float(widths[k]), float(edges[k]), len(widths)


def shares(t, col, names, clk, vh, t0, t1, period):
    """The share of 1s of each decision in names, read half a period after every rise of
    clk_in in [t0, t1)."""
    at = clk[(clk >= t0) & (clk < t1)] + 0.5 * period
    at = at[at <= t[-1]]
    return {name: (float(np.mean(np.interp(at, t, col[name]) > vh)) if len(at) else None)
            for name in names}, len(at)


def enable_margins(t, col, vh, t_rel):
    """Least time from the last p0 rise to each rise of en_m after t_rel, and from it to the
    next p8 rise; and the number of rises measured."""
    en = rises(t, col["xip.en_m"], vh)
    en = en[en > t_rel]
    p0 = rises(t, col["xip.p0"], vh)
    p8 = rises(t, col["xip.p8"], vh)
    m0, m8 = [], []
    for e in en:
        before, after = p0[p0 < e], p8[p8 > e]
        if len(before) and len(after):
            m0.append(e - before[-1])
            m8.append(after[0] - e)
    return (min(m0) if m0 else None), (min(m8) if m8 else None), len(m0)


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
    codes = band_codes(col, vh)
    sels = sum((col[f"s{i}"] > vh).astype(int) << i for i in range(3))
    state = (col["locked"] > vh).astype(int) * 4096 + codes * 8 + sels
    still = True
    if locked:
        start = still_window(t, state, lock_times[0], period)
        if start is None:
            still = False
            start = t[-1] - (WINDOW + 2) * period
    else:
        start = t[-1] - (WINDOW + 2) * period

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
    code = int(codes[end])
    sel = int(sels[end])
    t_rel = rises(t, col["rst_n"], vh)
    t_rel = t_rel[0] if len(t_rel) else t[0]
    duty, least = pulses(t, col["clk_out"], vh, start, start + WINDOW * period)
    run_duty, run_least = pulses(t, col["clk_out"], vh, t_rel, t[-1])
    out_least, out_least_at, out_pulses = least_pulse(t, col["clk_out"], vh, t_rel, t[-1])
    en_p0, en_p8, en_n = enable_margins(t, col, vh, t_rel)
    flags, n_read = shares(t, col, ("late", "over"), clk, vh, start, start + WINDOW * period,
                           period)

    pre = "" if locked and still else "nolock_"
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
    print(f"window_start_ns = {start * 1e9:.4f}")
    print(f"window_cycles = {WINDOW}")
    for name in ("late", "over"):
        if flags[name] is None:
            sys.exit(f"loop_post: {name} could not be read in the window (no clk_in edge)")
        print(f"{name}_share = {flags[name]:.3f}")
    print(f"flag_reads = {n_read}")
    for name, value, scale, fmt in (("clk_duty_pct", duty, 1.0, ".3f"),
                                    ("clk_min_pulse_ps", least, 1e12, ".3f"),
                                    ("clk_run_duty_pct", run_duty, 1.0, ".3f"),
                                    ("clk_run_min_pulse_ps", run_least, 1e12, ".3f"),
                                    ("clk_out_min_pulse_ps", out_least, 1e12, ".3f"),
                                    ("clk_out_min_pulse_frac",
                                     None if out_least is None else out_least / period,
                                     1.0, ".4f"),
                                    ("clk_out_min_pulse_at_ns", out_least_at, 1e9, ".4f"),
                                    ("en_p0_ps", en_p0, 1e12, ".3f"),
                                    ("en_p8_ps", en_p8, 1e12, ".3f")):
        if value is None:
            sys.exit(f"loop_post: {name} could not be measured (too few edges)")
        print(f"{name} = {value * scale:{fmt}}")
    print(f"en_rises = {en_n}")
    print(f"clk_out_pulses = {out_pulses}")
    # The deck's CPU time: the deck itself prints cpu_s (benches/cpu.sh); a run without it fails.
    if ngspice_cpu(folder) is None:
        sys.exit(f"loop_post: no CPU time (cpu_s) in {os.path.join(folder, 'run.log')}")
    if not locked:
        sys.exit("loop_post: the controller's locked never rose; no row figure is printed")
    if not still:
        sys.exit(f"loop_post: no window of {WINDOW} input cycles after lock in which locked, "
                 "the band code and sel hold still; no row figure is printed")


if __name__ == "__main__":
    main()
