#!/usr/bin/env python3
"""Bench mismatch: the line's tap spacing and the main detector's static phase error under
threshold mismatch, seeds 1 to $SIGNOFF_SEEDS (rows tap_spacing and spe_mismatch).

A signoff command bench (cells dly_cell, bias, pfd, cp): it reads the corner's header
($SIGNOFF_HEADER) and leaf cells ($SIGNOFF_NETLIST), the level above the cells from
cells/vcdl.sp and cells/dotap.sp, writes its own ngspice decks in $SIGNOFF_DIR and runs them
through model/measure.py's run_deck (the project's one runner: it fails on a non-zero exit,
an error in the log or a failed measure, and gives the ngspice process's rusage). ngspice
finds signoff's start-up file (one thread, the kit's BSIM-CMG) through SPICE_USERINIT_DIR,
which signoff sets for a command.

The mismatch law (the limits file's statement)
  Each transistor of the line (cells/vcdl.sp with its ten dly_cell instances and its dummy
  inverters) and of the bias (cells/bias.sp), and in the detector decks each transistor of
  pfd, cp and bias, gets its own instance parameter delvtrand (the kit's BSIM-CMG: a
  threshold shift, positive adds to the gate drive), drawn from a normal law of mean 0 and
  sigma = avt / sqrt(nfin * 70.5 nm * L), avt = $SIGNOFF_AVT (1.0 mV um at every corner).
  Each device's draw is the standard normal of numpy's default generator seeded with
  (seed, crc32 of the device's instance path, e.g. "Xline.X3.NSN1"), times its sigma: the
  same seed gives a device the same draw in every deck (the bias of the line deck is the
  bias that sets the pump's current in the detector deck), and a device's draw does not
  depend on which other devices a deck holds. Seed 0 is the line with no mismatch (the
  systematic part), seeds 1 to $SIGNOFF_SEEDS are the judged ones.
  sigma per device kind (nfin, L: sigma at avt = 1.0 mV um; the bench prints the kinds it
  drew, with their counts, in its log):
    1, 20 nm: 26.6 mV  the pfd's and the pump's small gates, vcdl's detector dummies' pmos,
                       the cells' capacitor switch of the smallest bit
    2, 20 nm: 18.8 mV  the cells' inverters NN/NP, the dummies' nmos, the pfd's flops
    3, 20 nm: 15.4 mV  4, 20 nm: 13.3 mV  8, 20 nm: 9.4 mV  16, 20 nm: 6.7 mV  23, 20 nm: 5.5 mV
    1, 28 nm: 22.5 mV  1, 56 nm: 15.9 mV   (the varactors of the five-bit cell, if present)
    1, 80 nm: 13.3 mV  the bias's NB1..NB4
    6, 80 nm:  5.4 mV  the cells' starving devices NSN/NSP
    8, 80 nm:  4.7 mV  the pump's NREF (nfin = m = 8, the value cells/dotap.sp gives m)
    63 or 64, 40 or 80 nm: 1.7 to 2.4 mV  the pump's mirrors and cascodes

The line (rows tap_spacing; printed tap_err_*)
  The deck: the line (cells/vcdl.sp) and the bias on an ideal vctrl source; the level
  above's loads as benches/line.sp stands them in (each of p0..p7 one mux8 tap input
  inverter, rvt 2 + 2 fins; p0 and p8 one main-detector input inverter, rvt 1 + 2 fins;
  0.5 fF on p1b, 0.32 fF on p4b; {cnet} on every net; these loads draw no mismatch); the
  input an ideal rising edge (19 ps 0 to 100 %) from rest; a read is one transient of that
  edge (1 ps step cap, trap), the nine taps' crossings of vdd/2 measured.
  The codes: each seed's own lock code and one drift step either way. The controller
  releases the loop at 4.0 GHz in L_START (it does not search the bands there: rtl/README.md),
  read from rtl/dotap_ctrl.sv's parameter default; after lock, drift tracking steps the band
  code by one (one cell's sub-band) while vctrl stays outside the control window: down while
  above 0.70 vdd (vc_hi), up while below 0.40 vdd (vc_lo). The bench walks each seed (and
  seed 0) the same way: from its lock point at L_START, down while the code's one-period
  vctrl lies above 0.70 vdd, up while below 0.40 vdd, to the first code inside the window or
  a band limit (0 or the top code; a seed that stops there is named AT A BAND LIMIT in its
  line and counted in lock_at_limit). The window's ends are the rule's thresholds; the
  comparators' hysteresis is not modelled, nor the loop's own settling between steps. A
  code's vctrl lies above 0.70 vdd exactly when its line at vctrl = 0.70 vdd is slower than
  T (the delay falls with vctrl), below 0.40 vdd exactly when its line at 0.40 vdd is faster
  than T: so the walk reads the line at that window end only, and it goes to its stop by a
  secant in the code on those reads' delays, then one read a code until the stop code is
  inside and the one before it (towards L_START) outside. That relies on the line's delay at
  a fixed vctrl rising with the code (cells/vcdl.sp's code table); the codes the walk skips
  are not read. A seed whose line no vctrl holds at T at L_START (slower than T at vdd, or
  faster at 0.05 vdd) walks the same way. The three judged codes a seed: its lock code (c0)
  and lock code - 1 (cm1) and + 1 (cp1); their reads at the window end serve as their first
  reads. At a lock code of 0 or the top code the code beyond it does not exist (the loop
  cannot step there): it is not judged, the log names it, and beyond_limit counts it. A code decodes to the band bits by rtl/README.md's rule (Conventions):
  s = L / 8, r = L % 8, cells 0..r-1 at sub-band s + 1, the others at s; cell k takes
  band[n k + n - 1 : n k], n the line's band ports / 8 (3 with 24 ports, codes 0..56; 5 with
  40 ports, codes 0..248). Any other port count fails.
  The servo (outside the IP): vctrl is set so that p8 - p0 = T = 1 / fin ($SIGNOFF_FIN_GHZ).
  Seed 0 is servoed to |p8 - p0 - T| < 0.05 ps by a secant on vctrl (one read a deck).
  Each seed 1..N is read twice a code (the two-read interpolation), a read a deck, L_START
  first: read A of L_START at the previous seeds' last vctrl there; read A of any other code
  at this seed's point at the nearest code already interpolated, moved by seed 0's lock
  vctrl a code (or its read at the window end, where the walk took one); each read B at a
  Newton step from the read nearest T on the previous seeds' line gain at that code (or at
  the nearest code), 1.3 times long so that the two reads bracket T (at least 2 mV, at most
  0.1 V from A). Each tap's time is interpolated linearly in vctrl between two reads to the
  vctrl at which p8 - p0 = T. A pair (the nearest read to T on each side of it) is kept when
  that point lies within 0.3 of the reads' spacing of them and their delays lie at most
  60 ps apart (or one read within 1 ps of T), and that point lies in 0.05 vdd .. vdd;
  else a further read: inside the bracket, 5 ps
  past T on the far side of the read nearer to T; without a bracket, a step on towards T
  (at least 10 mV). At most six further reads a code; then the bench fails. Every read's
  vctrl lies in 0.05 vdd .. vdd: a code at which a seed's line is slower than T at vdd (or
  faster at 0.05 vdd) has no lock point there; the bench names the seed and code, prints
  that code's figures and tap_err_pct over the other seeds as comments only (so the rows
  that read them have no value and fail), and prints unreached, the count. A read at a given
  vctrl runs 60 ps + 3.2 T, a Newton read 60 ps + 1.9 T; a tap that does not cross fails the
  bench. A read whose operating point fails (ngspice "Transient op failed", "Timestep too
  small") is read again at vctrl + 1 mV, then - 1 mV (the interpolation takes any vctrl);
  any other failure, or a third, fails the bench (docs/failures: "The mismatch bench's read
  with no operating point").
  The interpolation against a full servo (mode --compare: from the same two reads, a
  secant on to |p8 - p0 - T| < 0.05 ps), the three codes, seeds 1 to 8 at tt and 1 to 5 at
  ff_cold (that run stopped at seed 6, whose first read's p8 fell after the transient's
  end, since lengthened): the largest difference of one spacing's error 0.063 points at
  tt and 0.096 points at ff_cold, of a seed's worst 0.036 (tt) and 0.061 (ff_cold)
  points, against the row's 20 % (runs /work/runs/s7/M/cmp_tt, cmp_ff_cold, with the
  bench before the first reads of L_START +- 1 followed L_START's shift, which moves the
  reads, not the interpolation).
  Figures: for each seed and judged code the eight adjacent spacings' |spacing - T/8| /
  (T/8); a seed's worst; tap_err_pct the worst over the seeds and their three codes;
  tap_err_mean_pct and tap_err_sigma_pct the mean and the sample standard deviation of
  the seeds' worsts at their lock codes; the same three per code offset (_c0 at the lock
  code, _cm1 one code below it, _cp1 one above); tap_err_nom_pct_c0, _cm1, _cp1 the same
  with no mismatch (seed 0, about its own lock code, lock_code_nom); lock_code_min and
  lock_code_max over the seeds, lock_stepped the seeds whose lock code is not L_START,
  lock_steps_max the farthest walk (codes), lock_at_limit the seeds stopped at a band limit;
  vlock_mean_frac and vlock_sigma_frac, the seeds' vctrl / vdd at their lock codes;
  vlock_outside, the seeds whose vctrl there lies outside the window 0.40 .. 0.70 vdd (a
  seed at a band limit, or an interpolated point a little outside where the read at the
  window end lies inside); vlock_start_mean_frac, vlock_start_sigma_frac and
  vlock_start_outside the same at L_START (a seed with no lock point at L_START counts as
  outside); unreached (above); beyond_limit (above); l_start.

The detector and pump (row spe_mismatch; printed spe_mm_*)
  The deck: the main detector (cells/pfd.sp) into the pump (cells/cp.sp, m as cells/dotap.sp
  sets it) with its bias (cells/bias.sp) as cells/dotap.sp wires them, each transistor drawn
  as above with the same seed; two copies of the same drawn circuit, vctrl held by an ideal
  source at the seed's 4.0 GHz lock point (its interpolated vctrl at its lock code, inside
  the window but at a band limit; seed 0's at its own lock code), ref an ideal
  clock at fin (18.75 ps edges), fb = ref (copy 0) and ref + 2 ps (copy 2); each of up and
  dn loaded by 1 fF (the flops that cells/dotap.sp hangs on them) and {cnet}; the pfd's
  supply ramped over 50 ps and en raised at 160 ps, as benches/model/pfd.sp does. The net
  charge into vctrl over 4 cycles from 300 ps + 7.5 T, a cycle's: q0, q2. The static phase
  error is the offset fb - ref at which the net charge a cycle is zero:
  e = -q0 * 2 ps / (q2 - q0). spe_mm_ps the worst |e| over the seeds, spe_mm_mean_ps and
  spe_mm_sigma_ps their mean and sample standard deviation (signed e), spe_nom_ps seed 0's.
  A seed with no lock point at its lock code (only at a band limit) is held at the end of
  vctrl's range nearer its line's T (vdd or 0.05 vdd), and the log says so.

CPU: each seed's decks' CPU (the ngspice processes' rusage) on a line of its own, not a
`name = number` figure; cpu_s the bench's own CPU (this process's and its children's user +
system time). Two decks at a time ($DOTAP_JOBS, default 2): the line's seeds run one after
the other (each starts from the previous seed's vctrl), each seed's detector deck beside
the next seed's line deck; $DOTAP_JOBS = 1: one deck at a time.

Measured on the line of main at 0570d0c (three band bits a cell, L_START 4), runs
/work/runs/s7/M/main_C, `signoff sim mm_dev.toml mismatch --corner C --at fin_ghz=4.0` (a
development configuration that includes signoff/dotap.toml): cpu_s 669.7 (tt), 723.3
(ss_hot), 667.3 (ss_cold), 629.1 (ff_hot), 669.5 (ff_cold), about 6 minutes of wall time a
corner; 6 to 14 reads a seed, 8.6 to 24.1 CPU s of line reads and 9.5 to 12.5 CPU s of detector deck
a seed. The figures a corner and code: docs/attempts, "tap_spacing, attempt 1" and
"spe_mismatch, attempt 1". On the line of branch w-L at 555b162 (five band bits a cell,
L_START 16), runs /work/runs/s7/M/wl_tt, wl_ff_cold, wl_ss_hot: cpu_s 730.0 (tt), 728.1
(ff_cold), 772.8 (ss_hot); the figures in docs/attempts, "tap_spacing, attempt 2". With
each seed walked to its lock code (the line of main at b71a351), runs /work/runs/s7/M2/r_C,
`DOTAP_JOBS=1 signoff sim mm_dev.toml mismatch --corner C --at fin_ghz=4.0`: cpu_s 741.0
(tt), 843.2 (ss_hot), 736.5 (ss_cold), 761.6 (ff_hot), 790.2 (ff_cold); 12 to 14 minutes of
wall time a corner with one deck at a time; the walk's reads at the window end 2 to 5 a
walking seed (the secant in the code), 6 to 12 reads a seed in all; the figures in
docs/attempts, "tap_spacing, attempt 3" and "spe_mismatch, attempt 2".

    python3 benches/mismatch/run.py                 (the bench, inside signoff)
    python3 benches/mismatch/run.py --compare N     (seeds 1..N: interpolation against a
                                                     full servo, every code; prints
                                                     interp_err_max_pts and the pairs)
"""
import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402  (run_deck: the project's one ngspice runner; ctrl_code)
import core  # noqa: E402  (line_bits, band_word: the band decode of rtl/README.md)

LEN_UNIT = 70.5e-9          # m, the limits file's nfin * 70.5 nm width of a fin
SERVO_TOL_PS = 0.05         # seed 0's servo and --compare's: |p8 - p0 - T| below this
SERVO_MAX_READS = 10
OVERSHOOT = 1.3             # read B's Newton step, times the step to T
DV_MIN, DV_MAX = 0.002, 0.1  # V, read B's distance from read A
EXTRAP = 0.3                # the interpolation point may lie this share of the reads' spacing outside them
REPAIRS = 6
VMIN_FRAC = 0.05           # the reads' vctrl from 0.05 vdd to vdd
OP_NUDGE = (1e-3, -1e-3)    # V: a read whose operating point fails is taken again here
OP_TROUBLE = re.compile(r"Transient op failed|Timestep too small|operating point could not")
SPAN_PS = 60.0              # the two reads' delays at most this far apart, or
NEAR_PS = 1.0               # one of them this near T
REPAIR_PS = 5.0             # a third read lands this far past T
TRAN = "tran 1p {tstop} 0 1p"
SPE_DT_PS = 2.0             # the second copy's offset
# the control window (cells/bias.sp; rtl/README.md, Conventions: vc_lo below 0.40 vdd, vc_hi
# above 0.70 vdd): a seed's lock point outside it would make the controller step the band
WINDOW = (0.40, 0.70)
JOBS = max(1, int(os.environ.get("DOTAP_JOBS", "2")))
KEYS = {"c0": 0, "cm1": -1, "cp1": 1}   # the judged codes: the seed's lock code and one step either way
SEARCH_READS = 12           # the band walk's reads at a window end, at most


class BenchError(Exception):
    """A simulation that failed, a file that cannot be read, a figure that is missing."""


# ------------------------------------------------------------------ environment and files
def env():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_AVT",
            "SIGNOFF_SEEDS", "SIGNOFF_FIN_GHZ", "SIGNOFF_CORNER"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    e = {k: os.environ[k] for k in need}
    return {"header": Path(e["SIGNOFF_HEADER"]).read_text(),
            "netlist": Path(e["SIGNOFF_NETLIST"]).read_text(),
            "dir": Path(e["SIGNOFF_DIR"]), "vdd": float(e["SIGNOFF_VDD"]),
            "avt": float(e["SIGNOFF_AVT"]), "seeds": int(float(e["SIGNOFF_SEEDS"])),
            "fin_ghz": float(e["SIGNOFF_FIN_GHZ"]), "corner": e["SIGNOFF_CORNER"]}


def rtl_param(name):
    """A parameter's default as rtl/dotap_ctrl.sv declares it: model/measure.py's ctrl_code,
    the project's one reader of the controller's parameters."""
    try:
        return measure.ctrl_code(name)
    except measure.Failed as error:
        raise BenchError(str(error))


def subckts(text, where):
    """{name: (ports, defaults, body lines)} of every .subckt in text (continuations joined,
    comments dropped)."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text):
        head = m.group(2).split("params:")
        ports = head[0].split()
        defaults = dict(re.findall(r"(\w+)\s*=\s*(\S+)", head[1])) if len(head) > 1 else {}
        body = [l.strip() for l in m.group(3).splitlines()
                if l.strip() and not l.strip().startswith("*")]
        out[m.group(1).lower()] = (ports, defaults, body)
    if not out:
        raise BenchError(f"no .subckt in {where}")
    return out


def instance_params(path, model):
    """The parameters (name = value) of the first instance of `model` in a cell file."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"(?im)^X\S+\s[^\n]*\s{model}((?:\s+\w+\s*=\s*\S+)*)\s*$", text)
    if not m:
        raise BenchError(f"no instance of {model} in {path}")
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)))


# ------------------------------------------------------------------ the drawn copies
class Drawn:
    """Writes uniquely named copies of subcircuits for one seed, each transistor (a BSIM-CMG
    N line) with its own delvtrand; the copies are named by their instance path."""

    def __init__(self, cells, seed, avt):
        self.cells, self.seed, self.avt = cells, seed, avt
        self.text, self.done, self.kinds = [], set(), {}

    def sigma(self, nfin, length):
        return self.avt / math.sqrt(nfin * LEN_UNIT * length)

    def draw(self, path, nfin, length):
        if self.seed == 0:
            return 0.0
        rng = np.random.default_rng([self.seed, zlib.crc32(path.encode())])
        return float(rng.standard_normal()) * self.sigma(nfin, length)

    def copy(self, model, path, params=None):
        """The name of model's copy for the instance at `path` (written once)."""
        model = model.lower()
        if model not in self.cells:
            raise BenchError(f"subcircuit {model} is not in the netlist or the level above")
        name = f"{model}__{re.sub(r'[^A-Za-z0-9]', '_', path)}_s{self.seed}"
        if name in self.done:
            return name
        self.done.add(name)
        ports, defaults, body = self.cells[model]
        values = dict(defaults)
        values.update(params or {})
        lines = [f".subckt {name} {' '.join(ports)}" + (
            " params: " + " ".join(f"{k}={v}" for k, v in defaults.items()) if defaults else "")]
        for line in body:
            first = line[0].upper()
            if first == "N":
                lines.append(self.device(line, f"{path}.{line.split()[0]}", values))
            elif first == "X":
                words = line.split()
                pos = [w for w in words[1:] if "=" not in w]
                sub_params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                sub = self.copy(pos[-1], f"{path}.{words[0]}", sub_params)
                lines.append(" ".join([words[0]] + pos[:-1] + [sub] +
                                      [f"{k}={v}" for k, v in sub_params.items()]))
            else:
                lines.append(line)
        lines.append(f".ends {name}")
        self.text.append("\n".join(lines))
        return name

    def device(self, line, path, values):
        if "delvtrand" in line.lower():
            raise BenchError(f"{path} already carries delvtrand: {line}")
        ml = re.search(r"\bl\s*=\s*(\d+(?:\.\d+)?)n\b", line)
        mf = re.search(r"\bnfin\s*=\s*(\S+)", line)
        if not ml or not mf:
            raise BenchError(f"{path}: no l=..n or nfin= in {line!r}")
        nfin = mf.group(1)
        pm = re.fullmatch(r"\{(\w+)\}", nfin)
        if pm:
            if pm.group(1) not in values:
                raise BenchError(f"{path}: nfin {nfin} has no value")
            nfin = values[pm.group(1)]
        nfin, length = int(float(nfin)), float(ml.group(1)) * 1e-9
        kind = (nfin, round(length * 1e9))
        self.kinds[kind] = self.kinds.get(kind, 0) + 1
        return f"{line} delvtrand={self.draw(path, nfin, length):.6e}"


# ------------------------------------------------------------------ band codes
def line_ports():
    """vcdl's ports and a cell's band bits (model/core.py's line_bits, the project's one reader
    of the line's band ports); 3 (24 ports) or 5 (40 ports), any other count fails."""
    ports = subckts((ROOT / "cells" / "vcdl.sp").read_text(), "cells/vcdl.sp")["vcdl"][0]
    try:
        bits = core.line_bits()
    except ValueError as error:
        raise BenchError(str(error))
    if bits not in (3, 5):
        raise BenchError(f"cells/vcdl.sp has {8 * bits} band ports: neither 24 (3 bits a cell) "
                         "nor 40 (5 bits a cell)")
    return ports, bits


def band_bits(code, bits):
    """The band lines at code L, band0 first: model/core.py's band_word (rtl/README.md,
    Conventions: s = L / 8, r = L % 8, cells 0..r-1 at s + 1, the others at s; cell k's
    sub-band in band[bits k + bits - 1 : bits k]), as a list of the 8 * bits bits."""
    try:
        word = core.band_word(code, bits)
    except ValueError as error:
        raise BenchError(str(error))
    return [(word >> i) & 1 for i in range(8 * bits)]


# ------------------------------------------------------------------ decks
LOADS = """* level-above stand-ins (as benches/line.sp; no mismatch on them), own supply vld
Vld vld 0 {vdd}
""" + "\n".join(f"NMN{k} m{k} p{k} 0 0 nmos_rvt l=20n nfin=2\nNMP{k} m{k} p{k} vld vld pmos_rvt l=20n nfin=2\n"
                f"Cn_m{k} m{k} 0 {{cnet}}\nCn_p{k} p{k} 0 {{cnet}}" for k in range(8)) + """
NRP r0 p0 vld vld pmos_rvt l=20n nfin=1
NRN r0 p0 0 0 nmos_rvt l=20n nfin=2
NFP r8 p8 vld vld pmos_rvt l=20n nfin=1
NFN r8 p8 0 0 nmos_rvt l=20n nfin=2
Cp1b p1b 0 {0.5f*cscale}
Cp4b p4b 0 {0.32f*cscale}
Cn_p8 p8 0 {cnet}
Cn_r0 r0 0 {cnet}
Cn_r8 r8 0 {cnet}
Cn_in in 0 {cnet}
Cn_vctrl vctrl 0 {cnet}
Cn_vbn vbn 0 {cnet}
Cn_vbp vbp 0 {cnet}
"""
KNOWN_PORTS = {"in", "p1b", "p4b", "dd2", "dd3", "dd6", "dd7", "mdum", "vbn", "vbp", "vdd"} | {
    f"p{k}" for k in range(9)}


class Bench:
    def __init__(self, e, compare=0):
        self.e = e
        self.vdd, self.t_ps = e["vdd"], 1000.0 / e["fin_ghz"]
        self.folder = e["dir"] / "mm"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = subckts(e["netlist"], "$SIGNOFF_NETLIST")
        for name in ("dly_cell", "bias", "pfd", "cp"):
            if name not in self.cells:
                raise BenchError(f"$SIGNOFF_NETLIST holds no .subckt {name}")
        self.cells.update(subckts((ROOT / "cells" / "vcdl.sp").read_text(), "cells/vcdl.sp"))
        self.ports, self.bits = line_ports()
        self.cp_params = instance_params(ROOT / "cells" / "dotap.sp", "cp")
        self.l_start = rtl_param("L_START")
        self.top = 8 * ((1 << self.bits) - 1)     # the highest band code
        for c in (self.l_start - 1, self.l_start, self.l_start + 1):
            band_bits(c, self.bits)
        self.dvdc = 0.015 * self.vdd   # lock vctrl a code; seed 0 measures it (main)
        self.ddc = 1.5                 # ps of line a code at a fixed vctrl; the same
        # a Newton read lands near T; a read at a given vctrl (the previous seed's) may be
        # far slower: its transient is longer
        self.tstop = f"{(60.0 + 1.9 * self.t_ps) * 1e-12:.4e}"
        self.tstop_long = f"{(60.0 + 3.2 * self.t_ps) * 1e-12:.4e}"
        self.cpu_line, self.cpu_spe, self.cpu_of, self.nreads = {}, {}, {}, {}
        self.kinds = {}

    # -- the line deck: reads given as a list of (code, vctrl, long transient)
    def line_deck(self, seed, reads):
        d = Drawn(self.cells, seed, self.e["avt"])
        bias = d.copy("bias", "Xbias")
        line = d.copy("vcdl", "Xline")
        nodes = []
        for p in self.ports:
            m = re.fullmatch(r"band(\d+)", p)
            if m:
                nodes.append(f"bd{m.group(1)}")
            elif p == "vss":
                nodes.append("0")
            elif p in KNOWN_PORTS:
                nodes.append(p)
            else:
                raise BenchError(f"cells/vcdl.sp port {p} is not one the bench knows")
        self.kinds.update(d.kinds)
        n = 8 * self.bits
        src = "\n".join(f"Vbd{i} bd{i} 0 dc 0" for i in range(n))
        vh = 0.5 * self.vdd
        ctl = ["setplot const", f"let tper = {self.t_ps}"]
        for i, (code, x, long) in enumerate(reads):
            bb = band_bits(code, self.bits)
            ctl += [f"alter vbd{j} dc = {bb[j] * self.vdd}" for j in range(n)]
            ctl += [f"let vr = {x:.6f}"]
            stop = self.tstop_long if long else self.tstop
            ctl += [f'echo "r{i}_v = $&vr"', "alter vc dc = $&vr", TRAN.format(tstop=stop)]
            ctl += [f"meas tran mt{k} when v(p{k})={vh:.6f} rise=1" for k in range(9)]
            ctl += [f'echo "r{i}_t{k} = $&mt{k}"' for k in range(9)]
            ctl += ["let dd = (mt8 - mt0)*1e12", 'set dprevs = "$&dd"', "setplot const",
                    f"let d{i} = $dprevs", f"let v{i} = vr", "destroy all"]
        return (self.e["header"] + "\n".join(d.text) + f"""
* the line and the bias at seed {seed}
Vdd vdd 0 {{vdd}}
Vc vctrl 0 dc {0.55 * self.vdd:.4f}
Vin in 0 pulse(0 {{vdd}} 20p 19p 19p 10n 20n)
{src}
Xbias vctrl vbn vbp vdd 0 {bias}
Xline {" ".join(nodes)} {line}
{LOADS}
.options method=trap
.control
set width=250
""" + "\n".join(ctl) + "\n.endc\n.end\n")

    def run_line(self, seed, reads, tag):
        name = f"line_s{seed}_{tag}"
        try:
            res = measure.run_deck(self.folder, name, self.line_deck(seed, reads))
            self.cpu_of[name] = res["cpu_s"]
        except measure.Failed as error:
            raise BenchError(str(error))
        finally:
            self.nreads[seed] = self.nreads.get(seed, 0) + len(reads)
        self.cpu_line[seed] = self.cpu_line.get(seed, 0.0) + self.last_cpu(name)
        out = []
        for i in range(len(reads)):
            keys = [f"r{i}_v"] + [f"r{i}_t{k}" for k in range(9)]
            miss = [k for k in keys if k not in res["values"]]
            if miss:
                raise BenchError(f"{name}: not in {res['log']}: {' '.join(miss)}")
            t = np.array([res["values"][f"r{i}_t{k}"] for k in range(9)]) * 1e12
            out.append({"v": res["values"][f"r{i}_v"], "t": t, "d": t[8] - t[0]})
        return out

    def last_cpu(self, name):
        return self.cpu_of.pop(name, 0.0)

    def read(self, seed, code, v, tag, long=True):
        """One read at vctrl v (clamped to VMIN .. vdd). An operating point that does not
        converge (ngspice: "Transient op failed", "Timestep too small") is read again at
        v + 1 mV, then v - 1 mV (OP_NUDGE); any other failure, or a third, fails."""
        v = min(max(v, VMIN_FRAC * self.vdd), self.vdd)
        for k, dv in enumerate([0.0] + list(OP_NUDGE)):
            vv = min(max(v + dv, VMIN_FRAC * self.vdd), self.vdd)
            try:
                return self.run_line(seed, [(code, vv, long)], f"{tag}" + (f"_n{k}" if k else ""))[0]
            except BenchError as error:
                if not OP_TROUBLE.search(str(error)) or k == len(OP_NUDGE):
                    raise
                print(f"# seed {seed} code {code}: no operating point at vctrl {vv:.6f} V, "
                      f"read again {OP_NUDGE[k] * 1e3:+.1f} mV from {v:.6f} V ({error})")

    # -- seed 0: a servo to T at each code (one read a deck)
    def servo(self, seed, code, va, vb, reads=None):
        reads = list(reads or [])
        for v in (va, vb):
            if v is not None:
                reads.append(self.read(seed, code, v, f"L{code}_{len(reads)}"))
        while abs(reads[-1]["d"] - self.t_ps) >= SERVO_TOL_PS:
            if len(reads) >= SERVO_MAX_READS:
                raise BenchError(f"seed {seed} code {code}: the servo did not reach "
                                 f"{SERVO_TOL_PS} ps in {SERVO_MAX_READS} reads "
                                 f"(last {reads[-1]['d']:.3f} ps)")
            a, b = reads[-2], reads[-1]
            if b["d"] == a["d"]:
                raise BenchError(f"seed {seed} code {code}: two reads of equal delay")
            v = b["v"] + (self.t_ps - b["d"]) * (b["v"] - a["v"]) / (b["d"] - a["d"])
            reads.append(self.read(seed, code, v, f"L{code}_{len(reads)}"))
        a, b = reads[-2], reads[-1]
        gain = (b["d"] - a["d"]) / (b["v"] - a["v"])
        return reads[-1], gain, reads

    def interp(self, a, b):
        """Each tap's time at the vctrl where p8 - p0 = T, linear in vctrl between reads a, b;
        w the point's place (0 at a, 1 at b)."""
        if b["d"] == a["d"]:
            return None, math.inf
        w = (self.t_ps - a["d"]) / (b["d"] - a["d"])
        return {"v": a["v"] + w * (b["v"] - a["v"]), "t": a["t"] + w * (b["t"] - a["t"]),
                "d": self.t_ps}, w

    def at_code(self, seed, code, v_guess, gain, prior=()):
        """One code's lock point: the seed's reads at that code already taken (`prior`, the
        search's reads at a window end) or a read A at v_guess, a read B at a Newton step
        from the read nearest T, the repairs, and the interpolation to p8 - p0 = T. Returns
        (result, side): result None when T lies outside VMIN .. vdd at this code, side then
        +1 (the line slower than T even at vdd: its lock vctrl lies above the range) or -1."""
        have = list(prior)
        if not have:
            have.append(self.read(seed, code, v_guess, f"L{code}_a"))
        near = lambda r: abs(r["d"] - self.t_ps)
        a = min(have, key=near)
        dv = OVERSHOOT * (self.t_ps - a["d"]) / gain
        dv = math.copysign(min(max(abs(dv), DV_MIN), DV_MAX), dv)
        have.append(self.read(seed, code, a["v"] + dv, f"L{code}_b", long=False))
        for rep in range(REPAIRS + 1):
            a, b = self.pair(have)
            at, w = self.interp(a, b)
            close = min(near(a), near(b))
            inside = at is not None and VMIN_FRAC * self.vdd <= at["v"] <= self.vdd
            if inside and -EXTRAP <= w <= 1 + EXTRAP and (
                    abs(b["d"] - a["d"]) <= SPAN_PS or close <= NEAR_PS):
                break
            v = self.next_v(have)
            if v is None:   # T outside VMIN .. vdd at this code
                fast = min(have, key=lambda r: r["d"])
                slow = max(have, key=lambda r: r["d"])
                print(f"# seed {seed} code {code}: T not reached with vctrl in "
                      f"{VMIN_FRAC:.2f} .. 1.00 vdd (p8 - p0 {fast['d']:.2f} ps at "
                      f"{fast['v']:.4f} V, {slow['d']:.2f} ps at {slow['v']:.4f} V)")
                return None, (1 if fast["d"] > self.t_ps else -1)
            if rep == REPAIRS:
                raise BenchError(f"seed {seed} code {code}: no pair of reads within "
                                 f"{SPAN_PS} ps about T in {len(have)} reads (nearest "
                                 f"{a['d']:.2f} and {b['d']:.2f} ps)")
            have.append(self.read(seed, code, v, f"L{code}_rep{rep}"))
        g = (b["d"] - a["d"]) / (b["v"] - a["v"])
        return {"at": at, "w": w, "gain": g if g < 0 else gain, "a": a, "b": b}, 0

    def lock_search(self, seed, side, edge_reads):
        """Drift tracking from L_START (rtl/README.md): while the seed's one-period vctrl lies
        above WINDOW[1] vdd the code steps down by one, while below WINDOW[0] vdd up by one,
        to the first code inside the window or a band limit (0, self.top). A code's lock
        vctrl lies above the window's fast end exactly when its line at vctrl = 0.70 vdd is
        slower than T (the delay falls with vctrl), and below the slow end exactly when its
        line at 0.40 vdd is faster than T; so each code of the walk is judged by one read at
        that window end, and the walk goes straight to the code where it stops: a secant in
        the code on those reads' delays (the line's delay at a fixed vctrl rises with the
        code, cells/vcdl.sp's code table), then one read a code until the stop code is inside
        and the code before it (towards L_START) outside. `side` +1: L_START's lock vctrl is
        above the window (step down), -1: below (step up). Returns (lock code, at a band
        limit, that limit's end read outside). edge_reads[code] collects the reads."""
        step = -side                      # the code's direction
        edge = (WINDOW[1] if side > 0 else WINDOW[0]) * self.vdd
        t, l0 = self.t_ps, self.l_start
        kmax = l0 if step < 0 else self.top - l0
        g = {}                            # steps from L_START: how far outside (ps, > 0 outside)

        def probe(k):
            c = l0 + step * k
            if c not in edge_reads:
                edge_reads[c] = self.read(seed, c, edge, f"L{c}_edge", long=(k == 0))
            g[k] = side * (edge_reads[c]["d"] - t)
            return g[k]

        if probe(0) <= 0:   # the interpolation put the point just outside, the end read inside
            return l0, False
        k_out, k_in = 0, None
        for _ in range(SEARCH_READS):
            if k_in is not None and k_in == k_out + 1:
                return l0 + step * k_in, False
            if k_out == kmax:
                return l0 + step * kmax, True
            known = sorted(g)
            if len(known) >= 2:            # the secant on the two nearest the boundary
                ka, kb = k_out, (k_in if k_in is not None else known[-2])
                per = (g[ka] - g[kb]) / (kb - ka) if kb != ka else self.ddc
            else:
                per = self.ddc
            per = per if per > 0 else self.ddc
            k = k_out + math.ceil(g[k_out] / per - 1e-9)
            hi = k_in - 1 if k_in is not None else kmax
            k = min(max(k, k_out + 1), hi) if hi >= k_out + 1 else k_out + 1
            if probe(k) <= 0:
                k_in = k
            else:
                k_out = k
        raise BenchError(f"seed {seed}: the band walk from L_START found no stop in "
                         f"{SEARCH_READS} reads at {edge / self.vdd:.2f} vdd")

    def seed_lock(self, seed, state):
        """A seed's lock code (drift tracking from L_START, lock_search) and its three judged
        codes (the lock code and one drift step either way), each its interpolated lock point
        or None. Returns (lock code, at a limit, {key: result}, vctrl at L_START or None,
        reads)."""
        l0 = self.l_start
        res, sides = {}, {}

        def guess(c):
            """The first read's vctrl at code c: this seed's point at a neighbouring code moved
            by the per-code shift (seed 0's), else the previous seeds' last point at the
            nearest code moved the same way."""
            near = [k for k in res if res[k] is not None]
            if near:
                k = min(near, key=lambda k: abs(k - c))
                return res[k]["at"]["v"] + (c - k) * self.dvdc, res[k]["gain"]
            k = min(state, key=lambda k: abs(k - c))
            return state[k]["v"] + (c - k) * self.dvdc, state[k]["gain"]

        v, gn = guess(l0)
        res[l0], sides[l0] = self.at_code(seed, l0, v, gn)
        v0 = res[l0]["at"]["v"] if res[l0] else None
        side = (sides[l0] if v0 is None else
                1 if v0 > WINDOW[1] * self.vdd else -1 if v0 < WINDOW[0] * self.vdd else 0)
        edge_reads, limit = {}, False
        lock = l0
        if side:
            lock, limit = self.lock_search(seed, side, edge_reads)
        for key, off in KEYS.items():
            c = lock + off
            if not 0 <= c <= self.top:   # no such code: the loop cannot step there
                print(f"# seed {seed}: code {c} lies beyond the band codes 0..{self.top} "
                      "(the lock code is a band limit): not judged, counted in beyond_limit")
                continue
            if c in res:
                continue
            if c in edge_reads:
                gn = guess(c)[1]
                res[c], sides[c] = self.at_code(seed, c, None, gn, prior=[edge_reads[c]])
            else:
                v, gn = guess(c)
                res[c], sides[c] = self.at_code(seed, c, v, gn)
        got = {key: res.get(lock + off) for key, off in KEYS.items()
               if 0 <= lock + off <= self.top}
        return lock, limit, got, v0, res, self.nreads.get(seed, 0)

    def next_v(self, have):
        """The next read's vctrl: inside the bracket of T where the reads hold one (REPAIR_PS
        past T on the far side of the read nearer to T, on the bracket's own gain, kept
        inside it), else a step on towards T (overshooting it by REPAIR_PS, at least 10 mV);
        None when T lies beyond VMIN .. vdd (a read at the end already on the wrong side)."""
        t, vmin, vmax = self.t_ps, VMIN_FRAC * self.vdd, self.vdd
        slow = [r for r in have if r["d"] > t]    # needs a higher vctrl
        fast = [r for r in have if r["d"] <= t]   # needs a lower one
        near = lambda r: abs(r["d"] - t)
        if slow and fast:
            a, b = min(slow, key=near), min(fast, key=near)
            n = a if near(a) <= near(b) else b
            gain = (b["d"] - a["d"]) / (b["v"] - a["v"])
            side = 1.0 if n is b else -1.0       # from the fast read, aim slower
            v = n["v"] + (t + side * REPAIR_PS - n["d"]) / gain
            lo, hi = sorted((a["v"], b["v"]))
            if not lo < v < hi:
                v = 0.5 * (lo + hi)
            return v
        best = min(have, key=near)
        two = sorted(have, key=near)[:2]
        gain = ((two[1]["d"] - two[0]["d"]) / (two[1]["v"] - two[0]["v"])
                if len(two) == 2 and two[1]["v"] != two[0]["v"] else self.gain0)
        if not gain < 0:
            gain = self.gain0
        if slow:   # every read slower than T: raise vctrl
            if max(r["v"] for r in have) >= vmax - 1e-6:
                return None
            step = max((t - REPAIR_PS - best["d"]) / gain, 0.01)
            return min(best["v"] + step, vmax)
        if min(r["v"] for r in have) <= vmin + 1e-6:
            return None
        step = min((t + REPAIR_PS - best["d"]) / gain, -0.01)
        return max(best["v"] + step, vmin)

    def pair(self, have):
        """The two reads to interpolate between: the nearest to T on each side of it, or the
        two nearest where all lie on one side."""
        lo = [r for r in have if r["d"] <= self.t_ps]
        hi = [r for r in have if r["d"] > self.t_ps]
        near = lambda r: abs(r["d"] - self.t_ps)
        if lo and hi:
            return min(lo, key=near), min(hi, key=near)
        two = sorted(have, key=near)[:2]
        return two[0], two[1]

    def spacing_err(self, t):
        sp = np.diff(t)
        return np.abs(sp - self.t_ps / 8) / (self.t_ps / 8) * 100.0

    # -- the detector and pump at one seed
    def spe_deck(self, seed, v):
        d = Drawn(self.cells, seed, self.e["avt"])
        pfd = d.copy("pfd", "Xpdm")
        cp = d.copy("cp", "Xcp", self.cp_params)
        bias = d.copy("bias", "Xbias")
        self.kinds.update(d.kinds)
        t = self.t_ps
        cpm = " ".join(f"{k}={v_}" for k, v_ in self.cp_params.items())
        t0 = 300.0 + 7.5 * t
        body = ""
        for c, off in (("0", 0.0), ("2", SPE_DT_PS)):
            body += f"""Vfb{c} fb{c} 0 pulse(0 {{vdd}} {300 + off}p 18.75p 18.75p {t / 2 - 18.75}p {t}p)
Xpd{c} ref fb{c} en up{c} dn{c} vddp 0 {pfd}
Cu{c} up{c} 0 {{1f*cscale}}
Cd{c} dn{c} 0 {{1f*cscale}}
Cn_up{c} up{c} 0 {{cnet}}
Cn_dn{c} dn{c} 0 {{cnet}}
Xcp{c} up{c} dn{c} 0 vc{c} vbp{c} vdd 0 {cp} {cpm}
Xb{c} vc{c} vbn{c} vbp{c} vdd 0 {bias}
Vc{c} vc{c} 0 dc {v:.6f}
Cn_vbn{c} vbn{c} 0 {{cnet}}
Cn_vbp{c} vbp{c} 0 {{cnet}}
"""
        return (self.e["header"] + "\n".join(d.text) + f"""
* the main detector into the pump, vctrl held, seed {seed}
Vdd vdd 0 {{vdd}}
Vddp vddp 0 pwl(0 0 50p {{vdd}})
Vref ref 0 pulse(0 {{vdd}} 300p 18.75p 18.75p {t / 2 - 18.75}p {t}p)
Ven en 0 pwl(0 0 150p 0 170p {{vdd}})
{body}
.options method=trap itl1=1000
.tran 0.25p {(t0 + 4 * t + 75) * 1e-12:.4e} 0 0.5p
.control
run
meas tran qa integ i(vc0) from={t0 * 1e-12:.4e} to={(t0 + 4 * t) * 1e-12:.4e}
meas tran qb integ i(vc2) from={t0 * 1e-12:.4e} to={(t0 + 4 * t) * 1e-12:.4e}
let a = qa*1e15/4
echo "q0_fc = $&a"
let a = qb*1e15/4
echo "q2_fc = $&a"
.endc
.end
""")

    def run_spe(self, seed, v):
        name = f"spe_s{seed}"
        try:
            res = measure.run_deck(self.folder, name, self.spe_deck(seed, v))
        except measure.Failed as error:
            raise BenchError(str(error))
        vals = res["values"]
        if "q0_fc" not in vals or "q2_fc" not in vals:
            raise BenchError(f"{name}: no q0_fc or q2_fc in {res['log']}")
        q0, q2 = vals["q0_fc"], vals["q2_fc"]
        # the source's current i(vcN) flows into vctrl's node as -i; the zero crossing of
        # the net charge in the offset does not depend on the sign
        if q2 == q0:
            raise BenchError(f"{name}: the charge does not move with the offset")
        self.cpu_spe[seed] = res["cpu_s"]
        return -q0 * SPE_DT_PS / (q2 - q0), q0, q2


class Done:
    """A finished call with the interface of a future (JOBS = 1)."""
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def inline(fn, *args):
    return Done(fn(*args))


def err_of(got, b):
    return float(b.spacing_err(got["at"]["t"]).max())


def stats(x):
    x = np.asarray(x, float)
    if len(x) == 0:
        return math.nan, math.nan, math.nan
    return float(np.max(x)), float(np.mean(x)), float(np.std(x, ddof=1)) if len(x) > 1 else 0.0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--compare", type=int, default=0,
                    help="seeds 1..N: the two-read interpolation against a full servo")
    args = ap.parse_args()
    try:
        e = env()
        b = Bench(e)
        t = b.t_ps
        seeds = args.compare or e["seeds"]
        print(f"# bench mismatch at {e['corner']}: fin {e['fin_ghz']} GHz (T {t:g} ps), "
              f"avt {e['avt']:g} V m, seeds 1..{seeds}, line band ports {8 * b.bits} "
              f"({b.bits} bits a cell), L_START {b.l_start} (rtl/dotap_ctrl.sv)")
        print(f"l_start = {b.l_start}")
        # seed 0: the servo at L_START and one code either way (they give the per-code
        # shift of the lock vctrl and of the line's delay), then the same band walk as the
        # seeds' and the servo at its lock code and one code either way
        l0, vdd = b.l_start, e["vdd"]
        srv = {}
        r0, g0, _ = b.servo(0, l0, 0.50 * vdd, 0.60 * vdd)
        b.gain0 = g0
        srv[l0] = (r0, g0)
        for c in (l0 - 1, l0 + 1):
            at, gain, _ = b.servo(0, c, r0["v"], r0["v"] + 0.01 * vdd)
            srv[c] = (at, gain)
        b.dvdc = (srv[l0 + 1][0]["v"] - srv[l0 - 1][0]["v"]) / 2
        b.ddc = -g0 * b.dvdc
        print(f"# seed 0: lock vctrl {b.dvdc * 1e3:.2f} mV a code about L_START "
              f"({b.dvdc / vdd:.4f} vdd), line {b.ddc:.2f} ps a code at a fixed vctrl")
        v00 = r0["v"] / vdd
        side0 = 1 if v00 > WINDOW[1] else -1 if v00 < WINDOW[0] else 0
        lock0, limit0, edge0 = l0, False, {}
        if side0:
            lock0, limit0 = b.lock_search(0, side0, edge0)
        for off in (0, -1, 1):
            c = lock0 + off
            if c in srv or not 0 <= c <= b.top:
                continue
            near = min(srv, key=lambda k: abs(k - c))
            va = srv[near][0]["v"] + (c - near) * b.dvdc
            if c in edge0:
                at, gain, _ = b.servo(0, c, None, va, reads=[edge0[c]])
            else:
                at, gain, _ = b.servo(0, c, va, va + 0.01 * vdd)
            srv[c] = (at, gain)
        state = {c: {"v": at["v"], "gain": gain} for c, (at, gain) in srv.items()}
        nom = {}
        for c in sorted(srv):
            at, gain = srv[c]
            print(f"# seed 0 (no mismatch) code {c}: vctrl {at['v']:.5f} V "
                  f"({at['v'] / vdd:.4f} vdd), gain {gain:.1f} ps/V, spacings % off T/8 "
                  + " ".join(f"{x:+.2f}" for x in (np.diff(at['t']) - t / 8) / (t / 8) * 100))
        print(f"# seed 0: vctrl at L_START {v00:.4f} vdd; lock code {lock0} "
              f"({lock0 - l0:+d} from L_START" + (", at a band limit" if limit0 else "") + ")")
        print(f"lock_code_nom = {lock0}")
        for key, off in KEYS.items():
            if lock0 + off in srv:
                nom[key] = b.spacing_err(srv[lock0 + off][0]["t"])
                print(f"tap_err_nom_pct_{key} = {nom[key].max():.4f}")
        kinds = dict(b.kinds)
        # JOBS decks at a time: the detector decks beside the line's (JOBS >= 2), or each in
        # its turn after its seed's line decks (JOBS = 1)
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=JOBS - 1) if JOBS > 1 else None
        submit = pool.submit if pool else inline
        spe_jobs = {}
        if not args.compare:
            spe_jobs[0] = submit(b.run_spe, 0, srv[lock0][0]["v"])
        worst = {k: [] for k in KEYS}
        vlock, vstart, locks, cmp_rows = [], [], [], []
        unreached, beyond = [], []
        for seed in range(1, seeds + 1):
            lock, limit, got, v0, res, nreads = b.seed_lock(seed, state)
            locks.append((seed, lock, limit))
            vstart.append((seed, v0))
            if got["c0"] is not None:
                v_spe = got["c0"]["at"]["v"]
            else:   # no lock point at the lock code (a band limit): the end nearest T
                v_spe = vdd if lock <= l0 else VMIN_FRAC * vdd
                print(f"# seed {seed}: the detector deck at vctrl {v_spe:.4f} V (no lock point "
                      f"at its lock code {lock}, a band limit)")
            if not args.compare:
                spe_jobs[seed] = submit(b.run_spe, seed, v_spe)
            for c, r in res.items():
                if r is not None:
                    state[c] = {"v": r["at"]["v"], "gain": r["gain"]}
            for key, off in KEYS.items():
                code = lock + off
                if key not in got:
                    beyond.append((seed, code))
                    continue
                if got[key] is None:
                    unreached.append((seed, code))
                    continue
                err = b.spacing_err(got[key]["at"]["t"])
                worst[key].append(float(err.max()))
                if args.compare:
                    ref, _, sr = b.servo(seed, code, None, None,
                                         reads=[got[key]["a"], got[key]["b"]])
                    es = b.spacing_err(ref["t"])
                    cmp_rows.append((seed, key, float(np.max(np.abs(err - es))),
                                     float(err.max() - es.max()), len(sr) - 2,
                                     float(got[key]["w"])))
                    print(f"# compare seed {seed} code {code}: interpolated worst "
                          f"{err.max():.3f} %, servo {es.max():.3f} % ({len(sr) - 2} more reads, "
                          f"{ref['d']:.3f} ps), largest spacing difference "
                          f"{np.max(np.abs(err - es)):.3f} points, w {got[key]['w']:.3f}, reads' span "
                          f"{abs(got[key]['b']['d'] - got[key]['a']['d']):.2f} ps")
            if got["c0"] is not None:
                vlock.append((seed, got["c0"]["at"]["v"] / vdd))
            print(f"# seed {seed}: lock code {lock} ({lock - l0:+d} from L_START"
                  + (", AT A BAND LIMIT" if limit else "") + "); worst spacing error " + ", ".join(
                f"code {lock + KEYS[k]} " + ("beyond the band codes" if k not in got else
                                             f"{err_of(got[k], b):.2f} %" if got[k] else
                                             "T not reached")
                for k in KEYS)
                + (f"; vctrl at the lock code {got['c0']['at']['v']:.5f} V "
                   f"({got['c0']['at']['v'] / vdd:.4f} vdd)" if got["c0"] else "")
                + (f"; vctrl at L_START {v0 / vdd:.4f} vdd" if v0 is not None
                   else "; no lock point at L_START")
                + f"; {nreads} reads, line CPU {b.cpu_line[seed]:.2f} s", flush=True)
        results = {s: f.result() for s, f in sorted(spe_jobs.items())}
        if pool:
            pool.shutdown()
        kinds.update(b.kinds)
        print("# device kinds drawn (nfin, L nm: count, sigma mV): " + "; ".join(
            f"{k[0]}, {k[1]}: {n}, {e['avt'] / math.sqrt(k[0] * LEN_UNIT * k[1] * 1e-9) * 1e3:.2f}"
            for k, n in sorted(kinds.items())))
        if args.compare:
            print(f"interp_err_max_pts = {max(r[2] for r in cmp_rows):.4f}")
            print(f"interp_worst_diff_max_pts = {max(abs(r[3]) for r in cmp_rows):.4f}")
        else:
            for s in range(1, seeds + 1):
                e_ps, q0, q2 = results[s]
                print(f"# seed {s}: static phase error {e_ps:+.3f} ps (q0 {q0:+.5f} fC, "
                      f"q2 {q2:+.5f} fC); detector deck CPU {b.cpu_spe[s]:.2f} s; seed CPU "
                      f"{b.cpu_line[s] + b.cpu_spe[s]:.2f} s")
            # a figure stands only over every seed: a code with a seed whose line no vctrl
            # holds at T prints its figures as comments (its rows then have no value and fail)
            short = {k for k in KEYS
                     if any(c == lk + KEYS[k] for (s_, c) in unreached
                            for (s2, lk, _) in locks if s2 == s_)}
            def put(name, value, whole):
                print(f"{name} = {value:.4f}" if whole else
                      f"# {name} over the seeds that reached T: {value:.4f} (not a figure: "
                      "a seed is left out)")
            allw = worst["c0"] + worst["cm1"] + worst["cp1"]
            mx, mean, sd = stats(worst["c0"])
            put("tap_err_pct", max(allw), not short)
            put("tap_err_mean_pct", mean, "c0" not in short)
            put("tap_err_sigma_pct", sd, "c0" not in short)
            for key in KEYS:
                mx, mean, sd = stats(worst[key])
                put(f"tap_err_pct_{key}", mx, key not in short)
                put(f"tap_err_mean_pct_{key}", mean, key not in short)
                put(f"tap_err_sigma_pct_{key}", sd, key not in short)
            _, vm, vs = stats([v for _, v in vlock])
            put("vlock_mean_frac", vm, "c0" not in short)
            put("vlock_sigma_frac", vs, "c0" not in short)
            out = [s_ for s_, v in vlock if not WINDOW[0] <= v <= WINDOW[1]]
            print(f"# seeds whose vctrl at their lock code lies outside the control window "
                  f"{WINDOW[0]:.2f} .. {WINDOW[1]:.2f} vdd: {' '.join(map(str, out)) or 'none'}")
            print(f"vlock_outside = {len(out)}")
            codes = [lk for _, lk, _ in locks]
            print(f"lock_code_min = {min(codes)}")
            print(f"lock_code_max = {max(codes)}")
            print(f"lock_stepped = {sum(1 for c in codes if c != l0)}")
            print(f"lock_steps_max = {max(abs(c - l0) for c in codes)}")
            print(f"lock_at_limit = {sum(1 for *_, lim in locks if lim)}")
            print("# seeds a lock code: " + ", ".join(
                f"{c}: {codes.count(c)}" for c in sorted(set(codes))))
            print("# seeds at a band limit: " + (" ".join(
                str(s_) for s_, _, lim in locks if lim) or "none"))
            have0 = [v for _, v in vstart if v is not None]
            _, vm0, vs0 = stats([v / vdd for v in have0])
            put("vlock_start_mean_frac", vm0, len(have0) == len(vstart))
            put("vlock_start_sigma_frac", vs0, len(have0) == len(vstart))
            out0 = [s_ for s_, v in vstart
                    if v is None or not WINDOW[0] <= v / vdd <= WINDOW[1]]
            print(f"# seeds whose vctrl at L_START lies outside the window (or has no lock "
                  f"point there): {' '.join(map(str, out0)) or 'none'}")
            print(f"vlock_start_outside = {len(out0)}")
            spe = [results[s][0] for s in range(1, seeds + 1)]
            print(f"spe_mm_ps = {max(abs(x) for x in spe):.4f}")
            print(f"spe_mm_mean_ps = {float(np.mean(spe)):.4f}")
            print(f"spe_mm_sigma_ps = {float(np.std(spe, ddof=1)) if len(spe) > 1 else 0.0:.4f}")
            print(f"spe_nom_ps = {results[0][0]:.4f}")
            print(f"unreached = {len(unreached)}")
            print(f"beyond_limit = {len(beyond)}")
            if beyond:
                print("# judged codes beyond the band codes, not judged (seed, code): "
                      + " ".join(f"({s_}, {c})" for s_, c in beyond))
        line_cpu = sum(v for s, v in b.cpu_line.items())
        spe_cpu = sum(b.cpu_spe.values())
        print(f"# decks' CPU: line {line_cpu:.1f} s (seed 0 {b.cpu_line.get(0, 0.0):.1f} s), "
              f"detector {spe_cpu:.1f} s")
        if unreached:
            print(f"# {len(unreached)} seed and code pairs where no vctrl in {VMIN_FRAC:.2f} .. "
                  "1.00 vdd holds p8 - p0 at T (seed, code): "
                  + " ".join(f"({s_}, {c})" for s_, c in unreached)
                  + "; the figures of their codes stand as comments above, so the rows that "
                  "read them have no value and fail")
        cpu()
    except (BenchError, OSError) as error:
        cpu()
        sys.exit(f"bench mismatch: {error}")


def cpu(done=[]):
    if done:
        return
    done.append(1)
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime:.2f}", flush=True)


if __name__ == "__main__":
    main()
