#!/usr/bin/env python3
"""The logic bench: cocotb on Icarus drives the controller (rtl/dotap_ctrl.sv) by its ports
only, in closed loop with the analog part of model/core.py (parameters from
tests/cases/analog_tt.json, and tests/cases/analog_ff_cold.json for the start-up and step
cases' second set), the analog inputs at their own, asynchronous times (fixed seeds). Cases: tests/cases/logic_cases.json (written by tests/logic/cases.py); checks and
monitors: tests/logic/test_logic.py; the register map it checks: tests/logic/regmap.py.

    python3 tests/logic/run.py [--params P.json] [--params-ff-cold P.json] [--jobs 2]
                               [--no-mutants] [--mutants NAME,...] [--only NAME,...] [--work DIR]

Prints `cases = N`, `failures = N` (failing cases, each named on a `FAIL` line), the code
and tap coverage of the start-up cases, then, for each deliberate test bug of
tests/mutants/*.patch (applied to a copy of rtl/ in a temporary folder, never to the
product), whether its shorter case list (the cases marked mutant in tests/logic/cases.py
that pass on the product; the run stops at the first failing case) catches it: `mutants = N`, `mutants_caught = N`
and the names of those not caught, `mutant_errors = N` (a patch that does not apply, an
RTL that does not build or a simulation that crashes: an error of the bench, printed, never
a catch), and the CPU time. Parameter sets: tt (--params) for every case, ff_cold
(--params-ff-cold, written by scripts/gen_analog_params.sh) for the cases that name it
(the start-up and step cases' second set). Exit status 1 when the bench cannot run:
cocotb or Icarus missing, a parameter file missing, a build error, a simulation that
crashes or leaves cases without a result, a deliberate test bug in error; 0 otherwise
(failing cases are figures).
"""
import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))


def die(msg):
    print("logic bench cannot run:", msg)
    sys.exit(1)


def build(rtl_dir, bdir):
    from cocotb_tools.runner import get_runner
    bdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl_dir / "dotap_ctrl.sv"], hdl_toplevel="dotap_ctrl", build_dir=bdir,
                     timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=bdir / "build.log",
                     always=True)
    except Exception as e:  # noqa: BLE001
        return "build error (%s): %s" % (e, (bdir / "build.log").read_text()[-800:] if (bdir / "build.log").exists() else "")
    if not (bdir / "sim.vvp").exists():
        return "build error: no sim.vvp"
    return None


def shard(bdir, params, cases, out, stop, tag):
    """Run a list of cases in one simulation; return (records, error)."""
    from cocotb_tools.runner import get_runner
    tdir = Path(tempfile.mkdtemp(prefix="shard_%s_" % tag, dir=bdir))
    cfg = tdir / "cfg.json"
    cfg.write_text(json.dumps({"params": {k: str(v) for k, v in params.items()}, "cases": cases,
                               "out": str(out), "stop_on_fail": stop}))
    out.unlink(missing_ok=True)
    env = {"LOGIC_CFG": str(cfg), "COCOTB_LOG_LEVEL": "WARNING",
           "PYTHONPATH": os.pathsep.join([str(ROOT), str(HERE)])}
    runner = get_runner("icarus")
    try:
        runner.test(test_module="test_logic", hdl_toplevel="dotap_ctrl", hdl_toplevel_lang="verilog",
                    build_dir=bdir, test_dir=tdir, extra_env=env, log_file=tdir / "sim.log",
                    results_xml=str(tdir / "results.xml"), timescale=("1ps", "1ps"))
    except Exception as e:  # noqa: BLE001
        return [], "simulation error: %s" % e
    recs = []
    if out.exists():
        for line in out.read_text().splitlines():
            recs.append(json.loads(line))
    errs = [r for r in recs if "error" in r]
    if errs:
        return recs, "crash in case %s: %s\n%s" % (errs[0]["name"], errs[0]["error"], errs[0].get("trace", ""))
    done = {r["name"] for r in recs}
    if not stop or not any(r["failures"] for r in recs):
        missing = [c["name"] for c in cases if c["name"] not in done]
        if missing:
            log = (tdir / "sim.log").read_text()[-1500:] if (tdir / "sim.log").exists() else ""
            return recs, "no result for %d cases (%s ...): %s" % (len(missing), missing[0], log)
    return recs, None


def split(cases, n):
    """Shards of about equal weight (the long kinds spread)."""
    weight = {"drift": 12, "step": 3, "noise": 3, "harmonic": 2, "clr_lol": 3, "share": 2, "retry_lol": 3,
              "far": 2, "glitch": 4, "track": 6}
    order = sorted(cases, key=lambda c: -weight.get(c["kind"], 1))
    parts, load = [[] for _ in range(n)], [0] * n
    for c in order:
        i = load.index(min(load))
        parts[i].append(c)
        load[i] += weight.get(c["kind"], 1)
    return [p for p in parts if p]


def run_cases(rtl_dir, work, params, cases, jobs, stop, tag):
    bdir = work / ("sim_" + tag)
    err = build(rtl_dir, bdir)
    if err:
        return None, err
    parts = split(cases, jobs)
    with ThreadPoolExecutor(len(parts)) as ex:
        futs = [ex.submit(shard, bdir, params, p, bdir / ("out_%d.jsonl" % i), stop, "%s%d" % (tag, i))
                for i, p in enumerate(parts)]
        res = [f.result() for f in futs]
    recs, errs = [], []
    for r, e in res:
        recs += r
        if e:
            errs.append(e)
    return recs, ("; ".join(errs) if errs else None)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", default=str(ROOT / "tests" / "cases" / "analog_tt.json"),
                    help="the tt parameter set (cases with no \"params\")")
    ap.add_argument("--params-ff-cold", default=str(ROOT / "tests" / "cases" / "analog_ff_cold.json"),
                    help="the ff_cold parameter set (the start-up and step cases' second set)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-mutants", action="store_true")
    ap.add_argument("--mutants", help="comma list of mutant names (default: every patch)")
    ap.add_argument("--only", help="comma list of case names")
    ap.add_argument("--work", help="build folder (default: a temporary one)")
    args = ap.parse_args()
    t_wall = time.time()
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
        print("cocotb", cocotb.__version__)
    except ImportError as e:
        die("cocotb missing (%s)" % e)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        die("Icarus (iverilog, vvp) missing")
    params = {"tt": Path(args.params).resolve(), "ff_cold": Path(args.params_ff_cold).resolve()}
    for pth in params.values():
        if not pth.exists():
            die("no parameter file %s" % pth)
    from cases import cases as all_cases
    listed = ROOT / "tests" / "cases" / "logic_cases.json"
    if not listed.exists():
        die("no case list %s (python3 tests/logic/cases.py writes it)" % listed)
    cases = json.loads(listed.read_text())["cases"]
    if cases != all_cases():
        die("%s is stale against tests/logic/cases.py: run python3 tests/logic/cases.py" % listed)
    if args.only:
        names = set(args.only.split(","))
        cases = [c for c in cases if c["name"] in names]
    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="logic_bench_"))
    work.mkdir(parents=True, exist_ok=True)
    for name, pth in params.items():
        print("params", name, pth)
    print("work", work)

    recs, err = run_cases(ROOT / "rtl", work, params, cases, args.jobs, False, "product")
    if err:
        die(err)
    by = {r["name"]: r for r in recs}
    failing = []
    for c in cases:
        r = by[c["name"]]
        figs = " ".join("%s=%s" % kv for kv in r["fig"].items())
        if r["failures"]:
            failing.append(c["name"])
            print("FAIL %s: %s [%s]" % (c["name"], "; ".join(r["failures"]), figs))
        else:
            print("ok   %s [%s]" % (c["name"], figs))
    # coverage of the start-up cases: every start code of the case list (tests/logic/cases.py's
    # START_CODES: every fourth code 0 .. 248 and two more) and every tap chosen somewhere
    starts = [by[c["name"]] for c in cases if c["kind"] in ("start", "start_code") and not by[c["name"]]["failures"]]
    codes = sorted({r["fig"].get("code") for r in starts})
    taps = sorted({r["fig"].get("sel") for r in starts})
    print("start-up codes locked:", codes)
    print("start-up taps chosen:", taps)
    n_cases = len(cases)
    if not args.only:
        n_cases += 1
        from cases import START_CODES
        miss_c = [x for x in START_CODES if x not in codes]
        miss_t = [x for x in range(8) if x not in taps]
        if miss_c or miss_t:
            failing.append("coverage")
            print("FAIL coverage: codes not locked in any start-up case %s, taps never chosen %s" % (miss_c, miss_t))
    print("cases = %d" % n_cases)
    print("failures = %d" % len(failing))
    if failing:
        print("failing cases:", ", ".join(failing))

    if not args.no_mutants:
        patches = sorted((ROOT / "tests" / "mutants").glob("*.patch"))
        if args.mutants:
            patches = [pt for pt in patches if pt.stem in args.mutants.split(",")]
        # a mutant is caught only by a case that passes on the product
        mcases = [c for c in cases if c.get("mutant") and c["name"] not in failing]
        dropped = [c["name"] for c in cases if c.get("mutant") and c["name"] in failing]
        print("mutant case list: %d cases (those marked mutant in tests/logic/cases.py that pass on the product), "
              "stopping at the first failure" % len(mcases))
        if dropped:
            print("left out of the mutant list (failing on the product):", ", ".join(dropped))
        caught, not_caught, errors = [], [], []

        def one(pt):
            name = pt.stem
            d = work / ("mut_" + name)
            shutil.rmtree(d, ignore_errors=True)
            (d / "rtl").parent.mkdir(parents=True, exist_ok=True)
            shutil.copytree(ROOT / "rtl", d / "rtl")
            pr = subprocess.run(["patch", "-s", "-p1", "-i", str(pt)], cwd=d, capture_output=True, text=True)
            if pr.returncode != 0:
                return name, "does not apply: " + (pr.stdout + pr.stderr)[-300:], None
            mrecs, merr = run_cases(d / "rtl", d, params, mcases, 1, True, "m")
            if mrecs is None:
                # a deliberate test bug that does not build is an error of the bench, not a
                # catch (the bug must be a working design with a fault)
                return name, "does not build: " + (merr or "")[-300:], None
            crashed = [r["name"] for r in mrecs if "error" in r]
            fails = [r["name"] for r in mrecs if r.get("failures")]
            if crashed or (merr and not fails):
                # a crash of the bench is never a catch: the bench could not judge the bug
                return name, "the simulation crashed: " + (merr or crashed[0])[-300:], None
            return name, None, (fails[0] if fails else "")

        with ThreadPoolExecutor(max(1, args.jobs)) as ex:
            for name, perr, first in ex.map(one, patches):
                if perr:
                    errors.append(name)
                    print("mutant %s: %s" % (name, perr))
                elif first:
                    caught.append(name)
                    print("mutant %s caught (%s)" % (name, first))
                else:
                    not_caught.append(name)
                    print("mutant %s not caught" % name)
        print("mutants = %d" % len(patches))
        print("mutants_caught = %d" % len(caught))
        print("mutants not caught: %s" % (", ".join(not_caught) or "none"))
        print("mutant_errors = %d" % len(errors))
        if errors:
            print("FAIL mutants that do not apply, do not build or crash (errors of the bench, not catches): %s"
                  % ", ".join(errors))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    ru_s = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_s = %.1f" % (ru.ru_utime + ru.ru_stime + ru_s.ru_utime + ru_s.ru_stime))
    print("wall_s = %.1f" % (time.time() - t_wall))
    if not args.no_mutants and errors:
        sys.exit(1)
    if not args.work:
        shutil.rmtree(work, ignore_errors=True)
    sys.exit(0)


if __name__ == "__main__":
    main()
