#!/usr/bin/env python3
"""The command of the signoff benches model and agreement (one script, two benches).

    python3 model/bench.py model       # bench model
    python3 model/bench.py agreement   # bench agreement

Both run at one corner inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CSCALE, SIGNOFF_CORNER set), measure the
model's parameters at that corner with model/measure.py (no cache: every run measures what
it uses), and print `name = number` lines. Exit status non-zero when any simulation fails.

bench model: the parameters (line curves at 0, 50 and 100 C, all bands; the blocks at the
corner's temperature), then the model (python3 -m model.loop, the real controller through
cocotb) for
  ramp_err_ps      peak |D - T| after lock over the 0 -> 100 C ramp in 1 ms at 4.0 GHz
  ramp_band_steps  band code steps during that ramp
  lock_4to2_ns     4.0 -> 2.0 GHz step, the worst over the input phases PHASES: the time from
  lock_2to4_ns     the step until `locked` is set and |D - T| <= 15 ps at every edge from then
                   on to the end of the run (1500 ns after the step); a run that never locks
                   prints NEVER_NS (past the row's 1000 ns)
  bw_2g_mhz        1 / (2 pi tau) of the decay of D - T after a phase step of BW_STEP_PS after
  bw_4g_mhz        lock (tau the fitted envelope's, as below); g_2g, g_4g, bw_g_*: the loop
                   gain I |K| / CF at the model's lock point and g f / (2 pi)
  cpu_s            CPU time of everything this command ran (ngspice and the model)
bench agreement: the parameters at the corner's temperature only, then the corner's whole
transistor deck (benches/model/agree.sp: cells/dotap.sp with the controller in d_cosim, the
200 ps tree, 4.0 GHz) started near lock, a phase step of AGREE_STEP_PS on clk_in, and the
same scenario through model.loop (phase_step); it prints
  settle_tran_ns, settle_model_ns   the settling time of e = (p8 - p0 delay) - T after the
                   step, one definition for both (settling() below): x, e less its mean
                   before the step, is fitted from the first sample after the step by a
                   damped ring A exp(-u/tau) cos(w u + phi) (or two decays, where they fit
                   better), and the settling time is (t1 - t_step) + tau ln(A / SETTLE_TOL_PS):
                   when the fitted envelope comes within SETTLE_TOL_PS of the final value
  settle_err_pct   100 |model - tran| / tran
  tau_tran_ns, tau_model_ns, peak_tran_ps, peak_model_ps   the fits' parts
  cpu_s
"""
import concurrent.futures
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import measure  # noqa: E402
import loop_post  # noqa: E402

PHASES = [0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875]
STEP_RUN_NS = 1500.0
NEVER_NS = STEP_RUN_NS + 1000.0
BW_STEP_PS = 40.0
AGREE_STEP_PS = 60.0
SETTLE_TOL_PS = 1.0
FIN_AGREE = 4.0
TREE_PS = 200.0
# processes at once (ngspice decks, model runs): the bench's share of the cores
JOBS = int(os.environ.get("DOTAP_JOBS", "2"))


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def model_run(folder, params, name, scenario, opts, trace=False):
    """One model.loop run; returns its result dict (and the trace path)."""
    out = folder / f"{name}.json"
    cmd = [sys.executable, "-m", "model.loop", "--params", str(params), "--scenario", scenario,
           "--out", str(out), "--build", str(folder / "build")]
    for k, v in opts.items():
        cmd += ["--opt", f"{k}={v}"]
    tr = folder / f"{name}.npz" if trace else None
    if tr:
        cmd += ["--trace", str(tr)]
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    if done.returncode != 0 or not out.exists():
        raise measure.Failed(f"model.loop {name}: exit {done.returncode} (log {folder / (name + '.log')})")
    res = json.loads(out.read_text())
    if res.get("n_violations"):
        print(f"# {name}: {res['n_violations']} monitor violations: {res.get('monitor_violations', [])[:3]}")
    return res, tr


def build_model(folder):
    """Build the controller for cocotb once, before parallel runs share it."""
    sys.path.insert(0, str(ROOT))
    from model import loop
    loop.build(str(ROOT / "rtl"), str(folder / "build"))


def settling(t_ns, e_ps, t_step_ns, base_ps, window_ns=14.0):
    """Settling of e after the step (the definition of the module's header). Returns a dict:
    settle_ns, tau_ns (the envelope's decay), f_ring_mhz (0 when it does not ring), a_ps (the
    envelope at t1), t1_ns (the first sample after the step)."""
    from scipy.optimize import curve_fit
    t, e = np.asarray(t_ns, float), np.asarray(e_ps, float)
    keep = (t > t_step_ns) & (t <= t_step_ns + window_ns)
    t, x = t[keep], e[keep] - base_ps
    if len(t) < 4:
        raise measure.Failed("settling: too few samples after the step")
    t1 = t[0]
    u = t - t1
    k = int(np.argmax(np.abs(x)))
    peak = x[k]
    # starting guesses: decay from the tail's envelope, ring from the sign changes
    tau0 = max(0.3, 0.4 * (u[-1] - u[k]))
    # the ring's frequency stays below the samples' Nyquist frequency (the model's trace has
    # one sample a logic cycle)
    wmax = 0.95 * math.pi / float(np.median(np.diff(u)))
    flips = np.nonzero(np.diff(np.sign(x)) != 0)[0]
    w0 = math.pi / max(0.5, np.mean(np.diff(u[flips]))) if len(flips) >= 2 else 0.3
    w0 = min(w0, 0.9 * wmax)

    def ring(u, a, tau, w, ph):
        return a * np.exp(-u / tau) * np.cos(w * u + ph)

    def mono(u, a, tau, b, tau2):
        return a * np.exp(-u / tau) + b * np.exp(-u / tau2)

    best = None
    for f, p0, bounds in (
            (ring, [abs(peak) * 1.5, tau0, w0, 0.0], ([0, 0.05, 0, -math.pi], [1e3, 100, wmax, math.pi])),
            (ring, [abs(peak) * 1.5, tau0, 0.0, 0.0], ([0, 0.05, 0, -math.pi], [1e3, 100, wmax, math.pi])),
            (mono, [peak, tau0, -peak, tau0 / 3], ([-1e3, 0.05, -1e3, 0.02], [1e3, 100, 1e3, 100]))):
        try:
            p, _ = curve_fit(f, u, x, p0=p0, bounds=bounds, maxfev=20000)
        except (RuntimeError, ValueError):
            continue
        res = float(np.sum((f(u, *p) - x) ** 2))
        if best is None or res < best[0]:
            best = (res, f, p)
    if best is None:
        raise measure.Failed("settling: no fit")
    _, f, p = best
    if f is ring:
        amp, tau, w = p[0], p[1], p[2]
    else:
        # the slower of the two decays sets the settling; its envelope is the sum's size
        amp, tau, w = abs(p[0]) + abs(p[2]), max(p[1], p[3]), 0.0
    settle = (t1 - t_step_ns) + tau * math.log(max(amp, SETTLE_TOL_PS) / SETTLE_TOL_PS)
    rms = math.sqrt(best[0] / len(u))
    return {"settle_ns": settle, "tau_ns": tau, "f_ring_mhz": w / (2 * math.pi) * 1e3,
            "a_ps": amp, "peak_ps": peak, "t1_ns": t1, "fit_rms_ps": rms}


def loop_gain(params, code, v, fin_ghz):
    """g = I |K| / CF at band code `code` and vctrl v, at the corner's temperature, from the
    parameter tables (I the mean of Iup and Idn; K the slope of the model's interpolant there)."""
    # K on the model's own interpolant (model/core.py: PCHIP, the bands measured there)
    from model import core
    _, k = core.line_gain(params, int(code), v, params["temp"])
    pv = params["pump"]
    i = 0.5 * (np.interp(v, pv["vctrl"], pv["i_up_ua"]) + np.interp(v, pv["vctrl"], pv["i_dn_ua"]))
    g = i * abs(k) / params["cf_ff"] * 1e-3
    return g, g * fin_ghz * 1e3 / (2 * math.pi), k, i


def trace_series(path):
    d = np.load(path)
    return d["t_ps"] / 1000.0, d["err_ps"]


# ---------------------------------------------------------------------------------------


def bench_model(env):
    folder = env["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    params, ppath = measure.measure("model", jobs=JOBS)
    print(f"# parameters: {ppath}")
    return model_figures(folder, ppath)


def ramp_start_code(params, fin_ghz=4.0, margin_v=0.015):
    """The band code in which the 0 -> 100 C ramp at fin_ghz forces a band step: the code
    whose lock point (one period, from the measured line tables) lies inside the control
    window at 0 C with margin_v to spare from either threshold and beyond it by margin_v at
    100 C (or beyond the table), the
    nearest such code to L_START (4); L_START itself where no code does (the row then shows
    what the ramp does from the controller's own start)."""
    line, vw = params["line"], params["vwin"]
    temps = list(line["temps"])
    i0, i1 = temps.index(min(temps)), temps.index(max(temps))
    target = 1e3 / fin_ghz + params["pfd"].get("zero_charge_ps", 0.0)
    lo, hi = vw["v_lo"], vw["v_hi"]
    best = None
    for code in range(57):
        v0 = measure.lock_vctrl(line["vctrl"], line["cell_ps"][i0], code, target)
        v1 = measure.lock_vctrl(line["vctrl"], line["cell_ps"][i1], code, target)
        if v0 is None or not (lo + margin_v <= v0 <= hi - margin_v):
            continue
        if v1 is not None and lo - margin_v <= v1 <= hi + margin_v:
            continue
        if best is None or abs(code - 4) < abs(best[0] - 4):
            v1s = "beyond the table" if v1 is None else f"{v1:.4f} V"
            best = (code, f"lock at {v0:.4f} V at {temps[i0]:g} C and {v1s} at {temps[i1]:g} C "
                          f"(window {lo:.4f} to {hi:.4f} V)")
    if best is None:
        return 4, "no code's lock point leaves the window over the ramp: the controller's L_START"
    return best


def model_figures(folder, ppath, jobs=JOBS):
    """The model's runs on the parameter file ppath, and their figures."""
    build_model(folder)
    params = json.loads(Path(ppath).read_text())
    l_ramp, why = ramp_start_code(params)
    print(f"# ramp start band code {l_ramp}: {why}")
    runs = {"ramp": ("ramp", {"fin": 4.0, "l_start": l_ramp}, False)}
    for ph in PHASES:
        runs[f"step_4to2_p{ph:g}"] = ("step", {"f0": 4.0, "f1": 2.0, "phase": ph, "run_ns": STEP_RUN_NS}, False)
        runs[f"step_2to4_p{ph:g}"] = ("step", {"f0": 2.0, "f1": 4.0, "phase": ph, "run_ns": STEP_RUN_NS}, False)
    for f in (2.0, 4.0):
        runs[f"bw_{f:g}g"] = ("phase_step", {"fin": f, "size_ps": BW_STEP_PS, "run_ns": 200}, True)
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        fut = {pool.submit(model_run, folder, ppath, n, s, o, tr): n for n, (s, o, tr) in runs.items()}
        for f in concurrent.futures.as_completed(fut):
            try:
                results[fut[f]] = f.result()
            except measure.Failed as error:
                errors.append(str(error))
    if errors:
        raise measure.Failed(" | ".join(errors))
    figs = {}
    ramp = results["ramp"][0]
    if ramp.get("ramp_err_ps") is None:
        raise measure.Failed("ramp: no ramp_err_ps")
    figs["ramp_err_ps"] = ramp["ramp_err_ps"]
    figs["ramp_band_steps"] = ramp["ramp_band_steps"]
    figs["ramp_code_end"] = ramp.get("code_end")
    for key, tag in (("lock_4to2_ns", "4to2"), ("lock_2to4_ns", "2to4")):
        worst, never = 0.0, 0
        for ph in PHASES:
            r = results[f"step_{tag}_p{ph:g}"][0]
            t = r.get("lock_after_step_ns")
            print(f"# step {tag} phase {ph:g}: lock_after_step_ns {t}, code_end {r.get('code_end')}, "
                  f"locked_at_end {r.get('locked_at_end')}, lol_at_end {r.get('lol_at_end')}")
            if t is None:
                never += 1
                t = NEVER_NS
            worst = max(worst, t)
        figs[key] = worst
        figs[key.replace("_ns", "_never_locked")] = never
    for f in (2.0, 4.0):
        r, tr = results[f"bw_{f:g}g"]
        t, e = trace_series(tr)
        t_step = 300.0
        before = e[(t > t_step - 40) & (t <= t_step)]
        base = float(np.mean(before)) if len(before) else float(e[t <= t_step][-1])
        try:
            fit = settling(t, e, t_step, base, window_ns=40.0)
        except measure.Failed as error:
            # no figure: the bandwidth row then fails as not measured
            print(f"# bw {f:g} GHz: {error}")
            continue
        figs[f"bw_{f:g}g_mhz"] = 1.0 / (2 * math.pi * fit["tau_ns"] * 1e-9) / 1e6
        figs[f"tau_{f:g}g_ns"] = fit["tau_ns"]
        figs[f"ring_{f:g}g_mhz"] = fit["f_ring_mhz"]
        figs[f"kick_{f:g}g_ps"] = fit["peak_ps"]
        g, bwg, k, i = loop_gain(json.loads(Path(ppath).read_text()), r["code_end"], r["vctrl_end"], f)
        figs[f"g_{f:g}g"] = g
        figs[f"bw_g_{f:g}g_mhz"] = bwg
        figs[f"k_{f:g}g_ps_per_v"] = k
    return figs


# ---------------------------------------------------------------------------------------


def agree_deck(env, params, folder):
    """The whole transistor deck near lock at 4.0 GHz with a phase step on clk_in."""
    vdd, per = env["vdd"], 1e-9 / FIN_AGREE
    line = params["line"]
    cell = line["cell_ps"][0]
    # the controller's start code, L_START = 4 (rtl/README.md)
    code = 4
    v_lock = measure.lock_vctrl(line["vctrl"], cell, code, per * 1e12 + params["pfd"]["zero_charge_ps"])
    if v_lock is None:
        raise measure.Failed("agreement: one period lies outside the start code's table")
    bias = params["bias"]
    vbn = float(np.interp(v_lock, bias["vctrl"], bias["vbn"]))
    vbp = float(np.interp(v_lock, bias["vctrl"], bias["vbp"]))
    vvp = ROOT / "build" / "rtl" / "dotap_ctrl.vvp"
    srcs = [ROOT / "rtl" / "dotap_ctrl.sv", ROOT / "rtl" / "dotap_ctrl_cosim.sv"]
    if not vvp.exists() or any(s.stat().st_mtime > vvp.stat().st_mtime for s in srcs):
        raise measure.Failed(f"{vvp} is missing or older than the RTL: run `make rtl` first")
    link = folder / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    inc = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
    inc, n = re.subn(r'sim_args=\["\$ROOT/build/rtl/dotap_ctrl.vvp"\]', 'sim_args=["./ctrl.vvp"]', inc)
    if n != 1:
        raise measure.Failed("agreement: benches/ctrl_cosim.inc names no $ROOT/build/rtl/dotap_ctrl.vvp")
    (folder / "ctrl_cosim.inc").write_text(inc)
    ip = measure.ports(ROOT / "cells" / "dotap.sp", "dotap")
    ctl = measure.ports(folder / "ctrl_cosim.inc", "ctrl")
    for name in ctl:
        if name not in ("rst_n", "locked", "lol") and name not in ip:
            raise measure.Failed(f"agreement: ctrl port {name} is not a dotap port")
    # the IP's pd_rst is the controller's, ORed with the bench's hold (below)
    ipinst = "Xip " + " ".join("0" if p == "vss" else ("pd_ip" if p == "pd_rst" else p) for p in ip) + " dotap"
    ctlinst = "Xctl " + " ".join("0" if p == "vss" else p for p in ctl) + " ctrl"
    # phase step: the input switches from source a to source b (b later by the step) while
    # both are low, in the cycle after t_step
    t0 = per
    k_step = int(round(AGREE_T_STEP / per))
    t_sw = t0 + k_step * per + 0.5 * per + AGREE_STEP_PS * 1e-12 + 18.75e-12 + 0.5 * (0.5 * per - AGREE_STEP_PS * 1e-12 - 18.75e-12) - 2.5e-12
    mids = ["xin"] + [f"x{k}" for k in range(8)] + ["xdum"]
    # the supplies first: with uic a capacitor to vdd (CD1 on vbp) starts from the .ic values
    # of its nodes, and a supply node left out reads 0 there (vbp then started at vdd + 0.34 V)
    ics = [f"v(vdd)={vdd}", f"v(vddt)={vdd}"]
    ics += [f"v(xip.vctrl)={v_lock:.6f}", f"v(xip.vbn)={vbn:.6f}", f"v(xip.vbp)={vbp:.6f}"]
    # the line's cells as they stand with the input low: mid (and its pmos starving drain,
    # its band capacitors) high, out low
    for m in mids:
        ics += [f"v(xip.xline.{m}.mid)={vdd}", f"v(xip.xline.{m}.sp1)={vdd}", f"v(xip.xline.{m}.sp2)={vdd}"]
        ics += [f"v(xip.xline.{m}.cm{j})={vdd}" for j in range(3)]
    subs = measure.common(env) | {
        "ROOT": ROOT, "INC": folder / "ctrl_cosim.inc", "IP": ipinst, "CTL": ctlinst,
        "TPER": f"{per:.6e}", "T0": f"{t0:.6e}", "TB": f"{t0 + AGREE_STEP_PS * 1e-12:.6e}",
        "TSW": f"{t_sw:.6e}", "TREL": f"{AGREE_T_REL:.6e}", "TSTOP": f"{AGREE_T_STOP:.6e}",
        "TREE": TREE_PS, "IC": " ".join(ics), "THOLD": f"{AGREE_T_HOLD:.6e}",
        "VLOCK": f"{v_lock:.6f}", "VSW": f"{0.5 * vdd:.4f}", "TMAX": f"{min(per / 50, 5e-12):.4e}"}
    text = measure.fill("agree.sp", subs)
    return text, {"v_lock": v_lock, "vbn": vbn, "vbp": vbp, "t_sw": t_sw, "code": code}


AGREE_T_REL = 0.01e-9
AGREE_T_HOLD = 5.0e-9
AGREE_T_STEP = 20.0e-9
AGREE_T_STOP = 34.0e-9


def through_line(taps, starts):
    """The loop bench's edge following (benches/loop_post.py), as arrays."""
    done, delays = loop_post.through_line(taps, starts)
    return np.array(done), np.array(delays)


def bench_agreement(env):
    folder = env["dir"] / "agreement"
    folder.mkdir(parents=True, exist_ok=True)
    params, ppath = measure.measure("agreement", jobs=JOBS)
    print(f"# parameters: {ppath}")
    text, info = agree_deck(env, params, folder)
    print(f"# start near lock: code {info['code']}, vctrl {info['v_lock']:.4f} V, vbn {info['vbn']:.4f}, "
          f"vbp {info['vbp']:.4f}; input switched at {info['t_sw'] * 1e9:.4f} ns")
    # the transistor run and the model run side by side
    build_model(folder)
    t_step_ns = info["t_sw"] * 1e9
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ft = pool.submit(measure.run_deck, folder, "agree", text)
        fm = pool.submit(model_run, folder, ppath, "phase_step", "phase_step",
                         {"fin": FIN_AGREE, "tree_ps": TREE_PS, "size_ps": AGREE_STEP_PS,
                          "t_ns": 300, "run_ns": 200}, True)
        tran = ft.result()
        mres, mtrace = fm.result()
    cols = measure.wrdata(folder / "agree.dat")
    t, vh = cols["time"], 0.5 * env["vdd"]
    taps = [measure.crossings(t, cols[f"xip.p{i}"], vh) for i in range(9)]
    starts, d = through_line(taps, taps[0])
    if len(d) < 40:
        raise measure.Failed(f"agreement: only {len(d)} edges through the line")
    per = 1e-9 / FIN_AGREE
    e = (d - per) * 1e12
    tn = (starts + d) * 1e9   # the edge's time at p8
    before = e[(tn > t_step_ns - 3.0) & (tn < t_step_ns)]
    if len(before) < 5:
        raise measure.Failed("agreement: too few edges before the step")
    base = float(np.mean(before))
    ft = settling(tn, e, t_step_ns, base)
    np.savez(folder / "agree_series.npz", t_ns=tn, e_ps=e)
    tm, em = trace_series(mtrace)
    before = em[(tm > 300 - 40) & (tm <= 300)]
    base_m = float(np.mean(before))
    fm = settling(tm, em, 300.0, base_m, window_ns=40.0)
    lk = measure.crossings(t, cols["locked"], vh)
    s_t, s_m = ft["settle_ns"], fm["settle_ns"]
    return {"settle_tran_ns": s_t, "settle_model_ns": s_m,
            "settle_err_pct": 100.0 * abs(s_m - s_t) / s_t,
            "tau_tran_ns": ft["tau_ns"], "tau_model_ns": fm["tau_ns"],
            "ring_tran_mhz": ft["f_ring_mhz"], "ring_model_mhz": fm["f_ring_mhz"],
            "peak_tran_ps": ft["peak_ps"], "peak_model_ps": fm["peak_ps"],
            "fit_rms_tran_ps": ft["fit_rms_ps"], "fit_rms_model_ps": fm["fit_rms_ps"],
            "base_tran_ps": base, "base_model_ps": base_m, "step_ps": AGREE_STEP_PS,
            "tran_locked_ns": float(lk[0] * 1e9) if len(lk) else -1.0,
            "tran_edges": len(d)}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "agreement"):
        print(__doc__)
        return 2
    start = time.time()
    try:
        env = measure.corner_env()
        figs = bench_model(env) if sys.argv[1] == "model" else bench_agreement(env)
    except measure.Failed as error:
        print(f"bench {sys.argv[1]}: FAILED: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_children():.1f}")
        return 1
    for k, v in figs.items():
        if v is None:
            continue
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_s = {cpu_children():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
