#!/usr/bin/env python3
"""The edge-by-edge model's parameters, measured at one corner from the transistor blocks.

Run by model/bench.py inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CSCALE, SIGNOFF_CORNER set), or by hand with
the same variables set. It fills the decks of benches/model/ (their placeholders between @
signs: the corner's header, the leaf cells' netlist, the kit cells that cells/dotap.sp
uses, the temperature of the run), runs them with ngspice, two at a time, and writes the
parameter file (JSON; its fields: "The model's parameter file" of the workers' interface,
and docs/model.md, which says how each number is measured):

  line   line_<T>.sp, one deck per temperature (line_plan: the sub-bands of the codes that
         the rows' runs visit, and at the corner's temperature a second deck line_<T>_2 with
         the sub-bands next to the codes that lock there, for bench model; every sub-band at
         0, 25, 50, 100 C for scope full): p0 -> p8 over eight cells at one sub-band,
         divided by eight, and in -> p0 (the input stage), at the vctrl points (0 to vdd),
         the share of a cell's delay in its vbn-starved first stage, the falling edge's
         delays and p4 -> p4b (the harmonic detector's clock)
  pump   pump.sp: Iup and Idn against vctrl from 0 to vdd (dc sweeps, the pump's bias on the
         same vctrl), the bias's vbn and vbp, and the park (rst high on Cf from the slow end)
  cap    cap.sp: the capacitance on vctrl (Cf, cnet, the pump's, bias's and comparator's
         devices), from a current of each sign
  pfd    pfd.sp: the main detector driving the pump, vctrl held, ideal 4.0 GHz clocks at
         zero offset and at +2 ps: the coincident width t_on and the zero-charge offset
  flags  flags.sp: per-cycle ramps of the offset through the lock window (dotap_lockwin)
         and the harmonic detector (dotap_hdet, per tap), and the decision flop's
         clock-to-output delay
  skew   flags.sp again (after the corner's line table): the skew decisions dotap_skewhc
         (late) and dotap_skewov (over) on a set bias, their thresholds and constants
  blocks blocks.sp: the bias's two poles (vbp and vbn after a small vctrl step about each
         level from 0.1 to 0.9 vdd, the line's gates and the pump's reference on them)
  path   path.sp: the tap -> clk_out path (mux8, obuf, 20 fF), the tree fixture on it and
         the divider's delay
  mux8   (scope model) benches/blocks/mux8.sp itself, the block bench: mux8's retiming, the
         switch's delay d_sw of the model's clk_out (core.mux8_d_sw, the track row)
  vwin   vwin.sp: the window comparator's crossings (vctrl ramped up and down), then
         vwin_delay.sp: its delays (a step across each crossing); the thresholds as the
         model counts the delay once

Usage: python3 model/measure.py [--scope model|agreement|full] [--out PATH] [--jobs 2]
       [--note TEXT]
Exit status non-zero when any simulation fails or a figure is missing.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from waves import crossings, wrdata  # noqa: E402  (the shared waveform measures)

# Line table: vctrl points as fractions of vdd, from 0 to vdd: the whole range that vctrl can
# take in the model (the pump's charge is clamped to the rails), so that the model reads the
# line only inside its measured table (model/core.py raises outside it). One table for both
# benches (the model that bench agreement validates is the one the rows use), read through a
# monotone smooth interpolant (PCHIP, model/core.py): dense (0.05 vdd) over 0.20 .. 0.80 vdd,
# the knee of the line's curve, the control window 0.40 .. 0.70 and the drift and park
# steps beyond it; 0.1 vdd towards vdd, and 0.2 vdd from 0.2 vdd to 0, where the line's
# delay is flat (the bias's offset current RB0 bounds it; PCHIP through 0 and 0.2 vdd read
# the 0.1 vdd point of the 17-point tables within 0.45 to 1.23 % of the delay over 0 to
# 0.2 vdd, every band and table at 0, 25, 50 and 100 C, and the slope over 0.3 to 0.85 vdd
# not at all: docs/attempts, signoff_time, attempt 11). In the deck's order (falling vctrl:
# rising delay).
VFRACS = [1.0, 0.9, 0.8, 0.75, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45, 0.4, 0.35, 0.3, 0.25, 0.2,
          0.0]
# The temperatures and bands that each row visits: every band at the corner's temperature
# (the frequency steps 4.0 <-> 2.0 GHz, the bandwidths at both frequencies, the agreement's
# phase step); over the 0 -> 100 C ramp (4.0 GHz) only the bands of the codes whose 4.0 GHz
# lock point lies in RAMP_WINDOW at the corner's temperature, with one code to spare each
# side, and L_START's (the ramp run's start-up), at RAMP_TEMPS and the corner's temperature
# (the line's delay is linear in temperature to within 0.5 ps of 260 ps between 0, 50 and
# 100 C in bands 0 to 2 over the window: tests/cases/analog_tt.json of f2f154b). Scope
# "full" (tests/cases/analog_tt.json, the logic bench's cases at any band and temperature)
# measures every band at FULL_TEMPS.
RAMP_TEMPS = [0.0, 100.0]
FULL_TEMPS = [0.0, 50.0, 100.0]
RAMP_FIN_GHZ = 4.0
RAMP_WINDOW = (0.30, 0.80)   # fractions of vdd
# The park scan's codes, read from the controller's parameters (rtl/dotap_ctrl.sv): the
# ramp run's start-up at 4.0 GHz can enter a scan (a vc_lo in the sample of the logic's first
# edge after rst_n: rtl/README.md, "Park scan"), and then visits these codes and one +8 step
# after each, before the register write that sets the ramp's start code (model/tb_loop.py).
# The model at ff_hot, 0 C, did so at 12.4 ns in the fresh-clone run of e7b8275 and stopped
# on band 4, not measured at 0 C (docs/failures/model_ramp_startup_scan.md).
SCAN_PARAMS = ("PROBE", "BAND_FAST", "BAND_LONG")
# The controller's codes (L_START, the park scan's) are read from rtl/dotap_ctrl.sv's
# parameter defaults (ctrl_code), never restated here. The acquisition's step after a
# filtered vc_lo is one band of the line of three bits, every cell one such band slower:
# 8 codes on that line, 32 on the line of five bits (scan_step).
# Bench agreement: the codes within AGREE_CODES of L_START (agree_bands), where both of its
# sides start, settle and step. On the line of five bits the start code is 8s (every cell in
# sub-band s, L_START = 16): the codes within 8 of it put only sub-bands s - 1, s and s + 1
# on the line, the same three sub-bands for any drift of up to 8 steps either way (the
# model's start-up ended one drift step down at ss_hot on the line of three bits, where
# AGREE_CODES was 2 and its codes 2 to 6 took bands 0 and 1).
AGREE_CODES = 8
PUMP_VFRACS = [round(0.05 * k, 2) for k in range(21)]   # 0.00 .. 1.00 (the dc sweep's step)
# The bias's poles: small steps of BIAS_DV (times vdd) about each level, each run BIAS_TRUN
# (the step at 200 ps); vbn and vbp must have settled to within BIAS_SETTLED of the step
# over the run's last 0.5 ns. Levels 0.1 to 0.9 vdd: the model reads the poles at u_p and
# u_n, wherever vctrl goes in the rows (held at the ends beyond, counted: tau_held). By
# 0.1 vdd, and 0.35 where the poles bend: PCHIP through these ten read the levels left out
# of the 14 before (0.45 to 0.75 by 0.1) within 0.73 % at tt, ss_hot and ss_cold (nine
# levels, without 0.35, read it 3.4 % off at ss_hot: docs/attempts, signoff_time,
# attempt 11).
BIAS_LEVELS = [0.10, 0.20, 0.30, 0.35, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90]
BIAS_DV = 0.02
BIAS_TRUN = 6.2e-9
BIAS_TRUN_LOW = 12.2e-9   # below 0.4 vdd (NB1 near or in weak inversion: the bias's current
                          # and its poles' speed rest on RB0's offset current; at ss_hot the
                          # level 0.3 had not settled in 6.2 ns, docs/failures/model_bias_low_level.md)


def bias_trun(level):
    return BIAS_TRUN_LOW if level < 0.4 else BIAS_TRUN
BIAS_SETTLED = 0.02
VWIN_OD = 0.010   # V, the comparators' overdrive each side of a threshold (delay test)
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
# cells/dotap.sp uses no kit cell since its hand-written inv and dffn (cells/inv.sp,
# cells/dffn.sp, leaf cells in $SIGNOFF_NETLIST); the list stays for a deck that would need one
KIT_USED = []
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters", re.M)


class Failed(Exception):
    """A simulation that failed or a figure that is missing."""


def corner_env():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CSCALE", "SIGNOFF_CORNER"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise Failed("not set: " + " ".join(missing))
    return {"header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
            "cscale": float(os.environ["SIGNOFF_CSCALE"]), "corner": os.environ["SIGNOFF_CORNER"]}


def kit_cells(names):
    """The kit cells that cells/dotap.sp instantiates, with the subcircuits they use, as
    ngspice reads them with the kit's BSIM-CMG (M devices renamed N, W dropped, layout
    coordinates dropped)."""
    text = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_NETLIST).read_text(errors="replace")
    out, todo, done = [], list(names), set()
    while todo:
        name = todo.pop(0)
        if name.lower() in done:
            continue
        done.add(name.lower())
        found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not found:
            raise Failed(f"kit cell {name} not found in {KIT_NETLIST}")
        body = re.sub(r"\n\+", " ", found.group(0))
        for line in body.splitlines():
            if re.match(r"(?i)^x\S*\s", line):
                todo.append(re.split(r"\s+", line.strip())[-1])
            if re.match(r"(?i)^m\w*\s", line):
                line = "N" + line
                line = re.sub(r"(?i)\s+w=\S+", "", line)
                line = re.sub(r"\s+\$[XY]=\S+", "", line)
            out.append(line)
    return "\n".join(out) + "\n"


def ports(path, name):
    """The port list of subcircuit name in path (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not found:
        raise Failed(f"no .subckt {name} in {path}")
    return re.split(r"\s+params:", found.group(1))[0].split()


def has_subckt(path, name):
    return re.search(rf"(?im)^\.subckt\s+{name}\s", Path(path).read_text()) is not None


def band_bits():
    """A cell's band bits on the line of cells/vcdl.sp (model/core.py's line_bits: 3 on a
    line of 24 band ports, 5 on one of 40); fails on any other port list."""
    from model.core import line_bits
    try:
        return line_bits(ROOT / "cells" / "vcdl.sp")
    except ValueError as error:
        raise Failed(str(error))


def line_instance(name="Xline", band=None, vss="0"):
    """vcdl instance from its port list: taps p0..p8 and the dummies' outputs by their port
    names, cell k's band bits all wired to the band nodes b0 .. b<bits-1> (bit i of every
    cell to node band[i]; default the nodes b0, b1, ...)."""
    bits = band_bits()
    band = [f"b{i}" for i in range(bits)] if band is None else list(band)
    if len(band) != bits:
        raise Failed(f"line_instance: {len(band)} band nodes for a line of {bits} bits a cell")
    nodes = []
    for port in ports(ROOT / "cells" / "vcdl.sp", "vcdl"):
        m = re.fullmatch(r"band(\d+)", port)
        if m:
            nodes.append(band[int(m.group(1)) % bits])
        elif port == "vss":
            nodes.append(vss)
        else:
            nodes.append(port)
    return f"{name} " + " ".join(nodes) + " vcdl"


def fill(template, subs):
    text = (DECKS / template).read_text()
    for key, value in subs.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise Failed(f"{template}: placeholders left: {sorted(set(left))}")
    return text


def run_deck(folder, name, text):
    """Run one deck with ngspice (batch); return its `name = number` figures and the log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = time.time()
    with open(log, "w") as handle:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
        # the process's own CPU time (its rusage), whatever else runs at the same time
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    out = log.read_text(errors="replace")
    bad = [m.group(0).strip() for m in ERROR.finditer(out)]
    bad += [line.strip() for line in out.splitlines() if re.search(r"(?i)meas\w*\s.*failed!", line)]
    if proc.returncode != 0 or bad:
        raise Failed(f"{name}: ngspice exit {proc.returncode}; " + "; ".join(bad[:3]) + f" (log {log})")
    values = {}
    for line in out.splitlines():
        m = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if m:
            values[m.group(1)] = float(m.group(2))
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", out)}
    return {"values": values, "log": str(log), "temps": sorted(temps), "wall_s": time.time() - start,
            "cpu_s": usage.ru_utime + usage.ru_stime}


def run_all(folder, decks, jobs, follow=None):
    """decks: {name: text}; at most `jobs` ngspice processes at once. follow: {name: f},
    f(results so far) -> {name: text}, decks that need deck `name`'s figures, started as soon
    as it has finished (the others keep the cores busy meanwhile)."""
    results, errors = {}, []
    follow = dict(follow or {})
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, folder, name, text): name for name, text in decks.items()}
        while futures:
            done, _ = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name = futures.pop(future)
                try:
                    results[name] = future.result()
                except Failed as error:
                    errors.append(str(error))
                    continue
                if name in follow and not errors:
                    try:
                        more = follow.pop(name)(results)
                    except Failed as error:
                        errors.append(str(error))
                        continue
                    for n2, text in more.items():
                        futures[pool.submit(run_deck, folder, n2, text)] = n2
    if errors:
        raise Failed(" | ".join(errors))
    return results


def spice_number(text):
    """A SPICE number with its scale suffix (112f -> 1.12e-13)."""
    m = re.fullmatch(r"(?i)\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*\s*", text)
    if not m:
        raise Failed(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(m.group(1)) * scale.get((m.group(2) or "").lower(), 1.0)


def filter_cap():
    """The filter capacitor as cells/dotap.sp holds it: Cf on vctrl, {cf*cscale}, cf the
    subcircuit's parameter (its default: no instance of dotap in the benches sets it)."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "dotap.sp").read_text())
    head = re.search(r"(?im)^\.subckt\s+dotap\s[^\n]*", text)
    if not head:
        raise Failed("cells/dotap.sp: no .subckt dotap")
    m = re.search(r"(?i)\bcf\s*=\s*(\S+)", head.group(0))
    c = re.search(r"(?im)^Cf\s+vctrl\s+vss\s+\{cf\*cscale\}\s*$", text)
    if not m or not c:
        raise Failed("cells/dotap.sp: no parameter cf or no `Cf vctrl vss {cf*cscale}`")
    for bench in list((ROOT / "benches").glob("*.sp")) + list(DECKS.glob("*.sp")):
        for line in re.sub(r"\n\+", " ", bench.read_text()).splitlines():
            words = line.split()
            if words and words[0][:1] in "Xx" and "dotap" in words and re.search(r"(?i)\bcf\s*=", line):
                raise Failed(f"{bench.name} sets dotap's cf: the model's CF is not the default")
    return spice_number(m.group(1))


def need(values, key, deck):
    if key not in values:
        raise Failed(f"{deck}: figure {key} missing")
    return values[key]


# ---------------------------------------------------------------------------------------
# Decks


def common(env):
    return {"HEADER": env["header"], "NETLIST": env["netlist"] + "\n" + kit_cells(KIT_USED),
            "ROOT": ROOT}


LINE_EST0 = 90e-12   # s, the expected delay of a band's first point (vdd): EST0 + ESTB * band,
LINE_ESTB = 35e-12   # below the line's delay at vdd at every corner (145 + 50 * band ps at tt,
                     # bands of three bits; a sub-band of five bits takes a quarter of ESTB:
                     # line_deck)


def line_deck(env, temp, bands):
    """Deck line_<T>: the given sub-bands (every cell at one), each at every vctrl point.
    The band's bits as .param bb0 .. bb<bits-1> (each band bit a source at bb<i> * vdd)."""
    bits = band_bits()
    vset = "\n".join(f"    if $i = {i}\n      alterparam vcf = {v}\n    end" for i, v in enumerate(VFRACS))
    bandset = "\n".join(f"  let bit{i} = floor($b / {1 << i}) % 2\n  alterparam bb{i} = $&bit{i}"
                         for i in range(bits))
    subs = common(env) | {"TEMP": temp, "LINE": line_instance(), "BANDS": " ".join(map(str, bands)),
                          "IDX": " ".join(str(i) for i in range(len(VFRACS))), "VSET": vset,
                          "STEPDIV": 80, "EST0": f"{LINE_EST0:.4e}",
                          # the estimate's rise a sub-band: ESTB a band of three bits, spread
                          # over the 2 ** (bits - 3) sub-bands that a band of three bits spans
                          "ESTB": f"{LINE_ESTB / (1 << (bits - 3)):.4e}",
                          "BANDPAR": " ".join(f"bb{i}=0" for i in range(bits)),
                          "BANDSRC": "\n".join(f"Vb{i} b{i} 0 {{bb{i}*vdd}}" for i in range(bits)),
                          "BANDSET": bandset}
    return fill("line.sp", subs)


def pwl_clock(times, vdd, edge=18.75e-12, width=None, period=250e-12):
    """PWL text of rising pulses at the given times, each high for `width`."""
    width = period / 2 - edge if width is None else width
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t, 0.0), (t + edge, vdd), (t + edge + width, vdd), (t + 2 * edge + width, 0.0)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


FLAG_T0 = 1.0e-9          # first compared edge
FLAG_PER = 250e-12
FLAG_X = [x * 1e-12 for x in range(-40, 41, 2)]   # offsets, one a cycle
# the harmonic detector's taps: each swept tap's edge after p8's rise, one a cycle (the
# sample lies some 10 to 40 ps after p8 over the corners: benches/blocks/hdet.sp)
HDET_X = [x * 1e-12 for x in range(-20, 61, 2)]
# per swept tap: (tap, its edge rising?, hdet = 1 for offsets above the sample instant?)
HDET_TAPS = ((2, True, True), (3, False, False), (6, False, True), (7, True, False))


def instance_params(subckt):
    """The parameters (`name=value ...`) with which cells/dotap.sp instantiates subckt, so
    that a block deck measures the block as the IP holds it (e.g. dotap_lockwin's cw)."""
    for line in (ROOT / "cells" / "dotap.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and subckt in words:
            return " ".join(words[words.index(subckt) + 1:])
    raise Failed(f"cells/dotap.sp has no instance of {subckt}")


def pwl_low(times, vdd, edge=18.75e-12, width=150e-12):
    """PWL text of falling pulses at the given times (high otherwise), each low for `width`."""
    pts = [(0.0, vdd)]
    for t in times:
        pts += [(t, vdd), (t + edge, 0.0), (t + edge + width, 0.0), (t + 2 * edge + width, vdd)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


def hdet_parts(ref, vdd):
    """The harmonic detector (dotap_hdet, its instance's parameters) once per swept tap: p8
    an ideal clock at ref through the mux dummy's inverter (2 + 2 fins, as vcdl's mdum), each
    of taps 2, 3, 6, 7 through a detector dummy (1 + 2 fins, as vcdl's dd2 ...). The swept
    tap's edge comes x (HDET_X) after p8's, a pulse of 150 ps; the other three sit at the
    pattern's levels (2 and 3 low, 6 and 7 high). hdet reads whether the swept tap's edge
    came before the sample."""
    lines = ["Vhp8 hp8 0 " + pwl_clock(ref, vdd), "Vhlo hlo 0 0", "Vhhi hhi 0 {vdd}",
             "Cn_hp8 hp8 0 {cnet}"]
    params = instance_params("dotap_hdet")
    for tap, rising, _ in HDET_TAPS:
        s = f"s{tap}"
        times = [t + x for t, x in zip(ref, HDET_X)]
        wave = pwl_clock(times, vdd, width=150e-12) if rising else pwl_low(times, vdd)
        lines.append(f"Vh{s} h{s}t{tap} 0 {wave}")
        taps = {k: (f"h{s}t{k}" if k == tap else ("hlo" if k in (2, 3) else "hhi"))
                for k in (2, 3, 6, 7)}
        lines.append(f"NHM{s}p h{s}rb hp8 vdd vdd pmos_rvt l=20n nfin=2\n"
                     f"NHM{s}n h{s}rb hp8 0 0 nmos_rvt l=20n nfin=2\nCn_h{s}rb h{s}rb 0 {{cnet}}")
        for k in (2, 3, 6, 7):
            lines.append(f"NHD{s}{k}p h{s}d{k} {taps[k]} vdd vdd pmos_rvt l=20n nfin=1\n"
                         f"NHD{s}{k}n h{s}d{k} {taps[k]} 0 0 nmos_rvt l=20n nfin=2\n"
                         f"Cn_h{s}d{k} h{s}d{k} 0 {{cnet}}")
        lines.append(f"Xh{s} h{s}d2 h{s}d3 h{s}d6 h{s}d7 h{s}rb h{s}q vdd 0 dotap_hdet {params}\n"
                     f"Cn_h{s}q h{s}q 0 {{cnet}}")
    return "\n".join(lines), " v(hp8) v(xhs2.ck) " + " ".join(f"v(hs{k}q)" for k, _, _ in HDET_TAPS)


def flags_deck(env):
    vdd = env["vdd"]
    ref = [FLAG_T0 + k * FLAG_PER for k in range(len(FLAG_X))]
    fb = [t + x for t, x in zip(ref, FLAG_X)]
    lockwin = has_subckt(ROOT / "cells" / "dotap.sp", "dotap_lockwin")
    hdet = has_subckt(ROOT / "cells" / "dotap.sp", "dotap_hdet")
    # in the order of the deck before the skew decisions left it (the detector, the window
    # and harmonic parts, then the flop): the order of the same deck without dotap_skewdec
    # with the flop's lines first failed its operating point at ff_cold ("Timestep too small"
    # on xpd.refb; docs/failures/model_flags_op_order.md)
    parts = [f"Vref ref 0 {pwl_clock(ref, vdd)}", f"Vfb fb 0 {pwl_clock(fb, vdd)}",
             "Ven en 0 pwl(0 0 500p 0 520p {vdd})", "Xpd ref fb en up dn vdd 0 pfd"]
    tail = ["Cn_up up 0 {cnet}", "Cn_dn dn 0 {cnet}",
            f"Vfd fd 0 {flop_data(ref, vdd)}", "Xfq ref fd fqb vdd 0 div8_ff",
            "Xfqi fqb fq vdd 0 inv", "Cn_fqb fqb 0 {cnet}", "Cn_fq fq 0 {cnet}"]
    if lockwin:
        parts.append(f"Xlw up dn lag_w lead_w vdd 0 dotap_lockwin {instance_params('dotap_lockwin')}\n"
                     "Xlg dn up lag_b vdd 0 div8_ff\nXlgi lag_b lag vdd 0 inv\n"
                     "Cn_lag_w lag_w 0 {cnet}\nCn_lead_w lead_w 0 {cnet}\nCn_lag_b lag_b 0 {cnet}\n"
                     "Cn_lag lag 0 {cnet}")
    else:
        parts.append("* dotap_lockwin is not in cells/dotap.sp: the window is not measured\n"
                     "Cup up 0 {0.5f*cscale}\nCdn dn 0 {0.5f*cscale}")
    hcols = ""
    if hdet:
        text, hcols = hdet_parts(ref, vdd)
        parts.append(text)
    subs = common(env) | {"TITLE": "thresholds of the lock window and the harmonic detector, "
                          "the decision flop's delay", "PARTS": "\n".join(parts + tail),
                          "TSTOP": f"{ref[-1] + 300e-12:.5e}",
                          "WRDATA": "wrdata flags.dat v(ref) v(fq)"
                          + (" v(lag_w) v(lead_w)" if lockwin else "") + hcols}
    return fill("flags.sp", subs), {"lockwin": lockwin, "hdet": hdet, "ref": ref}


# The skew decisions (deck "skew" of benches/model/flags.sp): dotap_skewhc (late, 1 for
# x > theta_lo = -(c_lo + H)) and dotap_skewov (over, 1 for x > theta_hi = c_hi + 1.5 H),
# x = t(ret) - t(clk), on a set bias: cells/bias.sp on vctrl at L_START's SKEW_FIN_GHZ lock
# point (the corner's line table), the band bits of L_START's cells 1 and 5. Each
# decision's offset steps SKEW_STEP a cycle over SKEW_N cycles from SKEW_SPARE before its
# nominal threshold (SKEW_DECISIONS: the threshold as a share of the period, -T/16 and
# +3T/32, where H = T/16 at the lock point on the model's tables), so 15 ps to spare each
# side: theta is read to +-0.5 ps. The constants come from (L_START, SKEW_FIN_GHZ); the
# same deck at SKEW_CHECKS (the controller's code parameter, GHz: the 2.0 GHz lock of
# BAND_LONG, a code that the park scan picks: 20 on the line of three bits, 80 on five)
# checks them where its bands are measured at the corner's temperature:
# err_lo_ps, err_hi_ps = the measured threshold less the model's -(c_lo + H), c_hi + 1.5 H.
SKEW_DECISIONS = (("late", "dotap_skewhc", -1.0 / 16), ("over", "dotap_skewov", 3.0 / 32))
SKEW_STEP = 1e-12
SKEW_N = 31
SKEW_SPARE = 15e-12
SKEW_FIN_GHZ = 4.0
SKEW_CHECKS = (("BAND_LONG", 2.0),)


def skew_instance(name, subckt, clk, ret, out, bits_a, bits_c):
    """An instance of a skew decision from its port list in cells/dotap.sp: clk, ret, its
    output (late or over), vbn, vbp, a0..a<n-1> (cell 1's band bits), c0..c<n-1> (cell 5's;
    n the line's bits a cell), vdd, vss; a port of another name, or a bit beyond n, fails."""
    nodes = []
    for port in ports(ROOT / "cells" / "dotap.sp", subckt):
        m = re.fullmatch(r"([ac])(\d)", port)
        if m and int(m.group(2)) >= len(bits_a):
            raise Failed(f"cells/dotap.sp: {subckt} has a port {port} beyond the line's "
                         f"{len(bits_a)} bits a cell")
        if port == "clk":
            nodes.append(clk)
        elif port == "ret":
            nodes.append(ret)
        elif port in ("late", "over"):
            nodes.append(out)
        elif port in ("vbn", "vbp", "vdd"):
            nodes.append(port)
        elif port == "vss":
            nodes.append("0")
        elif m:
            nodes.append((bits_a if m.group(1) == "a" else bits_c)[int(m.group(2))])
        else:
            raise Failed(f"cells/dotap.sp: {subckt} has a port {port} that the skew deck does not know")
    return f"{name} " + " ".join(nodes) + f" {subckt}"


def skew_deck(env, vset, code, fin_ghz=SKEW_FIN_GHZ, name="skew"):
    """Deck "skew": the two skew decisions on the bias at vset (V), band code `code`'s cells 1
    and 5, the offsets about the thresholds at fin_ghz."""
    from model.core import code_bands
    vdd = env["vdd"]
    per = 1e-9 / fin_ghz
    bits = band_bits()
    cb = code_bands(code, bits)
    b1, b5 = cb[1], cb[5]
    lvl = lambda b, k: "vhi" if (b >> k) & 1 else "0"
    bits_a = [lvl(b1, k) for k in range(bits)]
    bits_c = [lvl(b5, k) for k in range(bits)]
    ref = [FLAG_T0 + k * FLAG_PER for k in range(SKEW_N)]
    parts = [f"Vset vset 0 {vset:.6f}", "Xbias vset vbn vbp vdd 0 bias",
             "Cn_vbn vbn 0 {cnet}", "Cn_vbp vbp 0 {cnet}", "Vhi vhi 0 {vdd}",
             # the bias's load as in the IP: the whole line's starving gates (input low) and
             # the pump's reference mirror, as benches/model/blocks.sp
             "Vin in 0 0", line_instance(band=["0"] * bits),
             "Xcp 0 0 0 vset vbp vdd 0 cp m=8",
             f"Vsc sclk 0 {pwl_clock(ref, vdd)}", "Cn_sclk sclk 0 {cnet}"]
    found = {}
    for out, subckt, share in SKEW_DECISIONS:
        x0 = round((share * per - SKEW_SPARE) * 1e12) * 1e-12
        if not has_subckt(ROOT / "cells" / "dotap.sp", subckt):
            raise Failed(f"cells/dotap.sp has no {subckt}: {out} is not measured")
        ret = [t + x0 + k * SKEW_STEP for k, t in enumerate(ref)]
        parts += [f"Vr{out} r{out} 0 {pwl_clock(ret, vdd)}", f"Cn_r{out} r{out} 0 {{cnet}}",
                  skew_instance(f"Xs{out}", subckt, "sclk", f"r{out}", out, bits_a, bits_c),
                  f"Cn_{out} {out} 0 {{cnet}}"]
        found[out] = [x0 + k * SKEW_STEP for k in range(SKEW_N)]
    subs = common(env) | {"TITLE": "the skew decisions late and over on a set bias",
                          "PARTS": "\n".join(parts), "TSTOP": f"{ref[-1] + 300e-12:.5e}",
                          "WRDATA": f"wrdata {name}.dat v(sclk) v(vbn) v(vbp) "
                          + " ".join(f"v({o})" for o, _, _ in SKEW_DECISIONS)}
    return fill("flags.sp", subs), {"ref": ref, "x": found, "vset": vset, "code": code,
                                    "fin_ghz": fin_ghz, "bands_1_5": (b1, b5), "name": name}


def read_skew(folder, env, info, cell_tab, vctrl):
    """The skew decisions' thresholds and constants: theta (the least offset from which the
    output reads 1, half-way between the last 0 and the first 1, a single step), H at the
    deck's bias from the line's table as the model reads it (model/core.py's Grid: PCHIP on
    the 0.5 mV grid, both stages at vset), c_lo = -theta_lo - H, c_hi = theta_hi - 1.5 H."""
    from model.core import Grid
    cols = wrdata(folder / f"{info['name']}.dat")
    t, vh = cols["time"], 0.5 * env["vdd"]
    samples = np.array(info["ref"]) + 200e-12
    b1, b5 = info["bands_1_5"]
    for b in (b1, b5):
        if cell_tab[b] is None:
            raise Failed(f"skew: band {b} of code {info['code']}'s cells 1 and 5 is not measured")
    cell = lambda b: Grid(vctrl, cell_tab[b], False, f"line.cell_ps band {b}")(info["vset"])
    h = 0.25 * (cell(b1) + cell(b5))
    out = {"h_ps": h, "vctrl": info["vset"], "code": info["code"], "fin_ghz": info["fin_ghz"],
           "x_step_ps": SKEW_STEP * 1e12}
    for name, _, _ in SKEW_DECISIONS:
        flags = sampled(t, cols[name], samples) > vh
        xs = np.array(info["x"][name]) * 1e12
        steps = int(np.sum(flags[1:] != flags[:-1]))
        thr = threshold(xs, flags)
        if thr is None or steps != 1 or flags[0]:
            raise Failed(f"skew: {name} does not step once from 0 to 1 over {xs[0]:g} to "
                         f"{xs[-1]:g} ps ({steps} changes)")
        out[f"theta_{'lo' if name == 'late' else 'hi'}_ps"] = float(thr)
        out[f"{name}_flags"] = [int(v) for v in flags]
        out[f"{name}_x0_ps"] = float(xs[0])
    out["c_lo_ps"] = -out["theta_lo_ps"] - h
    out["c_hi_ps"] = out["theta_hi_ps"] - 1.5 * h
    vb = sampled(t, cols["vbn"], samples)
    vp = sampled(t, cols["vbp"], samples)
    out["vbn_v"], out["vbp_v"] = float(np.mean(vb)), float(np.mean(vp))
    out["vbn_spread_mv"], out["vbp_spread_mv"] = float(np.ptp(vb)) * 1e3, float(np.ptp(vp)) * 1e3
    return out


def flop_data(ref, vdd):
    """d of the flags deck's decision flop: toggling every second cycle of ref, 125 ps before
    the clock edge, so that the flop's output changes at every clock edge but the first."""
    pts, level = [(0.0, 0.0)], 0.0
    for k, t in enumerate(ref[1:], start=1):
        new = vdd if k % 2 else 0.0
        if new != level:
            ta = t - 125e-12
            pts += [(ta, level), (ta + 18.75e-12, new)]
            level = new
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


CAP_I = 4e-6      # A, the current of the capacitance test (pump.sp)
CAP_V0 = 0.50     # its start, times vdd


def pump_deck(env):
    return fill("pump.sp", common(env) | {"V1": PUMP_VFRACS[0], "V2": PUMP_VFRACS[-1],
                                         "NPTS": len(PUMP_VFRACS), "CF": f"{filter_cap():.6e}"})


def cap_deck(env):
    # the pre-charge's current: from 0.30 to CAP_V0 vdd in 1 ns on Cf (as the netlist has it)
    ipre = filter_cap() * env["cscale"] * (CAP_V0 - 0.30) * env["vdd"] / 1e-9
    return fill("cap.sp", common(env) | {"CF": f"{filter_cap():.6e}", "IQ": f"{CAP_I:.3e}",
                                        "VQ0": CAP_V0, "IPRE": f"{ipre:.4e}"})


def pfd_deck(env, vfrac):
    return fill("pfd.sp", common(env) | {"VHF": vfrac})


def blocks_deck(env):
    runs = []
    for k, lev in enumerate(BIAS_LEVELS):
        runs += [f"alterparam vlev = {lev}", "reset", f"tran 1p {bias_trun(lev):.4e} 0 5p",
                 f"wrdata blocks_step_{k}.dat v(vbn) v(vbp)", "destroy"]
    return fill("blocks.sp", common(env) | {
        "LINE": line_instance(band=["0"] * band_bits()), "LEVELS": " ".join(f"{x:g}" for x in BIAS_LEVELS),
        "DV": BIAS_DV, "TRUN": f"{BIAS_TRUN:.4e} ({BIAS_TRUN_LOW:.4e} below 0.4)", "RUNS": "\n".join(runs),
        "NLEV": len(BIAS_LEVELS)})


VWIN_SLOW = 2e-3 / 1e-9    # V/s, the ramp's slope within 25 mV of each nominal threshold
VWIN_FAST = 20e-3 / 1e-9


def vwin_ramp(vdd):
    """The ramp of vctrl, as (time, V) points: slow (2 mV/ns) within 25 mV of 0.40 and 0.70
    vdd, fast (20 mV/ns) elsewhere, up from 0.35 to 0.80 vdd and back down."""
    marks = [0.35 * vdd, 0.40 * vdd - 0.025, 0.40 * vdd + 0.025, 0.70 * vdd - 0.025,
             0.70 * vdd + 0.025, 0.80 * vdd]
    slow = [False, True, False, True, False]
    pts = [(0.0, marks[0]), (20e-9, marks[0])]
    t = 20e-9
    for seq in (range(5), range(4, -1, -1)):
        for k in seq:
            a, b = (marks[k], marks[k + 1]) if seq.start == 0 else (marks[k + 1], marks[k])
            t += abs(b - a) / (VWIN_SLOW if slow[k] else VWIN_FAST)
            pts.append((t, b))
        t += 5e-9
        pts.append((t, pts[-1][1]))
    return pts


def vwin_deck(env):
    vdd = env["vdd"]
    pts = vwin_ramp(vdd)
    ramp = " ".join(f"{a:.6e} {b:.6f}" for a, b in pts)
    return fill("vwin.sp", common(env) | {"VDD": vdd, "RAMP": ramp, "TSTOP": f"{pts[-1][0]:.6e}"})


def vwin_delay_deck(env, vw):
    """The four delay tests about the ramp's crossings (vw: vwin.sp's figures)."""
    od = VWIN_OD
    hr, hf = need(vw, "vwin_hi_rise_v", "vwin"), need(vw, "vwin_hi_fall_v", "vwin")
    lr, lf = need(vw, "vwin_lo_rise_v", "vwin"), need(vw, "vwin_lo_fall_v", "vwin")
    lev = {"A1": hr - 0.04, "B1": hr - od, "C1": hr + od,
           "A2": hf + 0.04, "B2": hf + od, "C2": hf - od,
           "A3": lr + 0.04, "B3": lr + od, "C3": lr - od,
           "A4": lf - 0.04, "B4": lf - od, "C4": lf + od}
    alter = "\n".join(f"alterparam {k.lower()} = {v:.6f}" for k, v in lev.items())
    return fill("vwin_delay.sp", common(env) | {"VDD": env["vdd"], "OD": od, "ALTER": alter})


def read_vwin(env, vw, vd):
    """The thresholds as the model uses them (vctrl when the comparator decided: the ramp's
    value one delay before the output's crossing) and the four delays."""
    pts = vwin_ramp(env["vdd"])
    tt, vv = [a for a, _ in pts], [b for _, b in pts]
    out = {}
    for key, cross in (("v_hi", "hi_rise"), ("v_hi_fall", "hi_fall"), ("v_lo", "lo_rise"),
                       ("v_lo_fall", "lo_fall")):
        d = need(vd, f"vwin_t_{cross}_ps", "vwin_delay")
        if not d > 0:
            raise Failed(f"vwin_delay: t_{cross}_ps = {d}")
        t_x = need(vw, f"vwin_t_{cross}_s", "vwin")
        v_x = need(vw, f"vwin_{cross}_v", "vwin")
        if abs(float(np.interp(t_x, tt, vv)) - v_x) > 1e-4:
            raise Failed(f"vwin: vctrl at the {cross} crossing {v_x} V is not the ramp's there")
        t_d = t_x - d * 1e-12
        out[key] = float(np.interp(t_d, tt, vv))
        out[f"{key}_cross"] = v_x
        out[f"t_{cross}_ps"] = d
        # the decision instant on the ramp's slow part (the delay test's overdrive is small)
        slope = (np.interp(t_x, tt, vv) - np.interp(t_d, tt, vv)) / max(d * 1e-12, 1e-15)
        if abs(abs(slope) - VWIN_SLOW) > 0.01 * VWIN_SLOW:
            raise Failed(f"vwin: the {cross} crossing's delay reaches beyond the ramp's slow part")
    return out


TREE_TPS = 200.0   # the loop bench's tree (tps) that the model's rows take (bench.py's TREE_PS)


def mux8_deck(env):
    """benches/blocks/mux8.sp itself (the block bench of cells/mux8.sp, not a copy) with the
    corner's header and cells netlist where signoff would supply them: its title line, then
    the header and the netlist, then the rest; $ROOT (its cpu_s line) is the project's."""
    title, body = (ROOT / "benches" / "blocks" / "mux8.sp").read_text().split("\n", 1)
    return "\n".join([title, env["header"], env["netlist"] + "\n" + kit_cells(KIT_USED),
                      body.replace("$ROOT", str(ROOT))])


def path_deck(env):
    return fill("path.sp", common(env) | {"TPS": f"{TREE_TPS:g}"})


# ---------------------------------------------------------------------------------------
# Reading the figures


LINE_KEYS = {"cell_ps": "d_ps", "t_in_ps": "tin_ps", "n_share": "fn", "t_in_n_share": "fni",
             "t_in_fall_ps": "tinf_ps", "d4f": "d4f_ps", "d4r": "d4r_ps", "hinv": "hinv_ps"}


def read_line(values, deck, bands):
    """Per measured band, ascending vctrl: the cell's delay (p0 -> p8 / 8), the input stage's,
    the n-starved halves' shares of them (cell 3's and the input stage's), the input stage's
    falling delay, the cell's falling delay (p0 -> p4 falling / 4) and p4 falling -> p4b."""
    n = len(VFRACS)
    out = {k: {} for k in LINE_KEYS}
    for b in bands:
        got = {k: [need(values, f"line_b{b}_i{i}_{suffix}", deck) for i in range(n)][::-1]
               for k, suffix in LINE_KEYS.items()}
        for x in got["n_share"] + got["t_in_n_share"]:
            if not 0.0 < x < 1.0:
                raise Failed(f"{deck}: band {b}: an n-starved share of {x} (not inside 0..1)")
        got["cell_ps"] = [d / 8 for d in got["cell_ps"]]
        for k in LINE_KEYS:
            out[k][b] = got[k]
    # the cell's falling delay: p0 -> p4 falling over four cells
    out["cell_fall_ps"] = {b: [x / 4 for x in out["d4f"][b]] for b in bands}
    out["hdet_inv_ps"] = out["hinv"]
    return out


def sampled(t, v, times):
    return np.interp(times, t, v)


def threshold(xs, flags):
    """The least x from which the 0/1 flags stay 1 (interpolated half-way between the last 0
    and the first 1 of that run); None when the last flag is 0."""
    flags = list(flags)
    if not flags or not flags[-1]:
        return None
    k = len(flags) - 1
    while k > 0 and flags[k - 1]:
        k -= 1
    if k == 0:
        return xs[0]
    return 0.5 * (xs[k - 1] + xs[k])


def read_flags(folder, env, info):
    cols = wrdata(folder / "flags.dat")
    t, vh = cols["time"], 0.5 * env["vdd"]
    samples = np.array(info["ref"]) + 200e-12
    xs = np.array(FLAG_X) * 1e12
    out = {}
    if info["lockwin"]:
        lag_w = sampled(t, cols["lag_w"], samples) > vh
        lead_w = sampled(t, cols["lead_w"], samples) > vh
        # lag_w is 1 for offsets beyond +tau_w; lead_w for offsets beyond -tau_w (mirror)
        lag_thr = threshold(xs, lag_w)
        lead_thr = threshold(-xs[::-1], lead_w[::-1])
        out["tau_w_lag_ps"], out["tau_w_lead_ps"] = lag_thr, lead_thr
        out["lag_w_flags"] = [int(v) for v in lag_w]
        out["lead_w_flags"] = [int(v) for v in lead_w]
    if info["hdet"]:
        # each swept tap: the offset of its edge after p8's at which hdet changes, the sample
        # instant as that tap sees it (1 above it for taps 2 and 6, below it for 3 and 7)
        hx = np.array(HDET_X) * 1e12
        for tap, _, above in HDET_TAPS:
            hd = sampled(t, cols[f"hs{tap}q"], samples) > vh
            if above:
                thr = threshold(hx, hd)
            else:
                thr = threshold(-hx[::-1], hd[::-1])
                thr = None if thr is None else -thr
            out[f"hdet_tap{tap}_ps"] = thr
            out[f"hdet_tap{tap}_flags"] = [int(v) for v in hd]
        # the detector's clock: p8 rising -> ck rising (vdd/2), mean over the cycles
        p8 = crossings(t, cols["hp8"], vh)
        ck = crossings(t, cols["xhs2.ck"], vh)
        dk = [c - p8[p8 < c][-1] for c in ck if np.any(p8 < c)]
        if len(dk) < 10:
            raise Failed(f"flags: the harmonic detector's clock rose {len(dk)} times")
        out["hdet_t_ck_ps"] = float(np.mean(dk)) * 1e12
    # the decision flop and its inverter: ref rising (vdd/2) -> fq (vdd/2), every change
    # from the second clock edge on (d toggles every second cycle, set up 125 ps before)
    clk = crossings(t, cols["ref"], vh)
    clk = clk[clk > info["ref"][1]]
    for key, rising in (("flop_t_rise_ps", True), ("flop_t_fall_ps", False)):
        outs = crossings(t, cols["fq"], vh, rising)
        dl = [o - clk[clk < o][-1] for o in outs if np.any(clk < o)]
        if len(dl) < 10:
            raise Failed(f"flags: the decision flop's output changed {len(dl)} times "
                         f"({'rising' if rising else 'falling'}), not every second cycle")
        dl = np.array(dl) * 1e12
        if dl.max() - dl.min() > 2.0:
            raise Failed(f"flags: the decision flop's {key} spreads {dl.min():.2f} to {dl.max():.2f} ps")
        out[key] = float(np.mean(dl))
    return out


def first_order_tau(t, v, t0):
    """t63 of a step response starting at t0: the time after t0 at which v has moved 63.2 %
    of the way from its value at t0 to its final value."""
    i0 = np.searchsorted(t, t0)
    v0, vf = v[i0], v[-1]
    target = v0 + (1 - math.exp(-1)) * (vf - v0)
    after = t[i0:], v[i0:]
    k = np.nonzero((after[1] - target) * np.sign(vf - v0) >= 0)[0]
    if not len(k):
        raise Failed("step response never reached 63 %")
    j = k[0]
    if j == 0:
        return 0.0
    ta, tb, va, vb = after[0][j - 1], after[0][j], after[1][j - 1], after[1][j]
    return ta + (target - va) * (tb - ta) / (vb - va) - t0


def cascade_t63(tau1, tau2):
    """t63 of the step response of two first-order poles in cascade."""
    t = np.linspace(0.0, 12.0 * (tau1 + tau2), 40001)
    if abs(tau1 - tau2) < 1e-6 * tau1:
        y = 1.0 - (1.0 + t / tau1) * np.exp(-t / tau1)
    else:
        y = 1.0 - (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)
    return float(np.interp(1.0 - math.exp(-1.0), y, t))


def second_pole(tau1, t63):
    """The pole tau2 that, in cascade after tau1, puts the step response's 63 % at t63."""
    if t63 <= tau1:
        raise Failed(f"blocks: vbn's t63 {t63:.1f} ps is not later than vbp's {tau1:.1f} ps")
    lo, hi = 1e-3 * tau1, 20.0 * t63
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if cascade_t63(tau1, mid) < t63:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def read_bias(folder, env, values):
    """The bias's two poles at each level: tau_p, vbp's t63 (vbp follows vctrl through NB1
    into the diode NB2: one pole), and tau_n, the pole of vbn after vbp (NB3 into the diode
    NB4), from vbn's t63 with the two in cascade."""
    tstep = need(values, "bias_tstep_s", "blocks")
    if int(need(values, "bias_levels", "blocks")) != len(BIAS_LEVELS):
        raise Failed("blocks: the deck ran another count of levels")
    out = {"levels_frac": list(BIAS_LEVELS), "t63_vbp_ps": [], "t63_vbn_ps": [], "tau_p_ps": [],
           "tau_n_ps": []}
    for k in range(len(BIAS_LEVELS)):
        cols = wrdata(folder / f"blocks_step_{k}.dat")
        t = cols["time"]
        for name in ("vbp", "vbn"):
            v = cols[name]
            i0 = np.searchsorted(t, tstep)
            tail = v[t >= t[-1] - 0.5e-9]
            if np.ptp(tail) > BIAS_SETTLED * abs(v[-1] - v[i0]):
                raise Failed(f"blocks: level {BIAS_LEVELS[k]}: {name} has not settled by the run's end")
            out[f"t63_{name}_ps"].append(first_order_tau(t, v, tstep) * 1e12)
        tp, tn63 = out["t63_vbp_ps"][-1], out["t63_vbn_ps"][-1]
        out["tau_p_ps"].append(tp)
        out["tau_n_ps"].append(second_pole(tp, tn63))
    return out


def read_blocks(folder, env, values):
    vdd, vh = env["vdd"], 0.5 * env["vdd"]
    out = {}
    cols = wrdata(folder / "blocks_path.dat")
    t = cols["time"]
    tap = crossings(t, cols["tp0"], vh)
    outr = crossings(t, cols["clk_out"], vh)
    pairs = [o - tap[tap < o][-1] for o in outr if np.any(tap < o)]
    if len(pairs) < 3:
        raise Failed("blocks: too few clk_out edges")
    out["t_mux_obuf_ps"] = float(np.median(pairs[-3:])) * 1e12
    clk = crossings(t, cols["dclk"], vh)
    lg = crossings(t, cols["clk_lg"], vh)
    dl = [g - clk[clk < g][-1] for g in lg if np.any(clk < g)]
    if len(dl) < 2:
        raise Failed("blocks: too few clk_lg edges")
    out["t_div_ps"] = float(np.median(dl[1:])) * 1e12
    ret = crossings(t, cols["tret"], vh)
    tr = [r - outr[outr < r][-1] for r in ret if np.any(outr < r)]
    if len(tr) < 3:
        raise Failed("path: too few tree edges")
    tr = np.array(tr[-6:]) * 1e12
    if np.ptp(tr) > 1.0:
        raise Failed(f"path: the tree's delay spreads {tr.min():.2f} to {tr.max():.2f} ps")
    out["t_tree_ps"] = float(np.median(tr))
    return out


def read_mux8(values):
    """mux8's retiming at the corner (benches/blocks/mux8.sp, 4.0 GHz): d_sw_ps, the largest
    over its +1 steps of the clocking edge to the retimed Gray bit less the old tap's input
    inverter delay (the switch's delay in the taps' own time, core.mux8_d_sw), with the
    bench's d_retime_up_max_ps and retime_slack_up_min_ps beside it."""
    return {"d_sw_ps": need(values, "d_sw_up_max_ps", "mux8"),
            "d_retime_up_max_ps": need(values, "d_retime_up_max_ps", "mux8"),
            "retime_slack_up_min_ps": need(values, "retime_slack_up_min_ps", "mux8"),
            "fin_ghz": need(values, "fin_ghz", "mux8")}


def read_pump(folder, values):
    vf = PUMP_VFRACS
    up = [need(values, f"pump_up_i{k}_ua", "pump") for k in range(len(vf))]
    dn = [need(values, f"pump_dn_i{k}_ua", "pump") for k in range(len(vf))]
    vbn = [need(values, f"bias_vbn_i{k}_v", "pump") for k in range(len(vf))]
    vbp = [need(values, f"bias_vbp_i{k}_v", "pump") for k in range(len(vf))]
    cols = wrdata(folder / "pump_park.dat")
    t, v = cols["time"], cols["vpk"]
    trst = need(values, "park_trst_s", "pump")
    return {"i_up_ua": up, "i_dn_ua": dn, "vbn": vbn, "vbp": vbp,
            "v_park": float(v[-1]), "park_tau_ps": first_order_tau(t, v, trst) * 1e12}


def read_cap(values, vdd):
    dv_up, dv_dn = need(values, "cap_dv_up_v", "cap"), need(values, "cap_dv_dn_v", "cap")
    if not dv_up > 0 > dv_dn:
        raise Failed(f"cap: the capacitance test moved vq by {dv_up} and {dv_dn} V")
    v0 = need(values, "cap_v_start_v", "cap")
    if abs(v0 - CAP_V0 * vdd) > 0.02 * vdd:
        # (a 1 TOhm path in place of the .ic left vq at 0.9 vdd at tt: 126.8 fF there)
        raise Failed(f"cap: the test started at {v0:.4f} V, not {CAP_V0:g} vdd")
    return {"cap_ff": 2 * CAP_I * 0.8e-9 / (dv_up - dv_dn) * 1e15, "cap_dv_up_v": dv_up,
            "cap_dv_dn_v": dv_dn, "cap_v_start_v": need(values, "cap_v_start_v", "cap")}


# ---------------------------------------------------------------------------------------


def ctrl_code(name, path=None):
    """A code parameter of the controller as rtl/dotap_ctrl.sv declares its default
    (`parameter int NAME = N`); fails when it is not found."""
    text = Path(path or ROOT / "rtl" / "dotap_ctrl.sv").read_text()
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not m:
        raise Failed(f"rtl/dotap_ctrl.sv declares no parameter {name}")
    return int(m.group(1))


def l_start(path=None):
    """The controller's start code L_START (rtl/dotap_ctrl.sv's default)."""
    return ctrl_code("L_START", path)


def scan_codes(path=None):
    """The park scan's codes (SCAN_PARAMS) as rtl/dotap_ctrl.sv's parameters declare them;
    fails when one is not found."""
    return [ctrl_code(name, path) for name in SCAN_PARAMS]


def code_max():
    """The band limit on the line of cells/vcdl.sp (56 at three bits a cell, 248 at five)."""
    from model.core import code_max as cmax
    return cmax(band_bits())


def scan_step(path=None):
    """The acquisition's step after a filtered vc_lo: rtl/dotap_ctrl.sv's ACQ_STEP where it
    declares one (32 on the line of five bits: one band of the line of three bits, every
    cell four sub-bands slower), else 8 << (bits - 3) (the +8 of the controller of three
    bits, a literal there)."""
    text = Path(path or ROOT / "rtl" / "dotap_ctrl.sv").read_text()
    if re.search(r"parameter\s+int\s+ACQ_STEP\s*=", text):
        return ctrl_code("ACQ_STEP", path)
    return 8 << (band_bits() - 3)


def code_subbands(codes):
    """The sub-bands that a set of band codes puts on the line (codes clipped to 0 ..
    code_max)."""
    from model.core import used_bands
    bits, top = band_bits(), code_max()
    out = set()
    for code in codes:
        out |= set(used_bands(min(max(int(code), 0), top), bits))
    return sorted(out)


def lock_vctrl(vctrl, cell, code, period_ps, tin=None):
    """vctrl at which the line at band code `code` (cells 0..r-1 at sub-band s + 1, the others
    at s: model/core.py's code_bands) spans period_ps from p0 to p8, on the model's
    interpolant (PCHIP, model/core.py); None outside the table, at a code beyond the table's
    bands, or where a band is not measured. cell: the table's per-band rows (null where not
    measured), as many as the line has sub-bands."""
    from scipy.interpolate import PchipInterpolator
    from model.core import code_bands
    bits = len(cell).bit_length() - 1
    try:
        bands = code_bands(code, bits)
    except ValueError:
        return None
    if any(cell[b] is None for b in bands):
        return None     # a band not measured at this temperature
    d = np.sum([np.array(cell[b], float) for b in bands], axis=0)
    v = np.array(vctrl, float)
    if not (d.min() <= period_ps <= d.max()):
        return None
    vg = np.linspace(v[0], v[-1], int(round((v[-1] - v[0]) / 0.0005)) + 1)
    dg = PchipInterpolator(v, d)(vg)
    # delay falls as vctrl rises (monotone on the table's points, and PCHIP keeps it)
    order = np.argsort(dg)
    return float(np.interp(period_ps, dg[order], vg[order]))


# Which sub-bands the rows' runs visit (line_plan), on the line of five bits a cell, where
# every sub-band at every temperature (32 of them, four times the bands of the line of three
# bits) would be four times the line decks' CPU. The runs visit the codes that the
# controller names and the codes that drift tracking reaches from them:
#   - at the corner's temperature (the frequency steps 4.0 <-> 2.0 GHz, the bandwidths at
#     both, the tracking row, the agreement's phase step): first (plan_corner) the sub-bands
#     of L_START and the codes within AGREE_CODES of it (the 4.0 GHz start and lock), and of
#     the park scan's codes (PROBE, BAND_FAST, BAND_LONG) and each one acquisition step
#     (scan_step) above (the 2.0 GHz acquisition's picks); then (near_lock_bands, on that
#     table) the sub-bands within one sub-band of each scan code whose lock point at a
#     frequency of the rows (PLAN_FIN_GHZ) lies in RAMP_WINDOW but not in PLAN_INTERIOR,
#     where the loop locks and drift tracking may step (up to 8 codes either way stay in
#     those sub-bands): a lock point inside PLAN_INTERIOR lies 0.07 vdd (49 mV at tt) or
#     more inside the control window's thresholds (0.40 and 0.70 vdd), against the 7.5 mV
#     that the bandwidth's 40 ps phase step moves vctrl by at 2.0 GHz at tt (its kick 9.2 ps
#     over the line's gain of 1231 ps/V: run /work/runs/s7/C2/model_tt), so no drift step
#     comes there at the corner's temperature (10 such sub-bands at tt in that run, 159.4
#     CPU s, where 6 lie next to codes that lock near a threshold);
#   - at the ramp's temperatures RAMP_TEMPS (the 0 -> 100 C ramp at 4.0 GHz, from the start
#     code that model/bench.py's ramp_start_code picks: the code nearest L_START whose lock
#     point leaves the window over the ramp, 20, 11 and 5 on the band code of six bits at
#     ff, tt and ss in the fresh-clone run of 654b73f, up to 8 sub-bands above L_START's on
#     the finer ladder): first (ramp_bands) the sub-bands of the codes within AGREE_CODES of
#     L_START (the ramp run's start-up at L_START) and every second sub-band from L_START's
#     up RAMP_SPAN above it (the candidate start codes 8s, s = 2, 4, ..., 14), and at the
#     ramp's start temperature (its start-up, which may enter a park scan:
#     docs/failures/model_ramp_startup_scan.md) the scan family's; then, once the bench has
#     picked the start code on those tables (model/bench.py), a deck at each of RAMP_TEMPS
#     with the sub-bands of the codes within 8 of it (extend: s - 1 .. s + 1 about 8s, the
#     drift of up to 8 steps either way that the ramp makes from it).
# A run that reads a sub-band not measured stops there (model/core.py's TableRange) and the
# bench fails: no sub-band is read from another.
PLAN_FIN_GHZ = (4.0, 2.0)
PLAN_INTERIOR = (0.47, 0.63)   # fractions of vdd
RAMP_SPAN = 12      # sub-bands above L_START's whose every second one the ramp's first deck
                    # measures (s = 2 .. 14 about L_START = 16)
RAMP_NEAR = 8       # the codes about the ramp's start code that its second deck measures


def ramp_candidates():
    """The sub-bands of the ramp's first deck besides L_START's neighbours: every second
    sub-band from L_START's up RAMP_SPAN above it."""
    from model.core import code_bands
    s0 = min(code_bands(l_start(), band_bits()))
    top = (1 << band_bits()) - 1
    return [s for s in range(s0, min(s0 + RAMP_SPAN, top) + 1, 2)]


def scan_family():
    """The park scan's codes and each one acquisition step above (clipped to code_max)."""
    top, step = code_max(), scan_step()
    out = set()
    for code in scan_codes():
        out |= {code, min(code + step, top)}
    return sorted(out)


def ramp_bands(start=False):
    """The first deck's sub-bands at one of RAMP_TEMPS: those of the codes within AGREE_CODES
    of L_START and ramp_candidates, and at the ramp's start temperature (start) those of the
    scan family (its start-up may scan)."""
    out = set(agree_bands()) | set(ramp_candidates())
    if start:
        out |= set(code_subbands(scan_family()))
    return sorted(out)


def ramp_near_bands(code):
    """The sub-bands of the codes within RAMP_NEAR of the ramp's start code."""
    return code_subbands(range(code - RAMP_NEAR, code + RAMP_NEAR + 1))


def agree_codes():
    top, ls = code_max(), l_start()
    return range(max(ls - AGREE_CODES, 0), min(ls + AGREE_CODES, top) + 1)


def agree_bands():
    """The sub-bands of bench agreement's 4.0 GHz phase step: those of the codes within
    AGREE_CODES of L_START, where both sides start, settle and step (no park scan at
    4.0 GHz: rtl/README.md; the drift steps one code at a time). A code beyond them would
    read a band that is not measured, and the model run stops there (model/core.py's
    TableRange): it fails, it is never read from another band."""
    return code_subbands(agree_codes())


def plan_corner():
    """The corner's temperature, first deck (bench model): agree_bands and the scan family's."""
    return sorted(set(agree_bands()) | set(code_subbands(scan_family())))


def near_lock_bands(vctrl, cell, vdd):
    """The sub-bands within one sub-band of each scan-family code whose lock point at one of
    PLAN_FIN_GHZ (on the corner's table `cell`, per band, null where not measured) lies in
    RAMP_WINDOW and not in PLAN_INTERIOR: the codes 8 either side of it (drift tracking
    there)."""
    out = set()
    for code in scan_family():
        for fin in PLAN_FIN_GHZ:
            v = lock_vctrl(vctrl, cell, code, 1e3 / fin)
            if v is None or not RAMP_WINDOW[0] * vdd <= v <= RAMP_WINDOW[1] * vdd:
                continue
            if PLAN_INTERIOR[0] * vdd <= v <= PLAN_INTERIOR[1] * vdd:
                continue     # well inside the control window: no drift step there
            out |= set(code_subbands(range(code - 8, code + 9)))
    return sorted(out)


def line_plan(scope, env):
    """{temperature: sub-bands}: the first deck of each temperature (bench model adds
    near_lock_bands at the corner's temperature after its first deck)."""
    here = float(env["temp"])
    n_sub = 1 << band_bits()
    if scope == "full":
        return {t: list(range(n_sub)) for t in sorted(set(FULL_TEMPS) | {here})}
    if scope == "agreement":
        return {here: agree_bands()}   # the rows' table at the corner's temperature, its bands
    t_start = RAMP_TEMPS[0]
    plan = {here: plan_corner()}
    for t in RAMP_TEMPS:
        bands = ramp_bands(start=abs(t - t_start) <= 0.01)
        if abs(t - here) <= 0.01:
            plan[here] = sorted(set(plan[here]) | set(bands))
        else:
            plan[t] = bands
    return plan


def measure(scope="model", out=None, jobs=2, note=""):
    """Measure the model's parameters at the corner; scope "model" (bench model's rows),
    "agreement" (bench agreement: the corner's temperature, the bands near the 4.0 GHz lock)
    or "full" (every band at FULL_TEMPS and the corner's: tests/cases/analog_tt.json)."""
    env = corner_env()
    folder = env["dir"] / "measure"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    here = float(env["temp"])
    plan = line_plan(scope, env)
    vctrl = [round(v * vdd, 6) for v in VFRACS[::-1]]
    name_of = lambda t: f"line_{t:g}"
    n_sub = 1 << band_bits()
    decks, follow = {}, {}
    chosen = {"extra": []}
    # the corner's own table first: its lock points set the sub-bands that its second deck
    # adds (bench model: near_lock_bands), and the skew decks' bias
    first = plan[here]
    decks[name_of(here)] = line_deck(env, f"{here:g}", first)
    for t in plan:
        if t != here:
            decks[name_of(t)] = line_deck(env, f"{t:g}", plan[t])
    skew_code = l_start()
    skew_checks = tuple((ctrl_code(name), fin) for name, fin in SKEW_CHECKS)

    def after_corner(results):
        tab = read_line(results[name_of(here)]["values"], name_of(here), first)
        cell = [tab["cell_ps"].get(b) for b in range(n_sub)]
        more = {}
        if scope == "model":
            extra = sorted(set(near_lock_bands(vctrl, cell, vdd)) - set(first))
            chosen["extra"] = extra
            if extra:
                more[name_of(here) + "_2"] = line_deck(env, f"{here:g}", extra)
        # the skew decisions on the bias at L_START's lock point (one period of
        # SKEW_FIN_GHZ) on the corner's own table
        vset = lock_vctrl(vctrl, cell, skew_code, 1e3 / SKEW_FIN_GHZ)
        if vset is None:
            raise Failed(f"line: code {skew_code} spans no {SKEW_FIN_GHZ:g} GHz period in the table")
        chosen["cell"] = cell
        text, chosen["skew"] = skew_deck(env, vset, skew_code)
        more["skew"] = text
        chosen["checks"] = []
        for code, fin in skew_checks:
            # where its sub-bands are measured in the first deck (lock_vctrl: None otherwise)
            v = lock_vctrl(vctrl, cell, code, 1e3 / fin)
            if v is not None:
                name = f"skew_c{code}"
                text, info = skew_deck(env, v, code, fin, name)
                more[name] = text
                chosen["checks"].append(info)
        return more
    follow[name_of(here)] = after_corner

    def after_vwin(results):
        return {"vwin_delay": vwin_delay_deck(env, results["vwin"]["values"])}
    follow["vwin"] = after_vwin
    flags_text, flags_info = flags_deck(env)
    decks["vwin"] = vwin_deck(env)
    decks["flags"] = flags_text
    decks["pump"] = pump_deck(env)
    decks["cap"] = cap_deck(env)
    decks["pfd"] = pfd_deck(env, 0.55)
    decks["blocks"] = blocks_deck(env)
    decks["path"] = path_deck(env)
    if scope == "model":
        # mux8's retiming for the track row (core.mux8_output): the switch's delay d_sw
        decks["mux8"] = mux8_deck(env)
    results = run_all(folder, decks, jobs, follow)
    for name, res in results.items():
        want = float(name.split("_")[1]) if name.startswith("line_") else env["temp"]
        if not res["temps"] or any(abs(t - want) > 0.01 for t in res["temps"]):
            raise Failed(f"{name}: ran at TEMP = {res['temps']}, not {want:g} C")

    # the line: every temperature, the bands measured there (None where not measured)
    temps = sorted(plan)
    line = {"temps": temps, "vctrl": vctrl, "bands": [], "interp": "pchip", "band_bits": band_bits()}
    keys = ("cell_ps", "t_in_ps", "n_share", "t_in_n_share", "t_in_fall_ps", "cell_fall_ps",
            "hdet_inv_ps")
    for k in keys:
        line[k] = []
    for t in temps:
        bands = sorted(plan[t])
        tab = read_line(results[name_of(t)]["values"], name_of(t), bands)
        if t == here and chosen["extra"]:
            more = read_line(results[name_of(t) + "_2"]["values"], name_of(t) + "_2", chosen["extra"])
            for k in tab:
                tab[k].update(more[k])
            bands = sorted(set(bands) | set(chosen["extra"]))
        line["bands"].append(bands)
        for k in keys:
            line[k].append([tab[k][b] if b in bands else None for b in range(n_sub)])
    pump = read_pump(folder, results["pump"]["values"])
    pump |= read_cap(results["cap"]["values"], vdd)
    pv = results["pfd"]["values"]
    w_up0, w_dn0 = need(pv, "pfd_wup0_ps", "pfd"), need(pv, "pfd_wdn0_ps", "pfd")
    q0, q2 = need(pv, "pfd_q0_fc", "pfd"), need(pv, "pfd_q2_fc", "pfd")
    if q2 == q0:
        raise Failed("pfd: no charge difference between the two offsets")
    zero_charge = -q0 * 2.0 / (q2 - q0)
    # model/core.py takes pfd.offset_ps as the detector's input imbalance (the fb edge seen
    # offset_ps late) and the pump's mismatch from the currents: the loop then settles where
    # I_up (t_on + x) = I_dn t_on, x = t_on (I_dn - I_up) / I_up = m, so D - T = m - offset.
    # The offset given is the one that puts the model's lock at the measured zero-charge
    # point at the same vctrl: offset = m - zero_charge. The lock window's thresholds
    # (win.tau_w_*) are measured on the detector's inputs, so model/core.py takes the offset
    # back out of them (it is counted once).
    vq = 0.55 * vdd
    i_up_q = float(np.interp(vq, [v * vdd for v in PUMP_VFRACS], pump["i_up_ua"]))
    i_dn_q = float(np.interp(vq, [v * vdd for v in PUMP_VFRACS], pump["i_dn_ua"]))
    t_on = 0.5 * (w_up0 + w_dn0)
    mism = t_on * (i_dn_q - i_up_q) / i_up_q
    offset = mism - zero_charge
    fl = read_flags(folder, env, flags_info)
    sk = read_skew(folder, env, chosen["skew"], chosen["cell"], vctrl)
    sk["checks"] = []
    for info in chosen["checks"]:
        ck = read_skew(folder, env, info, chosen["cell"], vctrl)
        h = ck["h_ps"]
        sk["checks"].append({k: ck[k] for k in ("code", "fin_ghz", "vctrl", "h_ps", "theta_lo_ps",
                                                 "theta_hi_ps", "c_lo_ps", "c_hi_ps")}
                            | {"err_lo_ps": ck["theta_lo_ps"] + (sk["c_lo_ps"] + h),
                               "err_hi_ps": ck["theta_hi_ps"] - (sk["c_hi_ps"] + 1.5 * h)})
    bl = read_blocks(folder, env, results["path"]["values"])
    bias = read_bias(folder, env, results["blocks"]["values"])
    vwin = read_vwin(env, results["vwin"]["values"], results["vwin_delay"]["values"])
    if not (flags_info["lockwin"] and flags_info["hdet"]):
        raise Failed("flags: cells/dotap.sp has no dotap_lockwin or no dotap_hdet: the lock "
                     "window or the harmonic detector is not measured")
    missing = [k for k in ("tau_w_lag_ps", "tau_w_lead_ps", "hdet_tap2_ps",
                           "hdet_tap3_ps", "hdet_tap6_ps", "hdet_tap7_ps") if fl.get(k) is None]
    if missing:
        raise Failed(f"flags: no threshold found for {missing}")
    cf_netlist = filter_cap() * env["cscale"] * 1e15
    params = {
        "generated": f"generated by model/measure.py (scope {scope}) at {env['corner']}; " + (note or
                     "regenerate with: python3 model/bench.py model (a signoff command bench)"),
        "corner": env["corner"], "vdd": vdd, "temp": env["temp"],
        "line": line,
        "bias": {"tau_vctrl": [round(v * vdd, 6) for v in BIAS_LEVELS],
                 "tau_p_ps": bias["tau_p_ps"], "tau_n_ps": bias["tau_n_ps"],
                 "t63_vbp_ps": bias["t63_vbp_ps"], "t63_vbn_ps": bias["t63_vbn_ps"],
                 "step_frac": BIAS_DV,
                 "vctrl": [round(v * vdd, 6) for v in PUMP_VFRACS], "vbn": pump["vbn"],
                 "vbp": pump["vbp"]},
        "pump": {"vctrl": [round(v * vdd, 6) for v in PUMP_VFRACS], "i_up_ua": pump["i_up_ua"],
                 "i_dn_ua": pump["i_dn_ua"]},
        "pfd": {"t_on_ps": t_on, "offset_ps": offset, "zero_charge_ps": zero_charge,
                "pump_mismatch_ps": mism,
                "w_up0_ps": w_up0, "w_dn0_ps": w_dn0, "q0_fc": q0, "q2_fc": q2,
                "vctrl_frac": 0.55},
        "cf_ff": pump["cap_ff"],
        "cf": {"measured_ff": pump["cap_ff"], "netlist_ff": cf_netlist,
               "cnet_ff": float(os.environ.get("SIGNOFF_CNET", "nan")) * 1e15,
               "v_start_v": pump["cap_v_start_v"], "dv_up_v": pump["cap_dv_up_v"],
               "dv_dn_v": pump["cap_dv_dn_v"], "i_ua": CAP_I * 1e6},
        "park": {"v_park": pump["v_park"], "tau_ps": pump["park_tau_ps"]},
        "vwin": vwin,
        "win": {"tau_w_ps": 0.5 * (fl["tau_w_lag_ps"] + fl["tau_w_lead_ps"]),
                "tau_w_lag_ps": fl["tau_w_lag_ps"], "tau_w_lead_ps": fl["tau_w_lead_ps"]},
        "hdet": {"tap2_ps": fl["hdet_tap2_ps"], "tap3_ps": fl["hdet_tap3_ps"],
                 "tap6_ps": fl["hdet_tap6_ps"], "tap7_ps": fl["hdet_tap7_ps"],
                 "t_ck_ps": fl["hdet_t_ck_ps"]},
        "flop": {"t_ps": 0.5 * (fl["flop_t_rise_ps"] + fl["flop_t_fall_ps"]),
                 "t_rise_ps": fl["flop_t_rise_ps"], "t_fall_ps": fl["flop_t_fall_ps"]},
        "skew": sk,
        "path": {"t_mux_obuf_ps": bl["t_mux_obuf_ps"]},
        **({"mux8": read_mux8(results["mux8"]["values"])} if "mux8" in results else {}),
        "div": {"t_ps": bl["t_div_ps"]},
        "tree": {"tps": TREE_TPS, "t_ps": bl["t_tree_ps"]},
    }
    params["source"] = {
        "line": "benches/model/line.sp, one deck per temperature (line.temps; two at the "
                "corner's in scope model), the sub-bands of line.bands at each (line.band_bits "
                "bits a cell, table entry s = sub-band s): p0 -> p8 rising at vdd/2 over eight "
                "cells at one sub-band / 8 "
                "(cell_ps), in -> p0 (t_in_ps), vctrl 0 to vdd (line.vctrl), one pulse a point, "
                "its falling edge half the line's delay behind; n_share: p3 rising -> x3.mid "
                "falling over p3 -> p4 (the share of a cell's delay in its vbn-starved first "
                "stage), t_in_n_share: in -> xin.mid over in -> p0; t_in_fall_ps: in -> p0 "
                "falling; cell_fall_ps: p0 -> p4 falling / 4; null: a band not measured at that "
                "temperature (a lookup there raises); hdet_inv_ps: p4 falling -> p4b rising "
                "(the harmonic detector's clock). Read through PCHIP in vctrl, linearly in "
                "temperature between the temperatures at which the band is measured",
        "bias": "benches/model/blocks.sp: at each level of tau_vctrl a step of step_frac * vdd "
                "about it (5 ps edge) from the operating point, line static; tau_p_ps = vbp's t63 "
                "(one pole, vctrl -> vbp), tau_n_ps = the pole of vbn after vbp that puts the two "
                "in cascade at vbn's t63; vbn, vbp from pump.sp's dc sweep",
        "pump": "benches/model/pump.sp: dc sweeps of vctrl with up (dn) held high, its own bias "
                "on the same vctrl, m = 8",
        "pfd": "benches/model/pfd.sp: pfd into the pump, vctrl held at 0.55 vdd, ideal 4.0 GHz "
               "clocks at offsets 0 and +2 ps; t_on = mean of up and dn widths at 0; zero_charge_ps = "
               "t(fb) - t(ref) of zero net charge (linear in the two charges), the static phase "
               "error D - T of detector and pump together; offset_ps = pump_mismatch_ps - "
               "zero_charge_ps, the input imbalance that puts the model's lock (which takes the "
               "pump's mismatch from the currents) at that point; pump_mismatch_ps = t_on (Idn - "
               "Iup) / Iup at 0.55 vdd",
        "cf": "benches/model/cap.sp: the capacitance on vctrl as cells/dotap.sp loads it (Cf, "
              "its cnet, the pump's output, the bias's and the window comparator's inputs), "
              "from vq's change under +-i_ua for 0.8 ns each way about v_start_v: cf_ff = "
              "measured_ff; netlist_ff = cells/dotap.sp's cf x cscale (read from the netlist)",
        "park": "benches/model/pump.sp: rst high, vctrl on Cf (cells/dotap.sp's) and its cnet "
                "from 0.40 vdd; v_park at 4 ns, tau_ps its t63",
        "vwin": "benches/model/vwin.sp: vctrl ramped up and down (2 mV/ns near each threshold); "
                "<v>_cross: vctrl where hi (lo) crosses vdd/2; v_hi (vctrl rising), v_hi_fall, "
                "v_lo (vctrl falling), v_lo_fall: the ramp's vctrl one delay (t_*_ps) before "
                "that crossing, the threshold of a comparator whose output follows it after the "
                "delay (the model adds the delay once); t_*_ps: benches/model/vwin_delay.sp, each "
                "output's delay after a 5 ps step from 10 mV short of the crossing's vctrl to "
                "10 mV past it",
        "flop": "benches/model/flags.sp: div8_ff and inv clocked by an ideal 4.0 GHz clock, d "
                "toggling every second cycle 125 ps before the edge: clock -> output at vdd/2, "
                "rising and falling (t_ps their mean)",
        "win": "benches/model/flags.sp: pfd with ideal clocks, offset ramped 2 ps a cycle from "
               "-40 to +40 ps; lag_w (lead_w) thresholds, half-way between the last 0 and first 1, "
               "as offsets of the detector's inputs",
        "hdet": "benches/model/flags.sp: dotap_hdet on stand-ins of vcdl's dummies (p8 through a "
                "2 + 2-fin inverter, taps 2, 3, 6, 7 through 1 + 2-fin ones) from ideal edges; "
                "per tap the offset of its edge after p8's rise at which hdet changes (the tap's "
                "edge swept 2 ps a cycle from -20 to +60 ps, the other taps at the pattern's "
                "levels): tap<k>_ps, the sample instant as tap k's edge sees it; t_ck_ps: p8 "
                "rising -> the detector's clock rising (vdd/2)",
        "skew": "benches/model/flags.sp, deck skew: dotap_skewhc (late) and dotap_skewov (over) "
                "of cells/dotap.sp on cells/bias.sp at vctrl (the 4.0 GHz lock point of band "
                "code `code` on the corner's line table), the band bits of that code's cells 1 "
                "and 5, ideal clk and ret (15 ps edges), x = t(ret) - t(clk) stepped x_step_ps a "
                "cycle; theta_lo_ps, theta_hi_ps = the least x from which late (over) reads 1 "
                "(half-way between the last 0 and the first 1); h_ps = a quarter of cells 1 "
                "and 5's delays at vctrl on the line's table (the model's reading); c_lo_ps = "
                "-theta_lo_ps - h_ps, c_hi_ps = theta_hi_ps - 1.5 h_ps: the model forms "
                "theta_lo = -(c_lo + H), theta_hi = c_hi + 1.5 H with H at each edge's bias; checks: "
                "the same deck at another code's lock point (BAND_LONG at 2.0 GHz, where its "
                "sub-bands are measured at the corner's temperature), err_lo_ps and err_hi_ps "
                "the measured thresholds less the model's there",
        "path": "benches/model/path.sp: mux8 (select 0) + obuf + 20 fF, ideal tap edges, tap -> "
                "clk_out rising at vdd/2",
        "mux8": "benches/blocks/mux8.sp (scope model), 4.0 GHz, ideal taps: d_sw_ps = "
                "d_sw_up_max_ps, the largest over the +1 steps of the clocking edge (p<k+1> "
                "falling) to the retimed Gray bit at vdd/2, less the old tap's input inverter "
                "delay (p<k> rising to a<k> falling)",
        "div": "benches/model/path.sp: div8, ideal 4.0 GHz clock, clk rising -> clk_lg rising",
        "tree": "benches/model/path.sp: the loop bench's tree fixture (benches/tree.sp, tps) on "
                "clk_out driven as in the loop: clk_out -> tree out rising at vdd/2 (t_ps, the "
                "model's tree when a run names none)",
    }
    params["cpu"] = {"decks_cpu_s": sum(r["cpu_s"] for r in results.values()),
                     "deck_cpu_s": {n: round(r["cpu_s"], 2) for n, r in sorted(results.items())}}
    path = Path(out) if out else env["dir"] / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    return params, path


def extend(path, extra, jobs=2, tag="3"):
    """More sub-bands in a parameter file: extra = {temperature: sub-bands}, each a line deck
    line_<T>_<tag> at the corner of the environment (a temperature of the file's line.temps,
    the sub-bands not yet measured there), read as measure() reads its line decks and merged
    into the file's line tables (line.bands, cpu). Returns the parameters."""
    from model.core import table_bits
    env = corner_env()
    folder = env["dir"] / "measure"
    folder.mkdir(parents=True, exist_ok=True)
    params = json.loads(Path(path).read_text())
    line = params["line"]
    n_sub = 1 << table_bits(line["cell_ps"])
    name_of = lambda t: f"line_{t:g}_{tag}"
    todo = {}
    for t, bands in extra.items():
        i = [k for k, x in enumerate(line["temps"]) if abs(x - t) <= 0.01]
        if not i:
            raise Failed(f"extend: {t:g} C is not a temperature of the file")
        new = sorted(set(bands) - set(line["bands"][i[0]]))
        if any(not 0 <= b < n_sub for b in new):
            raise Failed(f"extend: sub-bands {new} outside 0 .. {n_sub - 1}")
        if new:
            todo[t] = (i[0], new)
    if not todo:
        return params
    decks = {name_of(t): line_deck(env, f"{t:g}", new) for t, (_, new) in todo.items()}
    results = run_all(folder, decks, jobs)
    for name, res in results.items():
        want = float(name.split("_")[1])
        if not res["temps"] or any(abs(x - want) > 0.01 for x in res["temps"]):
            raise Failed(f"{name}: ran at TEMP = {res['temps']}, not {want:g} C")
    keys = ("cell_ps", "t_in_ps", "n_share", "t_in_n_share", "t_in_fall_ps", "cell_fall_ps",
            "hdet_inv_ps")
    for t, (i, new) in todo.items():
        tab = read_line(results[name_of(t)]["values"], name_of(t), new)
        for k in keys:
            for b in new:
                line[k][i][b] = tab[k][b]
        line["bands"][i] = sorted(set(line["bands"][i]) | set(new))
    cpu = params["cpu"]
    for name, res in results.items():
        cpu["deck_cpu_s"][name] = round(res["cpu_s"], 2)
    cpu["decks_cpu_s"] = cpu["decks_cpu_s"] + sum(r["cpu_s"] for r in results.values())
    Path(path).write_text(json.dumps(params, indent=1) + "\n")
    return params


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--scope", choices=["model", "agreement", "full"], default="model")
    parser.add_argument("--out")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--note", default="")
    args = parser.parse_args()
    try:
        _, path = measure(args.scope, args.out, args.jobs, args.note)
    except Failed as error:
        print(f"measure: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"params written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
