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
  bw_2g_mhz        the -3 dB point of the loop's phase transfer at 2.0 and 4.0 GHz
  bw_4g_mhz        (model/response.py: H(f) from the per-edge response of D - T to a phase
                   step of BW_STEP_PS after lock, over BW_WINDOW_NS from the first shifted
                   edge); beside it peaking_*g (max |H|), f_peak_*g_mhz, h0_*g (H(0), 1 for
                   a loop that returns to its vctrl), tau_env_*g_ns (the envelope's decay)
                   and bw_env_*g_mhz = 1 / (2 pi tau_env) (the first-order figure of the
                   envelope), settle_*g_ns, kick_*g_ps (the response's peak); g_2g, g_4g,
                   bw_g_*: the loop gain I |K| / CF at the model's lock point and g f / (2 pi)
  track_skew_ps    the tap followed in lock (model.loop track): 4.0 GHz from the release; from
  track_steps      the first `locked` the tree's delay ramps by +TRACK_SIZE_PS over
  track_min_pulse_ps  TRACK_SPAN_NS, then by -TRACK_SIZE_PS over the next TRACK_SPAN_NS: the
                   largest |skew| of the return edge (folded to the nearest input edge) from
                   TRACK_SKIP_NS after the first `locked` to the end, the tap steps (sel
                   changes) after the first `locked`, and the least high or low pulse of the
                   model's clk_out after it (the select retimed as cells/mux8.sp retimes
                   it: docs/model.md); beside them track_up, track_down,
                   track_unlocked_cycles, track_first_locked_ns, track_cpu_s
  track_cut_beyond_step_ps  the most any pulse of clk_out after the first `locked` is shortened
                   less the tap step of the switch nearest it (<= 0: no pulse shortened by
                   more than one tap's step); track_up_margin_ps, the least time from a +1
                   switch to the old tap's next rise (model/tb_loop.py, track_pulses)
  cpu_s            CPU time of everything this command ran (ngspice and the model)
bench agreement: the parameters at the corner's temperature only, then the corner's whole
transistor deck (benches/model/agree.sp: cells/dotap.sp with the controller in d_cosim, the
200 ps tree, 4.0 GHz) started near lock, and model.loop (phase_step) from reset; each side
takes a phase step of AGREE_STEP_PS on clk_in by one rule, the rule of the step: at each
falling edge of clk_lg a sample of locked, the band word and sel, held when locked is 1 and
the band word and sel equal the previous sample's; armed at the first edge with HOLD_CYCLES
held samples in a row (model/response.py's first_held, on each side's record; in the deck a
trigger in XSPICE digital, checked against the deck's own record), taken at the next falling
edge of the shifted source (the switch while both sources are low); the deck stops by count
after the window. Both sides as per-edge records (every input edge's D - T, labelled by its
input edge), measured by one function (response_figures: model/response.py) with the same
time reference (the first shifted edge), baseline (the mean of the BASE_EDGES edges before
it), window (AGREE_WINDOW_NS from it) and settling band; it prints
  settle_tran_ns, settle_model_ns   the settling time: the time from the first shifted edge
                   at which |D - T less the baseline| comes into SETTLE_SHARE (30 %) of the
                   transistors' peak (settle_band_ps, one band for both sides) after the last
                   edge outside it; floor_*_ps the largest |D - T less the baseline| over the
                   baseline's edges (the bench fails when the band is under twice either floor)
  settle_err_pct   100 |model - tran| / tran, the row's figure
  settle_model_own_ns, settle_err_own_pct   the same with the model's band from its own peak
                   (settle_band_model_own_ps), the definition before, printed beside it
  peak_*, peak_at_*, tau_env_*, f3db_*, peaking_*, f_peak_*, h0_*, base_*   both sides'
                   responses (tran: the transistors, model: the model)
  start_*_tran, start_*_model   the state at the step (the first shifted edge) on both sides:
                   band code, sel, locked, vctrl, vbn, vbp; start_dvctrl_mv the model's vctrl
                   less the transistors'; the bench fails when the band codes differ
  tran_arm_ns, tran_first_edge_ns, model_arm_after_release_ns, model_first_edge_ns,
  tran_first_after_arm_ps, model_first_after_arm_ps   where each side armed and stepped
  tran_deck_cpu_s  the transistor deck's own CPU time (benches/cpu.sh)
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
from model import response as rsp  # noqa: E402
import loop_post  # noqa: E402
import waves  # noqa: E402

PHASES = [0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875]
STEP_RUN_NS = 1500.0
NEVER_NS = STEP_RUN_NS + 1000.0
BW_STEP_PS = 40.0
BW_WINDOW_NS = 150.0       # the bandwidth's response: 150 ns of edges from the first shifted edge
AGREE_STEP_PS = 60.0
AGREE_WINDOW_NS = 13.0     # the agreement's window: 13 ns of edges from the first shifted edge
BASE_EDGES = 16            # the baseline: the mean of D - T over the 16 edges (two logic cycles) before the step
SETTLE_TAIL_NS = 2.0       # edges that must follow the last one outside the band in the window
FIN_AGREE = 4.0
TREE_PS = 200.0
# the tracking row: the tree's delay ramped by +TRACK_SIZE_PS over TRACK_SPAN_NS from the
# first `locked` at 4.0 GHz, then back over the next TRACK_SPAN_NS; the skew from
# TRACK_SKIP_NS after the first `locked` (issue 13, part 3)
TRACK_SIZE_PS = 60.0
TRACK_SPAN_NS = 1000.0
TRACK_SKIP_NS = 100.0
TRACK_RUN_NS = 100.0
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


def response_figures(t_ps, e_ps, t_first_ps, step_ps, window_ns, ref_peak_ps=None):
    """The per-edge response to a phase step and its figures (model/response.py), one call for
    either side: t_ps each edge's input time, e_ps its D - T, t_first_ps the first shifted
    edge's input time; the settling band from ref_peak_ps where given (a shared reference),
    else from the response's own peak. Raises measure.Failed when the response cannot be
    measured."""
    try:
        r = rsp.step_response(t_ps, e_ps, t_first_ps, BASE_EDGES, window_ns * 1000.0)
        f = rsp.figures(r["u_ps"], r["x_ps"], step_ps, r["period_ps"], SETTLE_TAIL_NS * 1000.0,
                        floor_ps=r["floor_ps"], ref_peak_ps=ref_peak_ps)
    except rsp.ResponseError as error:
        raise measure.Failed(str(error))
    f["base_ps"] = r["base_ps"]
    f["floor_ps"] = r["floor_ps"]
    return f, r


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


def model_edges(path):
    """The model's per-edge record of a phase step (model/tb_loop.py's trace): each input
    edge's time (ps) and D - T (ps)."""
    d = np.load(path)
    if "edge_t_ps" not in d.files or "edge_err_ps" not in d.files:
        raise measure.Failed(f"{path}: no per-edge record")
    return d["edge_t_ps"], d["edge_err_ps"]


# ---------------------------------------------------------------------------------------


def bench_model(env):
    folder = env["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    params, ppath = measure.measure("model", jobs=JOBS)
    print(f"# parameters: {ppath}")
    # the ramp's start code on the first decks' tables, then the sub-bands about it at the
    # ramp's temperatures (model/measure.py's ramp_near_bands: its drift of up to 8 steps)
    l_ramp, why = ramp_start_code(params)
    near = measure.ramp_near_bands(l_ramp)
    print(f"# ramp start band code {l_ramp}: {why}; sub-bands {near} at {measure.RAMP_TEMPS} C")
    params = measure.extend(ppath, {t: near for t in measure.RAMP_TEMPS}, jobs=JOBS)
    print_measure_cpu(params)
    return model_figures(folder, ppath, (l_ramp, why))


def print_measure_cpu(params):
    """Each measurement deck's CPU (its ngspice process's rusage) and the sub-bands measured
    at each temperature, in the bench's log; measure_cpu_s their sum, as a figure."""
    line = params["line"]
    for t, bands in zip(line["temps"], line["bands"]):
        print(f"# line at {t:g} C: {len(bands)} sub-bands {bands}")
    for name, cpu in params["cpu"]["deck_cpu_s"].items():
        print(f"# deck {name}: cpu_s {cpu:.2f}")
    print(f"measure_cpu_s = {params['cpu']['decks_cpu_s']:.1f}")


def ramp_start_code(params, fin_ghz=4.0, margin_v=0.015):
    """The band code in which the 0 -> 100 C ramp at fin_ghz forces a band step: the code
    whose lock point (one period, from the measured line tables) lies inside the control
    window at 0 C with margin_v to spare from either threshold and beyond it by margin_v at
    100 C (or beyond the table), the
    nearest such code to L_START (rtl/dotap_ctrl.sv's default: 16 on the line of five bits a
    cell, 4 on the line of three) among the codes whose sub-bands are measured at both
    temperatures (model/measure.py's ramp_bands: every code of L_START's three sub-bands and
    the codes 8s of every second sub-band above); L_START itself where no code does (the row
    then shows what the ramp does from the controller's own start)."""
    from model import core
    ls = measure.l_start()
    bits = core.table_bits(params["line"]["cell_ps"])
    line, vw = params["line"], params["vwin"]
    temps = list(line["temps"])
    i0, i1 = temps.index(min(temps)), temps.index(max(temps))
    target = 1e3 / fin_ghz + params["pfd"].get("zero_charge_ps", 0.0)
    lo, hi = vw["v_lo"], vw["v_hi"]
    best = None
    both = set(line["bands"][i0]) & set(line["bands"][i1])
    for code in range(core.code_max(bits) + 1):
        if not set(core.used_bands(code, bits)) <= both:
            continue     # a lock point beyond the table only where the code's bands are measured
        v0 = measure.lock_vctrl(line["vctrl"], line["cell_ps"][i0], code, target)
        v1 = measure.lock_vctrl(line["vctrl"], line["cell_ps"][i1], code, target)
        if v0 is None or not (lo + margin_v <= v0 <= hi - margin_v):
            continue
        if v1 is not None and lo - margin_v <= v1 <= hi + margin_v:
            continue
        if best is None or abs(code - ls) < abs(best[0] - ls):
            v1s = "beyond the table" if v1 is None else f"{v1:.4f} V"
            best = (code, f"lock at {v0:.4f} V at {temps[i0]:g} C and {v1s} at {temps[i1]:g} C "
                          f"(window {lo:.4f} to {hi:.4f} V)")
    if best is None:
        return ls, "no code's lock point leaves the window over the ramp: the controller's L_START"
    return best


def model_figures(folder, ppath, ramp=None, jobs=JOBS):
    """The model's runs on the parameter file ppath, and their figures; ramp: (the ramp's
    start code, why), ramp_start_code's on the file where not given."""
    build_model(folder)
    params = json.loads(Path(ppath).read_text())
    l_ramp, why = ramp or ramp_start_code(params)
    print(f"# ramp start band code {l_ramp}: {why}")
    runs = {"ramp": ("ramp", {"fin": 4.0, "l_start": l_ramp}, False),
            "track": ("track", {"fin": 4.0, "size_ps": TRACK_SIZE_PS, "span_ns": TRACK_SPAN_NS,
                                "skip_ns": TRACK_SKIP_NS, "run_ns": TRACK_RUN_NS}, False)}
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
    tr = results["track"][0]
    print(f"# track: first locked {tr['first_locked_ns']:.3f} ns after the release, sel {tr['sel_at_lock']} "
          f"there, {tr['sel_end']} at the end; steps +1 {tr['track_up']}, -1 {tr['track_down']}, other "
          f"{tr['track_other']}; least high pulse {tr['track_min_high_ps']:.2f} ps, low "
          f"{tr['track_min_low_ps']:.2f} ps; {tr['n_violations']} monitor violations")
    st = tr.get("track_min_pulse_step")
    if st:
        print(f"# track: the least pulse ({'high' if tr['track_min_pulse_level'] else 'low'}) starts at "
              f"{tr['track_min_pulse_at_ps'] / 1e3:.3f} ns; the tree's switch nearest it, {st['sel_from']} -> "
              f"{st['sel_to']}, {st['dt_ps']:.2f} ps after its start")
    for k in ("track_skew_ps", "track_steps", "track_min_pulse_ps", "track_up", "track_down"):
        figs[k] = tr[k]
    # the pulse most shortened against its switch's tap step (<= 0: no pulse shortened by more
    # than one tap's step), and a +1 switch's least lead on the old tap's next rise; printed to
    # 0.001 ps, a thousandth of the model's picosecond figures, so that an exact 0 stays 0
    for k in ("track_cut_beyond_step_ps", "track_up_margin_ps"):
        if tr.get(k) is None:
            raise RuntimeError(f"model: the track run gave no {k}")
        figs[k] = round(tr[k], 3)
    figs["track_unlocked_cycles"] = tr["unlocked_cycles"]
    figs["track_first_locked_ns"] = tr["first_locked_ns"]
    figs["track_cpu_s"] = tr["cpu_s"]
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
        try:
            if "step_first_edge_ps" not in r:
                raise measure.Failed("the model's run recorded no first shifted edge")
            fig, _ = response_figures(*model_edges(tr), r["step_first_edge_ps"], BW_STEP_PS, BW_WINDOW_NS)
        except measure.Failed as error:
            # no figure: the bandwidth row then fails as not measured
            print(f"# bw {f:g} GHz: {error}")
            continue
        st = r["step_state"]
        print(f"# bw {f:g} GHz: state at the step: code {st['code']}, sel {st['sel']}, locked "
              f"{st['locked']}, vctrl {st['vctrl']:.4f} V; the response's settling to "
              f"{fig['band_ps']:.2f} ps {fig['settle_ns']:.3f} ns, peak {fig['peak_ps']:.3f} ps, "
              f"h0 {fig['h0']:.4f}")
        if fig["f3db_mhz"] is None:
            # no figure: the bandwidth row then fails as not measured
            print(f"# bw {f:g} GHz: {fig['transfer_error']}")
        # the row's figure: the -3 dB point of the loop's phase transfer
        figs[f"bw_{f:g}g_mhz"] = fig["f3db_mhz"]
        figs[f"peaking_{f:g}g"] = fig["peaking"]
        figs[f"f_peak_{f:g}g_mhz"] = fig["f_peak_mhz"]
        figs[f"h0_{f:g}g"] = fig["h0"]
        if fig["tau_env_ns"] is not None:
            figs[f"tau_env_{f:g}g_ns"] = fig["tau_env_ns"]
            figs[f"bw_env_{f:g}g_mhz"] = 1e3 / (2 * math.pi * fig["tau_env_ns"])
        figs[f"settle_{f:g}g_ns"] = fig["settle_ns"]
        figs[f"kick_{f:g}g_ps"] = fig["peak_ps"]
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
    # the controller's start code, L_START (rtl/dotap_ctrl.sv's default; rtl/README.md)
    code = measure.l_start()
    nb = 8 * measure.band_bits()     # the band word's bits (band0 .. band<nb-1>)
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
    # phase step: the input switches from source a to source b (b later by the step) at the
    # first falling edge of b after the trigger arms (the rule of the step: HOLD_CYCLES held
    # samples at clk_lg's falling edges; the deck's trigger, below); the run stops TDONE after
    # the switch (the window and its tail from the first shifted edge), capped at t_cap
    t0 = per
    t_done = AGREE_WINDOW_NS * 1e-9 + AGREE_T_TAIL + 0.2e-9
    t_cap = AGREE_T_ARM_MAX + t_done + per
    vh = 0.5 * vdd
    meas = [f"meas tran st_tarm when v(armed)=0.5 rise=1",
            f"meas tran st_tsw when v(sw)=0.5 rise=1",
            # the first shifted edge: clk_in's first rise after the switch, at vdd/2
            f"meas tran st_tfirst when v(clk_in)={vh:.6g} rise=1 from=$&st_tsw"]
    meas += [f"meas tran st_{n} find v({v}) at=$&st_tfirst" for n, v in
             (("vctrl", "xip.vctrl"), ("vbn", "xip.vbn"), ("vbp", "xip.vbp"), ("locked", "locked"),
              ("cp_rst", "cp_rst"), ("pd_rst", "pd_rst"))]
    meas += [f"meas tran st_band{k} find v(band{k}) at=$&st_tfirst" for k in range(nb)]
    meas += [f"meas tran st_s{k} find v(s{k}) at=$&st_tfirst" for k in range(3)]
    mids = ["xin"] + [f"x{k}" for k in range(8)] + ["xdum"]
    # the supplies first: with uic a capacitor to vdd (CD1 on vbp) starts from the .ic values
    # of its nodes, and a supply node left out reads 0 there (vbp then started at vdd + 0.34 V)
    ics = [f"v(vdd)={vdd}", f"v(vddt)={vdd}"]
    ics += [f"v(xip.vctrl)={v_lock:.6f}", f"v(xip.vbn)={vbn:.6f}", f"v(xip.vbp)={vbp:.6f}"]
    # the line's cells as they stand with the input low: mid (and its pmos starving drain,
    # its band capacitors) high, out low
    for m in mids:
        ics += [f"v(xip.xline.{m}.mid)={vdd}", f"v(xip.xline.{m}.sp1)={vdd}", f"v(xip.xline.{m}.sp2)={vdd}"]
        ics += [f"v(xip.xline.{m}.{c})={vdd}" for c in cell_cap_nodes()]
    subs = measure.common(env) | {
        "ROOT": ROOT, "INC": folder / "ctrl_cosim.inc", "IP": ipinst, "CTL": ctlinst,
        "TPER": f"{per:.6e}", "T0": f"{t0:.6e}", "TB": f"{t0 + AGREE_STEP_PS * 1e-12:.6e}",
        "TREL": f"{AGREE_T_REL:.6e}", "TSTOP": f"{t_cap:.6e}",
        "STATE_MEAS": "\n".join(meas), "HOLD": HOLD_CYCLES, "TDONE": f"{t_done:.6e}",
        "TRIGGER": trigger_netlist(HOLD_CYCLES), "BWORD": " + ".join(f"{1 << k}*u(v(band{k})-{vh:.4f})" for k in range(min(nb, 20))),
        "BWORDH": " + ".join(f"{1 << (k - 20)}*u(v(band{k})-{vh:.4f})" for k in range(20, nb)) or "0",
        "TREE": TREE_PS, "IC": " ".join(ics), "THOLD": f"{AGREE_T_HOLD:.6e}",
        "VLOCK": f"{v_lock:.6f}", "VSW": f"{0.5 * vdd:.4f}", "TMAX": f"{min(per / 50, 5e-12):.4e}"}
    text = measure.fill("agree.sp", subs)
    return text, {"v_lock": v_lock, "vbn": vbn, "vbp": vbp, "code": code, "t_cap": t_cap,
                  "t_done": t_done}


def cell_cap_nodes():
    """The band capacitors' nodes of cells/dly_cell.sp on mid (cm0, cm1, ...: each behind its
    switch from mid), high with the input low: the agreement deck's .ic sets them to vdd."""
    text = (ROOT / "cells" / "dly_cell.sp").read_text()
    nodes = sorted(set(re.findall(r"(?im)^N\w+\s+mid\s+\w+\s+(cm\d+)\s", text)))
    if not nodes:
        raise measure.Failed("cells/dly_cell.sp: no band capacitor node cm<k> behind a switch on mid")
    return nodes


def trigger_netlist(hold):
    """The deck's step trigger in XSPICE digital (benches/model/agree.sp's models tr_*): at
    each falling edge of clk_lg, a sample is held when locked is 1 and the band word and sel
    equal the previous sample's (a flop a bit keeps the previous sample); `armed` is the AND
    of the last `hold` held samples (a shift register clocked at the same edges); sw latches
    at the first falling edge of source b from then on; done is sw delayed by TDONE."""
    bits = [f"band{k}" for k in range(8 * measure.band_bits())] + [f"s{k}" for k in range(3)]
    lines = ["atr_adc [clk_lg inb locked " + " ".join(bits) + "] [tr_clk tr_inb tr_lk "
             + " ".join(f"tr_{b}" for b in bits) + "] tr_adc",
             "atr_clkn tr_clk tr_clkn tr_inv", "atr_inbn tr_inb tr_inbn tr_inv"]
    for b in bits:
        lines.append(f"atr_p_{b} tr_{b} tr_clkn null null tr_p_{b} null tr_ff")
        lines.append(f"atr_x_{b} [tr_{b} tr_p_{b}] tr_c_{b} tr_xor")
    lines.append("atr_chg [" + " ".join(f"tr_c_{b}" for b in bits) + "] tr_chg tr_or")
    lines.append("atr_same tr_chg tr_same tr_inv")
    lines.append("atr_ok [tr_lk tr_same] tr_ok tr_and")
    prev = "tr_ok"
    for k in range(1, hold + 1):
        lines.append(f"atr_h{k} {prev} tr_clkn null null tr_h{k} null tr_ff")
        prev = f"tr_h{k}"
    lines.append("atr_arm [" + " ".join(f"tr_h{k}" for k in range(1, hold + 1)) + "] tr_arm tr_and")
    lines.append("atr_swd [tr_arm tr_swq] tr_swd tr_or")
    lines.append("atr_sw tr_swd tr_inbn null null tr_swq null tr_swff")
    lines.append("atr_done tr_swq tr_doneq tr_done")
    lines.append("atr_dac [tr_swq tr_doneq tr_arm] [sw done armed] tr_dac")
    return "\n".join(lines)


AGREE_T_REL = 0.01e-9
AGREE_T_HOLD = 5.0e-9
# the rule of the step: HOLD_CYCLES held samples in a row (locked 1, band word and sel
# unchanged from the previous sample) at clk_lg's falling edges arm the step, taken on the
# input edge after the next falling edge of the shifted source. BLANK + DWELL = 8 is the
# least spacing of two drift steps (rtl/dotap_ctrl.sv): a state held 8 cycles has outlasted it
HOLD_CYCLES = 8
# the transistor deck's cap on the arming: a run not armed by then fails (its measures fail)
AGREE_T_ARM_MAX = 90.0e-9
# the model's: the first shifted edge by then, from the model's start
MODEL_T_ARM_MAX_NS = 400.0
# the run ends this long after the window's last edge (its trip through the line, a period)
AGREE_T_TAIL = 0.4e-9


def through_line(taps, starts):
    """The loop bench's edge following (benches/loop_post.py), as arrays."""
    done, delays = loop_post.through_line(taps, starts)
    return np.array(done), np.array(delays)


def tran_edges(cols, vdd, per):
    """The transistors' per-edge record: each p0 edge followed through p1..p8 (the loop
    bench's edge following), labelled by its clk_in edge (the last clk_in rise before it, at
    vdd/2); returns the clk_in rises, the edges' input times (ps) and their D - T (ps)."""
    t, vh = cols["time"], 0.5 * vdd
    clk = waves.crossings(t, cols["clk_in"], vh)
    taps = [waves.crossings(t, cols[f"xip.p{i}"], vh) for i in range(9)]
    starts, d = through_line(taps, taps[0])
    idx = np.searchsorted(clk, starts) - 1
    ok = idx >= 0
    starts, d, idx = starts[ok], d[ok], idx[ok]
    t_in = starts - clk[idx]
    if len(idx) != len(set(idx.tolist())) or np.any(t_in >= per):
        raise measure.Failed("agreement: the line's edges do not pair one to one with clk_in's")
    return clk, clk[idx] * 1e12, (d - per) * 1e12


def tran_state(values, vdd, params):
    """The transistors' state at the step from the deck's st_* measures."""
    need = lambda k: measure.need(values, k, "agree")
    bits = [1 if need(f"st_band{k}") > 0.5 * vdd else 0 for k in range(8 * measure.band_bits())]
    word = sum(b << k for k, b in enumerate(bits))
    sel = sum((1 if need(f"st_s{k}") > 0.5 * vdd else 0) << k for k in range(3))
    from model import core
    return {"code": core.band_code(word, measure.band_bits()), "band_word": word, "sel": sel,
            "locked": int(need("st_locked") > 0.5 * vdd), "cp_rst": int(need("st_cp_rst") > 0.5 * vdd),
            "pd_rst": int(need("st_pd_rst") > 0.5 * vdd),
            "vctrl": need("st_vctrl"), "vbn": need("st_vbn"), "vbp": need("st_vbp")}


def model_state(st, params):
    """The model's state at the step (model/tb_loop.py's step_state), with its bias's gates as
    voltages: u_n and u_p (the vctrl at which the static bias gives that gate) through the
    bias's dc curves (bias.vbn, bias.vbp against bias.vctrl, measured in pump.sp)."""
    b = params["bias"]
    out = dict(st)
    out["vbn"] = float(np.interp(st["u_n"], b["vctrl"], b["vbn"]))
    out["vbp"] = float(np.interp(st["u_p"], b["vctrl"], b["vbp"]))
    return out


def check_rule(cols, vdd, t_arm, hold):
    """The rule of the step, checked on the transistors' own record (agree.dat): at clk_lg's
    falling edges (vdd/2), the sample of locked, the band word (bword) and sel (bsel); the
    deck's `armed` must rise at the first falling edge with `hold` held samples in a row (a
    held sample: locked 1, band word and sel equal to the previous sample's). Returns the
    index of the arming edge, the edge times and the samples; raises measure.Failed."""
    t, vh = cols["time"], 0.5 * vdd
    fall = waves.crossings(t, cols["clk_lg"], vh, rising=False)
    samp = lambda k: np.interp(fall, t, cols[k])
    lk = samp("locked") > vh
    word = (np.round(samp("bword") * 1e6).astype(np.int64)
            + (np.round(samp("bwordh") * 1e6).astype(np.int64) << 20))
    sel = np.round(samp("bsel")).astype(int)
    first = rsp.first_held(lk, word, sel, hold)
    if first is None:
        raise measure.Failed(f"agreement: the transistors' record has no {hold} held samples in a row")
    # armed follows the arming edge by its flops' and bridge's few ps
    if not 0.0 <= t_arm - fall[first] <= 20e-12:
        raise measure.Failed(f"agreement: the deck's trigger armed at {t_arm * 1e9:.4f} ns, the rule "
                             f"on its record at clk_lg's falling edge at {fall[first] * 1e9:.4f} ns")
    return first, fall, word, sel, lk


def bench_agreement(env):
    folder = env["dir"] / "agreement"
    folder.mkdir(parents=True, exist_ok=True)
    params, ppath = measure.measure("agreement", jobs=JOBS)
    print_measure_cpu(params)
    print(f"# parameters: {ppath}")
    text, info = agree_deck(env, params, folder)
    print(f"# start near lock: code {info['code']}, vctrl {info['v_lock']:.4f} V, vbn {info['vbn']:.4f}, "
          f"vbp {info['vbp']:.4f}; the step by the rule ({HOLD_CYCLES} held logic cycles), run to "
          f"{info['t_done'] * 1e9:.4f} ns after the switch, capped at {info['t_cap'] * 1e9:.4f} ns")
    # the transistor run and the model run side by side
    build_model(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ft = pool.submit(measure.run_deck, folder, "agree", text)
        fm = pool.submit(model_run, folder, ppath, "phase_step", "phase_step",
                         {"fin": FIN_AGREE, "tree_ps": TREE_PS, "size_ps": AGREE_STEP_PS,
                          "hold_cycles": HOLD_CYCLES, "t_max_ns": MODEL_T_ARM_MAX_NS,
                          "run_ns": AGREE_WINDOW_NS + 5.0}, True)
        tran = ft.result()
        mres, mtrace = fm.result()
    return agreement_figures(folder, env["vdd"], params, tran["values"], mres, mtrace)


def agreement_figures(folder, vdd, params, vals, mres, mtrace):
    """Bench agreement's figures from its two runs: the transistor deck's measures (vals) and
    record (folder/agree.dat), the model's result (mres) and trace (mtrace)."""
    env = {"vdd": vdd}
    per = 1e-9 / FIN_AGREE
    t_arm, t_sw, t_first = (measure.need(vals, k, "agree") for k in ("st_tarm", "st_tsw", "st_tfirst"))
    cols = waves.wrdata(folder / "agree.dat")
    if cols["time"][-1] < t_first + AGREE_WINDOW_NS * 1e-9 + 0.5 * AGREE_T_TAIL:
        raise measure.Failed(f"agreement: the deck stopped at {cols['time'][-1] * 1e9:.4f} ns, before the "
                             f"window's end ({(t_first + AGREE_WINDOW_NS * 1e-9) * 1e9:.4f} ns)")
    i_arm, fall, word, sel, lk = check_rule(cols, env["vdd"], t_arm, HOLD_CYCLES)
    clk, t_e, e = tran_edges(cols, env["vdd"], per)
    after = clk[clk > t_sw]
    if not len(after) or abs(after[0] - t_first) > 1e-12:
        raise measure.Failed(f"agreement: clk_in's first edge after the switch is not at the first "
                             f"shifted edge ({t_first * 1e9:.4f} ns)")
    before = clk[clk < t_sw]
    if not len(before) or not (0.8 * AGREE_STEP_PS * 1e-12 < t_first - before[-1] - per < 1.2 * AGREE_STEP_PS * 1e-12):
        raise measure.Failed("agreement: the first shifted edge does not come one period and the step "
                             "after the last unshifted one")
    # scripts/plot_model.py reads this line's "input switched at"
    print(f"# transistors: armed at {t_arm * 1e9:.4f} ns (clk_lg falling edge {i_arm}), input switched at "
          f"{t_sw * 1e9:.4f} ns, first shifted edge {t_first * 1e9:.4f} ns, run to "
          f"{cols['time'][-1] * 1e9:.4f} ns")
    # t_ns and e_ps as before (scripts/plot_model.py reads them), t_ns now the input edge's time
    np.savez(folder / "agree_series.npz", t_ns=t_e / 1000.0, e_ps=e, t_ps=t_e)
    if "step_first_edge_ps" not in mres or "step_arm_ps" not in mres:
        raise measure.Failed("agreement: the model's run recorded no step (the rule never held)")
    print(f"# model: armed at {mres['step_arm_ps'] / 1e3:.4f} ns (logic cycle {mres['step_arm_cycle']}, "
          f"{mres['step_arm_after_release_ns']:.3f} ns after its release), first shifted edge "
          f"{mres['step_first_edge_ps'] / 1e3:.4f} ns")
    # one measure for both sides: the per-edge response from the first shifted edge; the
    # band of the row's figure from one shared reference, the transistors' peak (below)
    tm, em = model_edges(mtrace)
    ftr, rtr = response_figures(t_e, e, t_first * 1e12, AGREE_STEP_PS, AGREE_WINDOW_NS)
    fmo_own, rmo = response_figures(tm, em, mres["step_first_edge_ps"], AGREE_STEP_PS, AGREE_WINDOW_NS)
    ref = abs(ftr["peak_ps"])
    fmo, _ = response_figures(tm, em, mres["step_first_edge_ps"], AGREE_STEP_PS, AGREE_WINDOW_NS, ref_peak_ps=ref)
    # the state at the step, both sides
    st_t = tran_state(vals, env["vdd"], params)
    st_m = model_state(mres["step_state"], params)
    for side, st in (("transistors", st_t), ("model", st_m)):
        print(f"# state at the step, {side}: code {st['code']} (band word {st['band_word']:06x}), sel "
              f"{st['sel']}, locked {st['locked']}, cp_rst {st['cp_rst']}, pd_rst {st['pd_rst']}, "
              f"vctrl {st['vctrl']:.5f} V, vbn {st['vbn']:.5f} V, vbp {st['vbp']:.5f} V")
    for side, f in (("transistors", ftr), ("model, own peak", fmo_own), ("model, the transistors' peak", fmo)):
        print(f"# response, {side}: baseline {f['base_ps']:.3f} ps (floor {f['floor_ps']:.3f} ps), settling to {f['band_ps']:.2f} ps "
              f"{f['settle_ns']:.3f} ns, peak {f['peak_ps']:.3f} ps at {f['peak_at_ns']:.3f} ns, "
              f"envelope decay {f['tau_env_ns']} ns, -3 dB {f['f3db_mhz']} MHz, peaking "
              f"{f['peaking']}, h0 {f['h0']:.4f}, {f['edges']} edges {f.get('transfer_error', '')}")
    if st_t["code"] != st_m["code"]:
        raise measure.Failed(f"agreement: the two sides' band codes at the step differ (transistors "
                             f"{st_t['code']}, model {st_m['code']}): the responses are not comparable")
    s_t, s_m, s_mo = ftr["settle_ns"], fmo["settle_ns"], fmo_own["settle_ns"]
    if s_t <= 0:
        raise measure.Failed("agreement: the transistors' response never leaves the band")
    lk_t = waves.crossings(cols["time"], cols["locked"], 0.5 * env["vdd"])
    figs = {"settle_tran_ns": s_t, "settle_model_ns": s_m,
            "settle_err_pct": 100.0 * abs(s_m - s_t) / s_t,
            "settle_band_ps": ftr["band_ps"],
            # beside it: each side's band from its own peak (the definition before)
            "settle_model_own_ns": s_mo, "settle_band_model_own_ps": fmo_own["band_ps"],
            "settle_err_own_pct": 100.0 * abs(s_mo - s_t) / s_t}
    for key in ("peak_ps", "peak_at_ns", "tau_env_ns", "f3db_mhz", "peaking", "f_peak_mhz", "h0", "base_ps",
                "floor_ps"):
        name = key.rsplit("_", 1)
        for side, f in (("tran", ftr), ("model", fmo)):
            k = f"{name[0]}_{side}_{name[1]}" if len(name) == 2 and name[1] in ("ps", "ns", "mhz") else f"{key}_{side}"
            figs[k] = f[key]
    for key in ("code", "sel", "locked", "vctrl", "vbn", "vbp"):
        figs[f"start_{key}_tran"] = st_t[key]
        figs[f"start_{key}_model"] = st_m[key]
    figs["start_dvctrl_mv"] = 1e3 * (st_m["vctrl"] - st_t["vctrl"])
    figs["start_sel_equal"] = int(st_t["sel"] == st_m["sel"])
    figs["tran_locked_ns"] = float(lk_t[0] * 1e9) if len(lk_t) else -1.0
    figs["tran_arm_ns"] = t_arm * 1e9
    figs["tran_first_edge_ns"] = t_first * 1e9
    figs["model_arm_after_release_ns"] = mres["step_arm_after_release_ns"]
    figs["model_first_edge_ns"] = mres["step_first_edge_ps"] / 1e3
    # the first shifted edge from the arming edge, on both sides (the same rule: equal to
    # within the two sides' divider delays)
    figs["tran_first_after_arm_ps"] = (t_first - fall[i_arm]) * 1e12
    figs["model_first_after_arm_ps"] = mres["step_first_edge_ps"] - mres["step_arm_ps"]
    figs["tran_edges"] = len(e)
    figs["tran_deck_cpu_s"] = vals.get("cpu_s")
    figs["tran_stop_ns"] = float(cols["time"][-1] * 1e9)
    return figs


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
