#!/usr/bin/env python3
"""Draw the model's two plots: the 0 -> 100 C ramp at 4.0 GHz and a phase step in the model
against the transistors, both at one corner (tt by default).

    python3 scripts/plot_model.py [--corner tt] [--run DIR] [--ramp-only | --step-only]

--run DIR names a signoff run folder (build/signoff/dotap of `signoff run`, or the --out
folder of `signoff sim`) that holds the corner's model and agreement bench folders
(spec/model/CORNER, spec/agreement/CORNER). Without it the script runs both benches at the
corner itself (`signoff sim signoff/dotap.toml model agreement --corner C --out
build/plots/model_C`, about 25 CPU minutes).

- docs/plots/ramp_4g_CORNER.png: the model (model.loop, the real controller through cocotb)
  run here on that run's measured parameters (its params.json) for the bench's own ramp
  scenario: the start band code the bench chose (model/bench.py, ramp_start_code), then
  0 -> 100 C over 1 ms at 4.0 GHz; phase error D - T (the worst input edge of each logic
  cycle) and the band code against time. The model run takes about 4 CPU minutes.
- docs/plots/phase_step_CORNER.png: the agreement bench's transistor series (its
  agree_series.npz: D - T edge by edge) and its model's per-edge record (phase_step.npz,
  edge_t_ps and edge_err_ps), each through the bench's one response function (its baseline)
  against the time from its own first shifted edge, with the settling times that the bench
  printed.

Each plot's title names the run it was drawn from.
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench  # noqa: E402


def figures(log):
    """name = number lines of a bench's log."""
    out = {}
    for line in Path(log).read_text().splitlines():
        if "=" in line and not line.startswith("#"):
            k, _, v = line.partition("=")
            try:
                out[k.strip()] = float(v)
            except ValueError:
                pass
    return out


def bench_dir(run, name, corner):
    d = Path(run) / "spec" / name / corner
    if not d.is_dir():
        sys.exit(f"no {name} bench folder for {corner} in {run} ({d})")
    return d


def plot_ramp(run, corner, label):
    d = bench_dir(run, "model", corner)
    ppath = d / "params.json"
    if not ppath.exists():
        sys.exit(f"{ppath} is missing")
    params = json.loads(ppath.read_text())
    code, why = bench.ramp_start_code(params)
    work = ROOT / "build" / "plots" / f"ramp_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    out, trace = work / "ramp.json", work / "ramp.npz"
    cmd = [sys.executable, "-m", "model.loop", "--params", str(ppath), "--scenario", "ramp",
           "--opt", "fin=4.0", "--opt", f"l_start={code}", "--out", str(out), "--trace", str(trace),
           "--build", str(work / "build")]
    print("running:", " ".join(cmd))
    if subprocess.run(cmd, cwd=ROOT).returncode != 0:
        sys.exit("the model's ramp run failed")
    res = json.loads(out.read_text())
    z = np.load(trace)
    t_us = z["t_ps"] / 1e6
    t0 = 0.3  # the ramp starts at 300 ns (model.loop's default t_ns)
    fig, ax = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True)
    ax[0].plot(t_us - t0, z["err_max_ps"] * np.sign(z["err_ps"]), lw=0.6)
    ax[0].axhline(20, color="r", lw=0.8, ls="--")
    ax[0].axhline(-20, color="r", lw=0.8, ls="--")
    ax[0].set_ylabel("D - T (ps)")
    ax[0].set_ylim(-25, 25)
    ax[0].set_title(f"0 to 100 C over 1 ms, 4.0 GHz, {corner}: model on {label}'s parameters\n"
                    f"start band code {code}; peak |D - T| after lock {res['ramp_err_ps']:.2f} ps, "
                    f"{res['ramp_band_steps']} band step(s)", fontsize=8)
    ax[1].step(t_us - t0, z["code"], where="post")
    ax[1].set_ylabel("band code L")
    ax[1].set_xlabel("time from the ramp's start (us); temperature 0 C at 0, 100 C at 1000")
    ax[1].set_xlim(-0.05, 1.05e3)
    fig.tight_layout()
    dst = ROOT / "docs" / "plots" / f"ramp_4g_{corner}.png"
    fig.savefig(dst, dpi=90)
    print("wrote", dst, "|", why)


def first_edges(log):
    """The first shifted edge's time (ps) on each side, from the agreement bench's log lines
    '# transistors: ... first shifted edge X ns' and '# model: ... first shifted edge X ns'."""
    out = {}
    for line in log.read_text().splitlines():
        for side in ("transistors", "model"):
            if line.startswith(f"# {side}: armed") and "first shifted edge" in line:
                out[side] = 1e3 * float(line.split("first shifted edge")[1].split()[0])
    if set(out) != {"transistors", "model"}:
        sys.exit(f"{log}: the first shifted edge of both sides is not given")
    return out


def plot_step(run, corner, label):
    d = bench_dir(run, "agreement", corner)
    a = d / "agreement"
    tran, model = a / "agree_series.npz", a / "phase_step.npz"
    for f in (tran, model):
        if not f.exists():
            sys.exit(f"{f} is missing")
    log = d / "command.log" if (d / "command.log").exists() else d / "run.log"   # the command's output
    if not log.exists():
        sys.exit(f"{log} is missing")
    figs = figures(log)
    first = first_edges(log)
    zt = np.load(tran)
    tm, em = bench.model_edges(model)
    fig, ax = plt.subplots(figsize=(7.0, 3.4))
    # both sides through one function: the bench's per-edge response (model/response.py,
    # the baseline of the edges before the first shifted edge), against the time from it
    for name, t_ps, e_ps, style in (("transistors", zt["t_ps"], zt["e_ps"], ".-"),
                                    ("model", tm, em, "o-")):
        f, _ = bench.response_figures(t_ps, e_ps, first[name], bench.AGREE_STEP_PS, bench.AGREE_WINDOW_NS)
        x = (np.asarray(t_ps) - first[name]) / 1e3
        ax.plot(x, np.asarray(e_ps) - f["base_ps"], style, ms=2.5, lw=0.7, label=f"{name} (every input edge)")
    ax.set_xlim(-3, 14)
    ax.set_ylim(-12, 12)  # the first shifted edges themselves lie off the scale
    ax.set_xlabel("time from the first shifted edge (ns)")
    ax.set_ylabel("D - T less its baseline (ps)")
    st, sm = figs.get("settle_tran_ns"), figs.get("settle_model_ns")
    extra = ""
    if st is not None and sm is not None:
        extra = f"settling {st:.2f} ns (transistors), {sm:.2f} ns (model), {figs.get('settle_err_pct', 0):.1f} %"
    ax.set_title(f"{bench.AGREE_STEP_PS:g} ps phase step on clk_in after lock, 4.0 GHz, {corner}: {label}\n{extra}",
                 fontsize=8)
    ax.legend(fontsize=8)
    fig.tight_layout()
    dst = ROOT / "docs" / "plots" / f"phase_step_{corner}.png"
    fig.savefig(dst, dpi=90)
    print("wrote", dst)


def main():
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--run", help="a signoff run folder holding the model and agreement benches' folders")
    p.add_argument("--label", help="how the title names the run (default: the folder)")
    p.add_argument("--ramp-only", action="store_true")
    p.add_argument("--step-only", action="store_true")
    a = p.parse_args()
    run = a.run
    if run is None:
        run = str(ROOT / "build" / "plots" / f"model_{a.corner}")
        cmd = ["signoff", "sim", "signoff/dotap.toml", "model", "agreement", "--corner", a.corner, "--out", run]
        print("running:", " ".join(cmd))
        if subprocess.run(cmd, cwd=ROOT).returncode != 0:
            sys.exit("the benches failed")
    label = a.label or run
    if not a.step_only:
        plot_ramp(run, a.corner, label)
    if not a.ramp_only:
        plot_step(run, a.corner, label)


if __name__ == "__main__":
    main()
