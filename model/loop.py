"""Dotap's closed loop: the real controller (rtl/dotap_ctrl.sv, Icarus through cocotb) with
the analog part of model/core.py, for one scenario.

    python3 -m model.loop --params P.json --scenario NAME [--opt k=v ...] --out R.json
        [--trace T.npz] [--rtl DIR] [--build DIR]

Scenarios and their options (times in ns unless named otherwise; defaults in brackets):
  start       fin [4.0] GHz, tree_ps [the parameter file's tree.t_ps: the loop bench's
              200 ps fixture as measured at the corner], scale [1], temp [the file's], v0 [park] V,
              run_ns [400] after the release
  step        f0 [4.0] -> f1 [2.0] GHz at t_ns [300], phase [0] (the first new edge comes
              min(T0, T1) + phase * T1 after the last old one), run_ns [1500] after it
  ramp        fin [4.0], temp0 [0] -> temp1 [100] C from t_ns [300] over dur_us [1000],
              run_ns [200] after it
  phase_step  fin [4.0], size_ps [20] at t_ns [300], run_ns [500], settle_tol_ps [2];
              or, with hold_cycles N, by the rule of the step (bench agreement's): armed at
              the first falling edge of clk_lg with N held samples in a row (locked 1, band
              code and sel as at the sample before), taken at the input edge after the next
              falling edge of the shifted input, the first shifted edge by t_max_ns [400]
              from the start or the run fails; step_arm_ps, step_arm_cycle and
              step_arm_after_release_ns in the result
  track       fin [4.0]: from the first `locked` the tree's delay ramps by +size_ps [60] over
              span_ns [1000], then by -size_ps over the next span_ns, run_ns [100] after;
              track_skew_ps (the largest |skew|, folded to the nearest input edge, from
              skip_ns [100] after the first `locked`), track_steps, track_min_pulse_ps
              (the least high or low pulse of clk_out after it, the select retimed as
              mux8 retimes it: core.mux8_output, d_sw at the file's corner) with
              track_min_high_ps, track_min_low_ps, track_cut_beyond_step_ps (the largest
              shortening of a pulse less the tap step of its switch), track_up_margin_ps
              (a +1 switch's time before the old tap's next rise, the least) and track_d_sw_ps
Common: seed [1] (the input's phase, the divider's phase, the release's phase, the
metastable resolutions), t_rel_ns [4] (+ up to 2 ns at random: rst_n's release),
limit_ps [15] (|D - T| for "locked"), meta_ps [3].
Figures (JSON): tlock_ns (from the release, or from the event: the first logic edge from
which locked stays 1 and every input edge has |D - T| <= limit_ps to the end of the run),
peak_err_after_lock_ps, band_steps_after_lock, lock_after_step_ns, ramp_err_ps,
ramp_band_steps, settle_ns, peak_err_ps, code_end, sel_end, skew_end_ps, cycles, edges,
cpu_s, edges_per_s, monitor violations. --trace writes the per-cycle series (t, D - T,
vctrl, code, sel, locked, lol) as .npz.
Exit status: 0 when the run finished (whatever its figures), 1 when it could not run.
"""
import argparse
import fcntl
import hashlib
import json
import os
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _value(s):
    for conv in (int, float):
        try:
            return conv(s)
        except ValueError:
            pass
    return s


def build(rtl_dir, build_root, top="dotap_ctrl"):
    """Compile the controller for cocotb (Icarus) once per RTL content; return the build dir."""
    from cocotb_tools.runner import get_runner
    src = Path(rtl_dir) / "dotap_ctrl.sv"
    h = hashlib.sha1(src.read_bytes()).hexdigest()[:12]
    bdir = Path(build_root) / ("sim_" + h)
    bdir.mkdir(parents=True, exist_ok=True)
    with open(bdir / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not (bdir / "sim.vvp").exists():
            runner = get_runner("icarus")
            runner.build(sources=[src], hdl_toplevel=top, build_dir=bdir, timescale=("1ps", "1ps"),
                         build_args=["-g2012"], log_file=bdir / "build.log")
            if not (bdir / "sim.vvp").exists():
                raise RuntimeError("the controller did not build: " + str(bdir / "build.log"))
    return bdir


def run(test_module, cfg, build_dir, log_file, top="dotap_ctrl"):
    """Run one cocotb test module on the built controller with cfg (a dict) in its env."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    tdir = Path(tempfile.mkdtemp(prefix="run_", dir=build_dir))
    cfg_path = tdir / "cfg.json"
    cfg_path.write_text(json.dumps(cfg))
    env = {"DOTAP_LOOP_CFG": str(cfg_path),
           "PYTHONPATH": os.pathsep.join([str(ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]),
           "COCOTB_LOG_LEVEL": os.environ.get("COCOTB_LOG_LEVEL", "WARNING")}
    xml = runner.test(test_module=test_module, hdl_toplevel=top, build_dir=build_dir, test_dir=tdir,
                      extra_env=env, log_file=log_file, hdl_toplevel_lang="verilog", results_xml=str(tdir / "results.xml"),
                      timescale=("1ps", "1ps"))
    return tdir, xml


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--scenario", required=True, choices=["start", "step", "ramp", "phase_step", "track"])
    ap.add_argument("--opt", action="append", default=[], help="k=v")
    ap.add_argument("--out", required=True)
    ap.add_argument("--trace")
    ap.add_argument("--rtl", default=str(ROOT / "rtl"))
    ap.add_argument("--build", default=str(ROOT / "build" / "model_loop"))
    args = ap.parse_args(argv)
    opt = {}
    for kv in args.opt:
        if "=" not in kv:
            sys.exit("--opt wants k=v: " + kv)
        k, v = kv.split("=", 1)
        opt[k] = _value(v)
    out = Path(args.out).resolve()
    out.unlink(missing_ok=True)
    t0 = time.time()
    try:
        bdir = build(args.rtl, args.build)
    except Exception as e:  # noqa: BLE001 (a check that can't run fails)
        print("loop: build failed:", e, file=sys.stderr)
        return 1
    cfg = {"params": str(Path(args.params).resolve()), "scenario": args.scenario, "options": opt,
           "out": str(out), "trace": str(Path(args.trace).resolve()) if args.trace else None}
    log = out.with_suffix(".log")
    run("model.tb_loop", cfg, bdir, log)
    if not out.exists():
        print("loop: the simulation wrote no result; see", log, file=sys.stderr)
        return 1
    res = json.loads(out.read_text())
    res["wall_s"] = time.time() - t0
    out.write_text(json.dumps(res, indent=1))
    for k in ("tlock_ns", "lock_after_step_ns", "peak_err_after_lock_ps", "ramp_err_ps",
              "ramp_band_steps", "settle_ns", "code_end", "sel_end", "n_violations", "cycles",
              "edges", "cpu_s", "edges_per_s", "tau_held", "track_skew_ps", "track_steps",
              "track_min_pulse_ps", "track_min_high_ps", "track_min_low_ps",
              "track_cut_beyond_step_ps", "track_up_margin_ps", "track_d_sw_ps", "first_locked_ns",
              "unlocked_cycles"):
        if k in res:
            print(f"{k} = {res[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
