#!/usr/bin/env python3
"""Figures of the frequency-step deck (benches/blocks/step.sp), from the waveforms that it
wrote in its run folder, and the one set of measures that scripts/plot_step.py applies to
both sides of the comparison (these transistors and the model's step scenario).

    python3 benches/blocks/step_post.py [FOLDER]     (FOLDER: $SIGNOFF_DIR or .; reads step.dat)

The data, the same kind on both sides:
  edges   one row an input edge that went through the line: the input edge's time (clk_in's
          rise at vdd/2; the model: the edge's time) and the line's delay D from its first
          tap p0 to its last tap p8 (rising at vdd/2, each edge followed tap by tap as in
          benches/loop_post.py; the model: the eight cells' delay of that edge)
  cycles  one row a logic cycle, at clk_lg's rise: vctrl there, the controller's band code,
          sel, locked and lol just after it (the transistors: 50 ps after the rise; the model:
          its outputs read after the edge), and the window flags lag_w, lead_w, hdet, vc_hi,
          vc_lo at clk_lg's falling edge before it (where their synchronisers' first flop
          takes them; the model: the values on the controller's inputs at that edge)
The time reference is the first new edge (step_figures): the first input edge whose spacing
from the edge before differs from the old period T0 by more than 1 ps. T is T0 for the edges
before it and T1 (the new period, the median spacing after it) from it on; "delay in
periods" is D / T.

Printed (`name = number`; times in ns from the first new edge, delays in periods of T):
  t_lock_ns, tlock_ns_before   locked's first rise (from the run's start), and the edges
                      before the step in which locked, the band code and sel held still
  before_d_periods, before_vctrl_v, before_code, before_sel   the mean of D / T0 over the 16
                      edges before the step; the last cycle's state before it
  d_min_W, d_max_W, d_mean_W, vctrl_min_W, vctrl_max_W  over each window W of 10 ns after
                      the step (w0: 0 to 10 ns, w1: 10 to 20, w2: 20 to 30, w3: 30 to 40)
  code_changes, first_code_change_ns, codes_seen   band code changes after the step
  locked_fall_ns      the first cycle after the step with locked = 0 (none: -1)
  locked_cycles_after, cycles_after   cycles after the step with locked = 1, and all cycles
  in_window_edges_last10   edges of the last 10 ns with |D - T1| <= 15 ps
  flag_share_NAME     the share of cycles after the step with each window flag at 1
  end_d_periods, end_vctrl_v, end_code, end_sel, end_locked   at the end of the run
  clk_min_pulse_ps    clk_in's least pulse (high or low) around the step: the deck's input
                      check (the post fails below a quarter of the shorter period)
  cpu_s               the deck's ngspice CPU time (benches/cpu.sh in run.log)
Exit status non-zero when a figure cannot be measured: no step found, `locked` not high and
still for 8 input cycles before the step, too few edges, no CPU time, a short input pulse.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # benches/
from waves import crossings, rises, wrdata  # noqa: E402  (the shared waveform measures)
from loop_post import band_codes, through_line  # noqa: E402

FLAGS = ("lag_w", "lead_w", "hdet", "vc_hi", "vc_lo")
WINDOW_NS = 10.0          # the windows after the step
N_WINDOWS = 4
BASE_EDGES = 16           # the baseline before the step
HOLD_BEFORE = 8           # input cycles that locked, code and sel must hold before the step
LIMIT_PS = 15.0           # |D - T| for an edge in the model rows' lock window
OUT_DELAY = 50e-12        # the controller's outputs are read this long after clk_lg's rise


class StepError(Exception):
    """A figure of the step that cannot be measured."""


# ------------------------------------------------------------------ the transistors' data
def tran_data(folder, vdd):
    """The transistors' edges and cycles (module docstring) from FOLDER/step.dat, in ps."""
    col = wrdata(os.path.join(folder, "step.dat"))
    t = col["time"]
    if len(t) < 100:
        raise StepError(f"{folder}/step.dat holds too few rows")
    vh = 0.5 * vdd
    clk = rises(t, col["clk_in"], vh)
    taps = [rises(t, col[f"xip.p{i}"], vh) for i in range(9)]
    starts, delays = through_line(taps, taps[0])
    starts = np.array(starts)
    # each p0 edge's input edge: the last clk_in rise before it
    k = np.searchsorted(clk, starts) - 1
    ok = k >= 0
    edges = {"t_ps": clk[k[ok]] * 1e12, "d_ps": np.array(delays)[ok] * 1e12}
    lg_up = rises(t, col["clk_lg"], vh)
    lg_dn = crossings(t, col["clk_lg"], vh, rising=False)
    codes = band_codes(col, vh)
    sels = sum((col[f"s{i}"] > vh).astype(int) << i for i in range(3))

    def at(v, tt):
        idx = np.clip(np.searchsorted(t, tt), 0, len(t) - 1)
        return v[idx]
    tr = lg_up[lg_up + OUT_DELAY < t[-1]]
    prev_dn = np.array([lg_dn[lg_dn < x][-1] if np.any(lg_dn < x) else np.nan for x in tr])
    cycles = {"t_ps": tr * 1e12,
              "vctrl": np.interp(tr, t, col["xip.vctrl"]),
              "code": at(codes, tr + OUT_DELAY).astype(int),
              "sel": at(sels, tr + OUT_DELAY).astype(int),
              "locked": (at(col["locked"], tr + OUT_DELAY) > vh).astype(int),
              "lol": (at(col["lol"], tr + OUT_DELAY) > vh).astype(int)}
    have = ~np.isnan(prev_dn)
    for f in FLAGS:
        v = np.zeros(len(tr), int)
        v[have] = (np.interp(prev_dn[have], t, col[f]) > vh).astype(int)
        cycles[f] = v
    # the input check: clk_in's least pulse near the step (its high and low times)
    up = clk
    dn = crossings(t, col["clk_in"], vh, rising=False)
    allx = np.sort(np.concatenate([up, dn]))
    extra = {"clk_in_widths_ps": np.diff(allx) * 1e12, "t_lock_s": rises(t, col["locked"], vh)}
    return edges, cycles, extra


# ------------------------------------------------------------------ one function, both sides
def first_new_edge(t_ps, tol_ps=1.0):
    """(index of the first new edge, T0, T1): the first edge whose spacing from the edge
    before differs from the old period (the median spacing of the first 16 edges' spacings
    before it) by more than tol_ps; T1 the median spacing of the 16 edges after it."""
    dt = np.diff(t_ps)
    t0 = float(np.median(dt[:16]))
    bad = np.nonzero(np.abs(dt - t0) > tol_ps)[0]
    if not len(bad):
        raise StepError("no frequency step in the edges")
    n = int(bad[0]) + 1
    if n + 17 > len(t_ps):
        raise StepError("too few edges after the step")
    t1 = float(np.median(np.diff(t_ps[n:n + 17])))
    return n, t0, t1


def series(edges, cycles, t_first_ps=None):
    """Both sides' series against the time from the first new edge: per edge u_ns and
    D / T (T0 before the step, T1 from it); per cycle u_ns and the cycle's fields."""
    te, de = np.asarray(edges["t_ps"], float), np.asarray(edges["d_ps"], float)
    n, t0, t1 = first_new_edge(te)
    tf = te[n]
    per = np.where(np.arange(len(te)) < n, t0, t1)
    out = {"t_first_ps": tf, "T0_ps": t0, "T1_ps": t1, "n_first": n,
           "edge_u_ns": (te - tf) / 1e3, "edge_d_per": de / per, "edge_err_ps": de - per}
    cyc = {k: np.asarray(v) for k, v in cycles.items()}
    out["cyc_u_ns"] = (cyc["t_ps"] - tf) / 1e3
    for k, v in cyc.items():
        if k != "t_ps":
            out["cyc_" + k] = v
    return out


def step_figures(s, span_ns=WINDOW_NS * N_WINDOWS):
    """The figures (module docstring) of one side's series s (from series()), over span_ns
    after the first new edge."""
    f = {}
    u, dp, err = s["edge_u_ns"], s["edge_d_per"], s["edge_err_ps"]
    cu = s["cyc_u_ns"]
    before = np.nonzero(u < 0)[0]
    if len(before) < BASE_EDGES:
        raise StepError("fewer than 16 edges before the step")
    f["T0_ps"], f["T1_ps"] = s["T0_ps"], s["T1_ps"]
    f["before_d_periods"] = float(np.mean(dp[before[-BASE_EDGES:]]))
    f["before_err_ps"] = float(np.mean(err[before[-BASE_EDGES:]]))
    cb = np.nonzero(cu < 0)[0]
    if not len(cb):
        raise StepError("no logic cycle before the step")
    i = cb[-1]
    f["before_vctrl_v"] = float(s["cyc_vctrl"][i])
    f["before_code"] = int(s["cyc_code"][i])
    f["before_sel"] = int(s["cyc_sel"][i])
    f["before_locked"] = int(s["cyc_locked"][i])
    # locked, code and sel held still over the HOLD_BEFORE input cycles before the step
    hold_ns = HOLD_BEFORE * s["T0_ps"] / 1e3
    w = (cu < 0) & (cu >= -hold_ns - 1e-9)
    if not np.any(w) or not (np.all(s["cyc_locked"][w] == 1) and np.all(s["cyc_code"][w] == f["before_code"])
                             and np.all(s["cyc_sel"][w] == f["before_sel"])):
        raise StepError(f"locked, the band code and sel did not hold for {HOLD_BEFORE} input cycles "
                        "before the step")
    for j in range(N_WINDOWS):
        a, b = j * WINDOW_NS, (j + 1) * WINDOW_NS
        e = (u >= a) & (u < b)
        c = (cu >= a) & (cu < b)
        if not np.any(e) or not np.any(c):
            raise StepError(f"no edge or cycle in window w{j} ({a:g} to {b:g} ns)")
        f[f"d_min_w{j}"] = float(dp[e].min())
        f[f"d_max_w{j}"] = float(dp[e].max())
        f[f"d_mean_w{j}"] = float(dp[e].mean())
        f[f"vctrl_min_w{j}"] = float(s["cyc_vctrl"][c].min())
        f[f"vctrl_max_w{j}"] = float(s["cyc_vctrl"][c].max())
    after = (cu >= 0) & (cu < span_ns)
    codes = s["cyc_code"][after]
    ch = np.nonzero(np.diff(np.concatenate([[f["before_code"]], codes])) != 0)[0]
    f["code_changes"] = int(len(ch))
    f["first_code_change_ns"] = float(cu[after][ch[0]]) if len(ch) else -1.0
    f["codes_seen"] = " ".join(str(int(x)) for x in codes[np.concatenate([[0], ch[ch > 0]])]) if len(codes) else ""
    lk = s["cyc_locked"][after]
    fall = np.nonzero(lk == 0)[0]
    f["locked_fall_ns"] = float(cu[after][fall[0]]) if len(fall) else -1.0
    f["locked_cycles_after"] = int(lk.sum())
    f["cycles_after"] = int(len(lk))
    last = (u >= span_ns - WINDOW_NS) & (u < span_ns)
    f["in_window_edges_last10"] = int(np.sum(np.abs(err[last]) <= LIMIT_PS))
    f["edges_last10"] = int(np.sum(last))
    for name in FLAGS:
        key = "cyc_" + name
        if key in s:
            f[f"flag_share_{name}"] = float(np.mean(s[key][after]))
    e_end = np.nonzero(u < span_ns)[0][-1]
    c_end = np.nonzero(after)[0][-1]
    f["span_ns"] = span_ns
    f["end_d_periods"] = float(dp[e_end])
    f["end_vctrl_v"] = float(s["cyc_vctrl"][c_end])
    f["end_code"] = int(s["cyc_code"][c_end])
    f["end_sel"] = int(s["cyc_sel"][c_end])
    f["end_locked"] = int(s["cyc_locked"][c_end])
    return f


def print_figures(f, prefix=""):
    for k, v in f.items():
        if isinstance(v, float):
            print(f"{prefix}{k} = {v:.6g}")
        else:
            print(f"{prefix}{k} = {v}")


def ngspice_cpu(folder):
    """The cpu_s line that the deck's last command (benches/cpu.sh) wrote into run.log."""
    cpu = None
    log = os.path.join(folder, "run.log")
    if os.path.exists(log):
        for line in open(log, errors="replace"):
            m = re.match(r"\s*cpu_s = ([0-9.]+)\s*$", line)
            if m:
                cpu = float(m.group(1))
    return cpu


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        # outside signoff: the supply from the deck's own run (the first row of v(vdd) is
        # not saved in step.dat; the header that signoff wrote holds .param vdd)
        hdr = Path(folder) / "run.sp"
        m = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", hdr.read_text()) if hdr.exists() else None
        if not m:
            sys.exit("step_post: no SIGNOFF_VDD and no .param vdd in run.sp")
        vdd = float(m.group(1))
    try:
        edges, cycles, extra = tran_data(folder, vdd)
        s = series(edges, cycles)
        f = step_figures(s)
    except StepError as error:
        sys.exit(f"step_post: {error}")
    least = float(extra["clk_in_widths_ps"].min())
    if extra["t_lock_s"].size:
        print(f"t_lock_ns = {extra['t_lock_s'][0] * 1e9:.4f}")
    print(f"t_first_new_edge_ns = {s['t_first_ps'] / 1e3:.4f}")
    print_figures(f)
    print(f"clk_min_pulse_ps = {least:.3f}")
    if least < 0.25 * min(f["T0_ps"], f["T1_ps"]):
        sys.exit(f"step_post: clk_in has a pulse of {least:.1f} ps, shorter than a quarter period")
    cpu = ngspice_cpu(folder)
    if cpu is None:
        sys.exit(f"step_post: no CPU time (cpu_s) in {folder}/run.log")
    print(f"cpu_s = {cpu}")


if __name__ == "__main__":
    main()
