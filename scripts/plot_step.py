#!/usr/bin/env python3
"""The frequency step, transistors against the model, at one corner: runs the model's step
scenario with its per-edge record, measures both sides by one function and draws the plot.

    python3 scripts/plot_step.py --tran RUN_DIR --params PARAMS.json --out DIR
        [--png docs/plots/step_up_ff_cold.png] [--model-t-ns auto|X] [--span-ns 40]

RUN_DIR is the deck's run folder (benches/blocks/step.sp under signoff sim: it holds
step.dat, run.sp and run.log); PARAMS.json the model's parameters measured at the same
corner by bench model (model/measure.py; its params.json). The deck's frequencies, phase and
tree are read from RUN_DIR/run.sp, so the model runs the same step (model.loop's scenario
step: f0, f1, phase; the tree of the parameter file, tree.t_ps, which is the loop bench's
200 ps fixture measured at the corner, the deck's tree).

When the model's step comes (--model-t-ns): `auto` (the default) places it the same time
after the model's own first rise of `locked` as the deck's step comes after the
transistors' (the two sides lock at different times from the release); the script first
runs the model's start scenario at f0 to read that time. A number is the model's t_ns.

The model's run: model.loop's build and run (the real controller through cocotb) with this
file as the cocotb test module: imported by cocotb with DOTAP_STEP_EDGE_LOG=1, it wraps
model/tb_loop.py's make_analog so that the analog part keeps its per-edge record (the
edge_log that model/tb_loop.py keeps only for a phase step) and its trace writer, so that
the detector's pairing of each cycle (tb_loop's record "pair": input edges between the
paired edges) is written beside the trace as TRACE.pair.npy, and re-exports tb_loop's
test; nothing in model/ changes.

Both sides go through benches/blocks/step_post.py's series() and step_figures() (one
function, the same kind of per-edge and per-cycle data: its docstring). Printed: each side's
figures (tran_*, model_*) and the model's CPU time (this process's children, rusage).
The PNG (this script generates docs/plots/step_up_ff_cold.png): the line's delay in periods
of the input, vctrl, the band code and locked against the time from the first new edge, both
sides; its title names the runs.
"""
import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

if os.environ.get("DOTAP_STEP_EDGE_LOG") == "1":
    # imported by cocotb as the test module: the model's step with its per-edge record
    sys.path.insert(0, str(ROOT))
    from model import tb_loop as _tb

    _make = _tb.make_analog

    def _with_edge_log(params, opt, **kw):
        a = _make(params, opt, **kw)
        a.edge_log = []
        return a

    _tb.make_analog = _with_edge_log
    _save = _tb.Session.save_trace

    def _save_with_pair(self, path):
        # the detector's pairing of each cycle (input edges between the paired edges: 1 is
        # the line's edge n against the input's n + 1), beside the trace
        _save(self, path)
        import numpy as np
        np.save(str(path) + ".pair.npy", np.array(self.rec["pair"], int))

    _tb.Session.save_trace = _save_with_pair
    loop = _tb.loop  # noqa: F401  (the test that cocotb discovers here)


def deck_params(run_sp):
    """The deck's .param values that set the step (f0_ghz, f1_ghz, phase, nstep, run_ns, tree_ps)."""
    text = Path(run_sp).read_text()
    out = {}
    for name in ("f0_ghz", "f1_ghz", "phase", "nstep", "run_ns", "tree_ps"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
        if not m:
            raise SystemExit(f"plot_step: no .param {name} in {run_sp}")
        out[name] = float(m.group(1))
    return out


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_model(params, scenario, opts, out_json, trace=None):
    """One model.loop run (its build and run) with this file as the test module."""
    sys.path.insert(0, str(ROOT))
    from model import loop
    build = loop.build(str(ROOT / "rtl"), str(ROOT / "build" / "model_loop"))
    cfg = {"params": str(Path(params).resolve()), "scenario": scenario, "options": opts,
           "out": str(Path(out_json).resolve()), "trace": str(Path(trace).resolve()) if trace else None}
    Path(out_json).unlink(missing_ok=True)
    os.environ["DOTAP_STEP_EDGE_LOG"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    loop.run("scripts.plot_step", cfg, build, Path(out_json).with_suffix(".log"))
    if not Path(out_json).exists():
        raise SystemExit(f"plot_step: the model wrote no result (log {Path(out_json).with_suffix('.log')})")
    return json.loads(Path(out_json).read_text())


def model_data(npz):
    """The model's edges and cycles (benches/blocks/step_post.py's kinds) from its trace."""
    import numpy as np
    d = np.load(npz)
    if "edge_t_ps" not in d.files:
        raise SystemExit(f"plot_step: {npz} has no per-edge record")
    per_edge = {"t_ps": d["edge_t_ps"], "d_ps": None}
    flags = d["flags"].astype(int)
    # D = (D - T) + T, T the model's own period of that edge: T0 before the first new edge,
    # T1 from it (step_post.first_new_edge finds it from the edge times, as on the other side)
    import step_post as sp
    n, t0, t1 = sp.first_new_edge(per_edge["t_ps"])
    per = np.where(np.arange(len(per_edge["t_ps"])) < n, t0, t1)
    per_edge["d_ps"] = d["edge_err_ps"] + per
    # flags: bits LAG, LATE, VC_HI, VC_LO, HDET, LAG_W, LEAD_W (model/core.py) at clk_lg's fall
    bit = {"vc_hi": 2, "vc_lo": 3, "hdet": 4, "lag_w": 5, "lead_w": 6}
    cycles = {"t_ps": d["t_ps"], "vctrl": d["vctrl"], "code": d["code"], "sel": d["sel"],
              "locked": d["locked"], "lol": d["lol"]}
    for k, b in bit.items():
        cycles[k] = (flags >> b) & 1
    return per_edge, cycles


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--tran", required=True, help="the deck's run folder (step.dat, run.sp, run.log)")
    ap.add_argument("--params", required=True, help="the model's params.json at the same corner")
    ap.add_argument("--out", required=True, help="a folder for the model's runs")
    ap.add_argument("--png")
    ap.add_argument("--model-t-ns", default="auto")
    ap.add_argument("--span-ns", type=float, default=40.0)
    args = ap.parse_args()
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    sys.path.insert(0, str(ROOT / "benches"))
    import numpy as np
    import step_post as sp

    tran = Path(args.tran)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    dp = deck_params(tran / "run.sp")
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", (tran / "run.sp").read_text(), re.M).group(1))
    te, tc, extra = sp.tran_data(str(tran), vdd)
    st = sp.series(te, tc)
    ft = sp.step_figures(st, args.span_ns)
    t_lock_tran = float(extra["t_lock_s"][0]) * 1e12
    # the last old edge: the edge before the first new one
    t_last_tran = float(te["t_ps"][st["n_first"] - 1])
    lead_ps = t_last_tran - t_lock_tran
    print(f"# transistors: locked rose at {t_lock_tran / 1e3:.4f} ns, last old edge {t_last_tran / 1e3:.4f} ns "
          f"({lead_ps / 1e3:.4f} ns after), first new edge {st['t_first_ps'] / 1e3:.4f} ns")

    opts = {"f0": dp["f0_ghz"], "f1": dp["f1_ghz"], "phase": dp["phase"], "run_ns": args.span_ns + 5.0}
    if args.model_t_ns == "auto":
        r0 = run_model(args.params, "start", {"fin": dp["f0_ghz"], "run_ns": 120.0}, out / "start.json",
                       out / "start.npz")
        d0 = np.load(out / "start.npz")
        lk = np.nonzero(d0["locked"] == 1)[0]
        if not len(lk):
            raise SystemExit("plot_step: the model's start never set locked")
        t_lock_model = float(d0["t_ps"][lk[0]])
        # the step's t_ns: the model's last old edge comes lead_ps after its lock, as the
        # transistors' does (freq_step keeps the last edge before t_ns as the last old edge)
        t_ns = (t_lock_model + lead_ps) / 1e3 + 0.5 * 1.0 / dp["f0_ghz"]
        print(f"# model start: locked rose at {t_lock_model / 1e3:.4f} ns (tlock_ns {r0.get('tlock_ns')} "
              f"from its release), code {r0.get('code_end')}; the step at t_ns = {t_ns:.4f}")
    else:
        t_ns = float(args.model_t_ns)
    opts["t_ns"] = round(t_ns, 4)
    res = run_model(args.params, "step", opts, out / "step.json", out / "step.npz")
    me, mc = model_data(out / "step.npz")
    sm = sp.series(me, mc)
    fm = sp.step_figures(sm, args.span_ns)
    print(f"# model: step at t_ns {opts['t_ns']}, first new edge {sm['t_first_ps'] / 1e3:.4f} ns; "
          f"lock_after_step_ns {res.get('lock_after_step_ns')} (its own figure, over {opts['run_ns']} ns)")
    sp.print_figures(ft, "tran_")
    sp.print_figures(fm, "model_")
    print(f"model_cpu_s = {cpu_children():.1f}")
    np.savez(out / "series.npz", **{"tran_" + k: v for k, v in st.items()},
             **{"model_" + k: v for k, v in sm.items()})

    if args.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(4, 1, figsize=(9, 10), sharex=True)
        for s, lab, c in ((st, "transistors", "C0"), (sm, "model", "C1")):
            ax[0].plot(s["edge_u_ns"], s["edge_d_per"], ".", ms=2, color=c, label=lab)
            ax[1].plot(s["cyc_u_ns"], s["cyc_vctrl"], "-", color=c, label=lab)
            ax[2].step(s["cyc_u_ns"], s["cyc_code"], where="post", color=c, label=lab)
            ax[3].step(s["cyc_u_ns"], s["cyc_locked"] + (0.05 if c == "C1" else 0.0), where="post",
                       color=c, label=lab)
        ax[0].set_ylabel("line delay / input period")
        ax[1].set_ylabel("vctrl (V)")
        ax[2].set_ylabel("band code")
        ax[3].set_ylabel("locked")
        ax[3].set_xlabel("time from the first new edge (ns)")
        lo = -10.0
        for a in ax:
            a.set_xlim(lo, args.span_ns)
            a.axvline(0.0, color="k", lw=0.5)
            a.grid(alpha=0.3)
        ax[0].legend(loc="upper left", fontsize=8)
        fig.suptitle(f"{dp['f0_ghz']:g} -> {dp['f1_ghz']:g} GHz at phase {dp['phase']:g}, tree {dp['tree_ps']:g} ps, "
                     f"{tran.name}\ntransistors: run {tran}; model: {Path(args.params)}",
                     fontsize=8)
        fig.tight_layout()
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        fig.savefig(args.png, dpi=110)
        print(f"# wrote {args.png} (scripts/plot_step.py)")


if __name__ == "__main__":
    main()
