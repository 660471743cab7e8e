"""The logic bench's cocotb test: the controller (by its ports only) in closed loop with the
analog part of model/core.py, one case after another in one simulation (rst_n low at the
start of each). Each case's result is one JSON line in $LOGIC_OUT: name, failures (the
reasons), and its figures. The monitors of model/tb_loop.Session (sel one tap a cycle,
band a decode and one cell a step while locked, cp_rst implies not locked, locked and lol
never together, no X or Z after the release) and those of BenchSession below run through
every case; each violation is a failure of the case, with its cycle and time.
Configuration: $LOGIC_CFG (params: {name: file}, cases, out, stop_on_fail); a case's
"params" names its parameter set ("tt" by default).

BenchSession's monitors (issue 13, part 7), from the release on:
  window   `locked` implies |D - T| within the lock window: the model's error at the
           detector (every input edge's D - T, against win.tau_w_lag_ps and tau_w_lead_ps,
           the window as the flags see it) may lie beyond the window, with `locked` high,
           for at most the stated count: ceil(B / SHARE_WT) samples (LSHARE; B = 4 *
           SHARE_DEPTH: every sample is then bad) plus the synchronisers' latency
           (LATENCY cycles) and BLANK for each band step in between; while CTRL.force_band
           is set (losses not acted on) LOSS_CNT or HARM_CNT in its place, the larger.
  state    `locked` implies STATE = S_LOCKED (read through the STATE register each cycle).
  tracking while `locked` stays high sel moves only by tap tracking steps (unless a tap
           write, FTAP or CTRL's force_tap and tap_rule, asks for another tap): one tap a
           step (mod 8), none with CTRL.ttrk_dis or tap_rule set, at least TRK_CNT + BLANK
           edges after the last move of sel or the band (the entry to S_LOCKED counts as a
           move on the edge before), each on TRK_CNT successive samples of late and over
           that ask for it (late = over = 0 for +1, late = over = 1 for -1) and, where none
           of them was forced, with the model's return edge beyond theta_lo (+1) or theta_hi
           (-1) within TRK_SLACK, and `locked` high on the step's edge
           (BenchSession.track_monitor). In the cases with neither a
           ramp of the tree nor forced samples of late and over, no tracking step undoes the
           one before with the band unmoved in between (the window's hysteresis).
  lol      `lol` falls only on the edge that takes a CTRL write with clr_lol, or with rst_n.
"""
import json
import math
import os
import random
import time
import traceback

import cocotb
from cocotb.triggers import Timer

from model import core
from model.tb_loop import Session
import regmap as R

LIMIT = 15.0  # ps, |D - T| for "locked" (the model rows' limit)
LATENCY = 3   # cycles: a flag's sample (falling edge), the synchroniser's second flop, locked's flop
WIN_SLACK = 0.5  # ps beyond the window's thresholds before an edge counts as out of it
TRK_SLACK = 2.0  # ps: a return edge this close to theta_lo or theta_hi may read either way


def _rtl_param(name):
    """A parameter's default as rtl/dotap_ctrl.sv (the product's) declares it."""
    import re
    from pathlib import Path
    text = (Path(core.__file__).resolve().parents[1] / "rtl" / "dotap_ctrl.sv").read_text()
    m = re.search(r"parameter\s+int\s+%s\s*=\s*(\d+)" % name, text)
    if not m:
        raise RuntimeError("rtl/dotap_ctrl.sv declares no parameter %s" % name)
    return int(m.group(1))


# The tap search's start on a settled loop (rtl/README.md, "Tap search"): SRCH_IN successive
# in-window lock-detector samples after the settle count, SRCH_CAP edges at most.
SRCH_IN, SRCH_CAP = _rtl_param("SRCH_IN"), _rtl_param("SRCH_CAP")
# ------------------------------------------------------------------ helpers
def analog(params, c, **kw):
    rng = random.Random(c["seed"])
    fin = float(kw.pop("fin", c.get("fin", c.get("f0", 4.0))))
    per = 1000.0 / fin
    a = core.Analog(params, fin=fin, tree_ps=float(kw.pop("tree_ps", c.get("tree_ps", 200.0))),
                    scale=float(kw.pop("scale", c.get("scale", 1.0))),
                    temp=kw.pop("temp", c.get("temp")), t0=100.0 + rng.random() * per,
                    k0=rng.randint(4, 11), **kw)
    return a


def band_word(code):
    """The controller's band word of code L (its band[39:0]: eight cells of R.BAND_BITS)."""
    return core.band_word(code, R.BAND_BITS)


def cell_at(a, b, v, temp):
    return a._cell(b, temp)(v)


def line_at(a, word, v, temp):
    """(t_in, cells[8]) for a band word at vctrl v (the analog part's own tables)."""
    bands = core.cell_bands(word, a.bits)
    cells = [cell_at(a, b, v, temp) for b in bands]
    g = a._tin(bands[0], temp)
    t_in = g(v) if g is not None else a._tin_const * a.scale
    return t_in, cells


def v_mid(p):
    return 0.5 * (float(p["vwin"]["v_hi"]) + float(p["vwin"]["v_lo"]))


def temp_of(p, c):
    return float(c["temp"]) if c.get("temp") is not None else float(p.get("temp", 25.0))


def unscaled(params, c, temp):
    a = core.Analog(params, fin=4.0, scale=1.0, temp=temp)
    a._check_temp(0.0)
    return a


def tree_for_tap(a, word, v, temp, per, tap, theta, t_path):
    """A tree delay in [100, 100 + T) that puts the return edge through `tap` in the middle
    of the tap rule's interval [theta, theta + T/8)."""
    t_in, cells = line_at(a, word, v, temp)
    off = t_in + sum(cells[:tap]) + t_path
    tree = (theta + per / 16.0 - off) % per
    while tree < 100.0:
        tree += per
    return tree


def chosen_tap(r):
    """The tap that the search chose: sel on the edge where locked first rose (locked rises on
    the edge that puts sel on the chosen tap, or later; tap tracking steps only after it), or
    the last sel when locked never rose."""
    for j, x in enumerate(r["locked"]):
        if x:
            return r["sel"][j]
    return r["sel"][-1]


def _ceil_div(a, b):
    return -(-a // b)


class BenchSession(Session):
    """Session with the bench's own monitors (the module's docstring), flags forced at given
    edges (force_neg: the falling edge of cycle m, where the window flags, lag and hdet are
    sampled; force_pos: the rising edge of cycle m, where late is sampled; each {m: {flag:
    value}}, value -1 for the inverse of the analog part's level) and the state of every
    cycle (rec["state"], from the STATE register)."""

    def __init__(self, dut, analog, **kw):
        super().__init__(dut, analog, **kw)
        self.force_neg = {}
        self.force_pos = {}
        self.rec["state"] = []
        self.rec["tset"] = []       # TSET and CTRL as the monitors follow them, after each edge
        self.rec["ctrl"] = []
        self.rec["flags_pos"] = []  # the flags as the rising edge of each cycle samples them
        self.rec["t_neg"] = []      # the time of each cycle's falling edge (the analog part's)
        self.releases = []          # the times at which rst_n rose
        analog.edge_log = []
        self.lag_thr = analog.tau_lag_w + WIN_SLACK
        self.lead_thr = analog.tau_lead_w + WIN_SLACK
        self.regs_reset()
        self.out_run = 0          # cycles in a row locked with every edge beyond the window
        self.out_allow = 0
        self.out_from = None
        self.tap_free_until = -1  # sel may move while locked up to this cycle (a tap write)
        self.m_logic = None       # the logic's first active edge after the last release
        self.last_move = None     # the last edge that moved sel or the band, or entered S_LOCKED
        self.trk_steps = []       # tap tracking steps: (edge, +1 or -1)
        self.forced_pos = set()   # rising edges whose samples of late or over were forced

    def regs_reset(self):
        """The registers that the monitors follow, at their reset values."""
        self.reg = {a: R.RESET[a] for a in (R.CTRL, R.FTAP, R.TSET, R.TTRK, R.TLIM, R.TLOCK, R.LSHARE)}

    def _note_write(self, m, addr, data):
        """A write taken on edge m."""
        if self.m_logic is None or m < self.m_logic or not self.rst:
            return  # writes in the logic's reset are ignored
        if addr == R.CTRL:
            old = self.reg[R.CTRL]
            self.reg[R.CTRL] = R.written(R.CTRL, data, old)
            if (old ^ self.reg[R.CTRL]) & (R.FORCE_TAP | R.TAP_RULE):
                self.tap_free_until = m + 8
        elif addr in self.reg:
            if addr == R.FTAP:
                self.tap_free_until = m + 8
            self.reg[addr] = R.written(addr, data)

    def track_monitor(self, m, prev, t_ns):
        """Tap tracking (docs/registers.md, "Tap tracking"): with locked high before edge m, a
        move of sel on edge m (not the walk after a tap write, nor with force_tap) is a
        tracking step: one tap (mod 8), with ttrk_dis, force_tap and tap_rule clear; at least
        TRK_CNT + BLANK edges after the last move of sel or of the band (TRK_CNT + BLANK - 1
        after the entry to S_LOCKED); on TRK_CNT successive samples of late and over that ask
        for it (late = 0 and over = 0 for +1, over = 1 and late = 1 for -1: the samples of the
        rising edges m - TRK_CNT .. m - 1, which the logic sees on the next edge each); and
        locked stays high on that edge."""
        r = self.rec
        band, sel, _, _, locked, _ = self.out
        trk, blank = R.trk_cnt(self.reg[R.FTAP]), self.reg[R.TTRK] & 15
        ctrl = self.reg[R.CTRL]
        stepped = sel != prev[1]
        st = r["state"]
        # (a loss or a restart steps sel back to 0 from the edge that leaves S_LOCKED: not tracking)
        if prev[4] and stepped and m > self.tap_free_until and not ctrl & R.FORCE_TAP and st[-1] != R.S_RESET:
            d = 1 if (sel - prev[1]) % 8 == 1 else -1 if (sel - prev[1]) % 8 == 7 else 0
            self.trk_steps.append((m, d))
            what = "tracking: sel %d -> %d at %.1f ns" % (prev[1], sel, t_ns)
            if ctrl & (R.TTRK_DIS | R.TAP_RULE):
                self.viol.append((m, "%s with CTRL 0x%02X (ttrk_dis or tap_rule: no tracking)" % (what, ctrl)))
            if d == 0:
                self.viol.append((m, "%s: not one tap" % what))
            if not locked:
                self.viol.append((m, "%s: locked fell on the step" % what))
            if self.last_move is not None and m - self.last_move < trk + blank:
                self.viol.append((m, "%s: %d edges after the last move of sel or the band (at least TRK_CNT %d + "
                                     "BLANK %d)" % (what, m - self.last_move, trk, blank)))
            bits = lambda f: ((f >> core.LATE) & 1, (f >> core.OVER) & 1)
            want = (0, 0) if d == 1 else (1, 1)
            seen = [bits(f) for f in r["flags_pos"][max(0, m - trk):m]]
            if d and (len(seen) < trk or any(x != want for x in seen)):
                self.viol.append((m, "%s: the last %d samples of (late, over) %s do not ask for %+d (each %s)" % (
                    what, trk, seen, d, want)))
            # the return edge itself (the model's skew before each of those samples) beyond the
            # threshold on the side that the step answers, where no sample was forced
            if d and not self.forced_pos & set(range(m - trk, m)):
                th_lo, th_hi, _ = self.a.skew_thresholds(prev[0])
                xs = r["skew"][max(0, m - trk):m]
                far = [x for x in xs if (x > th_lo + TRK_SLACK if d == 1 else x < th_hi - TRK_SLACK)]
                if far:
                    self.viol.append((m, "%s: the return edge at %s ps before the step (theta_lo %.1f, theta_hi %.1f): "
                                         "not the side that a step of %+d answers" % (
                                             what, [round(x, 1) for x in xs], th_lo, th_hi, d)))
        # the moves that restart the counts: sel or the band moved, or the entry to S_LOCKED
        if stepped or band != prev[0]:
            self.last_move = m
        elif len(st) > 1 and st[-1] == R.S_LOCKED and st[-2] != R.S_LOCKED:
            self.last_move = m - 1

    def lock_bound(self):
        """Cycles that `locked` may stay high with the error beyond the window."""
        if self.reg[R.CTRL] & R.FORCE_BAND:
            n = max(self.reg[R.TLOCK] >> 4, self.reg[R.TLIM] >> 4)
        else:
            wt, depth = R.share(self.reg[R.LSHARE])
            n = _ceil_div(depth, wt)
        return n + LATENCY

    async def _half(self, te, late_edge, noise=True):
        """Session._half with the forced edges of force_neg and force_pos."""
        last = self._pop_before(te)
        glitch = []
        for i, p in (self.noise.items() if noise else ()):
            # late and over are sampled on the rising edge (core.RISING_FLAGS), the others on the
            # falling edge: each flag's glitches land where the controller samples it
            if (i in core.RISING_FLAGS) == late_edge and i not in self.prev_glitch[late_edge] and self.nrng.random() < p:
                glitch.append(i)
        force = {}
        if noise and not late_edge:
            for i in list(self.pulses):
                force[i] = 1
                self.pulses[i] -= 1
                if self.pulses[i] <= 0:
                    del self.pulses[i]
        if noise:
            extra = (self.force_pos if late_edge else self.force_neg).pop(self.m, None)
            if extra and late_edge:
                self.forced_pos.add(self.m)
            for i, v in (extra or {}).items():
                force[i] = (self.true[i] ^ 1) if v < 0 else v
            self.prev_glitch[late_edge] = set(glitch)
        t_at = None
        if last is not None:
            t_at = max(math.floor(last) + 1, self.now)
        if self.glitched:
            t_at = max(t_at or 0, self.now + self.rng.randint(20, 200))
        if glitch or force:
            tg = te - self.nrng.randint(20, 200)
            t_at = max(t_at or 0, tg, self.now)
        if t_at is not None:
            t_at = min(t_at, te - 1)
            await self._drive(t_at, glitch, force)
        self.glitched = bool(glitch or force)
        return bool(glitch)

    async def state_now(self):
        """STATE[2:0] after the last edge (None for X)."""
        d = self.dut
        try:
            parked = int(d.reg_addr.value) == R.STATE
        except ValueError:
            parked = False
        if not parked:
            d.reg_addr.value = R.STATE
            await Timer(1, unit="ps")
            self.now += 1
        try:
            return int(d.reg_rdata.value) & 7
        except ValueError:
            return None

    async def cycle(self):
        nq = len(self.write_q)
        head = self.write_q[0] if nq else None
        nr = len(self.rst_changes)
        pending = list(self.rst_changes)
        t_neg = self.a.clk_edges(self.m - 1)[1]
        prev = self.out
        await super().cycle()
        m = self.m - 1  # the edge just taken (its record's index)
        self.releases += [t - self.base for t, v in pending[:nr - len(self.rst_changes)] if v]
        self.rec["flags_pos"].append(sum(v << i for i, v in enumerate(self.cur)))
        self.rec["t_neg"].append(t_neg)
        rst_ev = len(self.rst_changes) < nr or not self.rst
        if rst_ev:
            self.regs_reset()
            self.m_logic = None
            if self.rst:
                self.m_logic = self.a.cycle_of(self.rec["t"][-1]) + 2
        if self.m_logic is None and self.rst and self.t_release is not None:
            self.m_logic = self.a.cycle_of(self.t_release) + 2
        taken = head if len(self.write_q) < nq else None
        if taken is not None:
            self._note_write(m, *taken)
        st = await self.state_now()
        self.rec["state"].append(st)
        self.rec["tset"].append(self.reg[R.TSET])
        self.rec["ctrl"].append(self.reg[R.CTRL])
        log = self.a.edge_log
        beyond = bool(log) and all(e > self.lag_thr or -e > self.lead_thr for _, e in log)
        log.clear()
        if not self.released:
            return
        band, sel, _, _, locked, lol = self.out
        t_ns = self.rec["t"][-1] / 1000.0
        # window: locked with every edge beyond the lock window, for at most lock_bound()
        if locked and beyond:
            if self.out_run == 0:
                self.out_allow = self.lock_bound()
                self.out_from = (m, t_ns)
            elif prev is not None and band != prev[0]:
                self.out_allow += self.reg[R.TTRK] & 15
            self.out_run += 1
            if self.out_run == self.out_allow + 1:
                self.viol.append((m, "window: locked with |D - T| beyond the lock window (-%.1f, +%.1f ps) for %d "
                                     "cycles from cycle %d (%.1f ns), at most %d" % (
                                         self.a.tau_lead_w, self.a.tau_lag_w, self.out_run, self.out_from[0],
                                         self.out_from[1], self.out_allow)))
        else:
            self.out_run = 0
        # state: locked implies S_LOCKED
        if locked and st != R.S_LOCKED:
            self.viol.append((m, "state: locked in state %s at %.1f ns" % (
                R.STATE_NAMES[st] if st is not None and st < 6 else st, t_ns)))
        # tracking: in lock sel moves only by tap tracking steps
        if prev is not None:
            self.track_monitor(m, prev, t_ns)
        # lol: falls only on clr_lol or reset
        if prev is not None and prev[5] and not lol:
            clr = taken is not None and taken[0] == R.CTRL and taken[1] & R.CLR_LOL
            if not (clr or rst_ev):
                self.viol.append((m, "lol: fell at %.1f ns with neither clr_lol nor reset" % t_ns))


class Case:
    def __init__(self, dut, params, c):
        self.dut, self.p, self.c = dut, params, c
        self.fail = []
        self.fig = {}

    def check(self, ok, text):
        if not ok:
            self.fail.append(text)
        return ok

    async def session(self, a, release_ns=None, noise=None):
        s = BenchSession(self.dut, a, seed=self.c["seed"], noise=noise, limit_ps=LIMIT)
        if self.c["kind"] not in ("force_band", "force_mid", "reg_read_write"):
            s.track_gap = (R.RESET[R.TTRK] >> 4) + (R.RESET[R.TTRK] & 15)  # DWELL + BLANK
        if self.c["kind"] not in ("reg_read_write", "timing"):
            s.lock_cnt = R.RESET[R.TLOCK] & 15
        await s.begin()
        rng = random.Random(self.c["seed"] + 1)
        t_rel = (4000.0 + rng.random() * 2000.0) if release_ns is None else release_ns * 1000.0
        s.release(t_rel)
        self.t_rel = t_rel
        self.s = s
        return s

    async def run_ns(self, s, ns, until=None):
        t_end = s.rec["t"][-1] + ns * 1000.0 if s.rec["t"] else ns * 1000.0
        n = max(1, s.a.cycle_of(t_end) - s.m)
        return await s.run(n, until)

    async def run_to_lock(self, s, max_ns, i0=0, hold_ns=100.0):
        """Run until the lock has held hold_ns (or max_ns); the lock's index or None."""
        per_cycle = 8.0 * s.a.period()
        hold = int(hold_ns * 1000.0 / per_cycle) + 1
        r = s.rec

        def held(_s):
            n = len(r["t"])
            if n < hold + i0:
                return False
            for j in range(n - hold, n):
                if not r["locked"][j] or r["err_max"][j] > LIMIT:
                    return False
            return True

        await self.run_ns(s, max_ns + hold_ns, until=held)
        return s.lock_index(i0, LIMIT)

    async def read(self, s, addr):
        v = await s.read(addr)
        if v is None:
            self.fail.append("reg_rdata X at 0x%X" % addr)
            return -1
        return v

    async def write(self, s, addr, data, cycles=1):
        s.write(addr, data)
        await s.run(cycles)

    async def wait_state(self, s, state, max_cycles):
        for _ in range(max_cycles):
            if ((await self.read(s, R.STATE)) & 7) == state:
                return True
            await s.run(1)
        return False

    def skew_ok(self, s, per, rule=0):
        """The return edge after the tap rule: in [theta_lo, theta_lo + the next cell's delay)
        (k - 1 with tap_rule: a cell earlier, and no tap tracking), with 3 ps of slack, the
        widest cell of the line bounding it; with tap tracking on, the tracking window
        [theta_lo, theta_hi) is held too. theta_lo and theta_hi: the model's skew decisions
        (late, over) at the line's present band and bias."""
        sk = s.rec["skew"][-1]
        a = s.a
        word = s.out[0]
        th_lo, th_hi, _ = a.skew_thresholds(word)
        cmax = max(a._cell(b, a._grid_temp)(a.ve) for b in core.cell_bands(word, a.bits))
        lo, hi = th_lo - 3.0, max(th_lo + cmax, th_hi) + 3.0
        if rule:
            lo, hi = th_lo - cmax - 3.0, th_lo + 3.0
        self.fig.update(skew_ps=round(sk, 2), theta_lo_ps=round(th_lo, 2), theta_hi_ps=round(th_hi, 2))
        return self.check(lo <= sk <= hi, "skew %.1f ps outside [%.1f, %.1f] (the tap rule%s)" % (
            sk, lo, hi, "" if rule else ", or the tracking window"))

    def scan_checks(self, s):
        """Each park scan's pick against the parked line's delays, within 1 % of ambiguity: a
        probe slower than the period (two reads of lag = 1) picks BAND_LONG when the scan is
        of the first acquisition after the release of rst_n (no restart or loss since) and
        vc_lo (and not vc_hi) was in one of the first three real samples after that release
        (rtl/README.md, "Park scan": the first falling-edge and rising-edge samples and the
        next one; `long_first3`), else BAND_FAST; a probe faster than the period picks PROBE.
        At the ambiguity's edge any of these and BAND_FAST (PROBE_READS reads without two
        agreeing) may come."""
        r = s.rec
        n = len(r["t"])
        i = 0
        a = s.a
        vp = float(self.p["park"]["v_park"])
        while i < n:
            if r["cp_rst"][i] and not r["pd_rst"][i] and i > 0 and r["t"][i] > s.t_release:
                j = i
                while j + 1 < n and r["cp_rst"][j + 1] and not r["pd_rst"][j + 1]:
                    j += 1
                if r["pair"][i - 1] != 1:
                    # entered from a detector paired with the wrong input edge (a harmonic
                    # lock): lag then compares other edges; recorded, not checked
                    self.fig.setdefault("scans_mispaired", 0)
                    self.fig["scans_mispaired"] += 1
                elif j + 1 < n and ((j + 2 < n and r["cp_rst"][j + 1] and r["pd_rst"][j + 1]
                                     and not r["cp_rst"][j + 2]) or not r["cp_rst"][j + 1]):
                    # released through S_REL (a band pick, the detector reset) or straight from
                    # the park (a PROBE pick, rtl/README.md "Park scan"): the band at the release
                    pick = r["code"][j + 1]
                    per = r["per"][i]
                    long_p = self.first_acquisition(s, i) and self.long_first3(s, i)
                    band = R.BAND_LONG if long_p else R.BAND_FAST
                    d = a.line_delay(band_word(R.PROBE), vp)
                    if d > per * 1.01:
                        ok = {band}
                    elif d > per * 0.99:
                        ok = {band, R.BAND_FAST, R.PROBE}
                    else:
                        ok = {R.PROBE}
                    self.fig.setdefault("scan_picks", []).append(pick)
                    self.fig.setdefault("scan_long", []).append(int(long_p))
                    self.check(pick in ok, "the scan entered on cycle %d picked code %d, the parked delays give %s "
                               "(D_park(%d) %.1f ps, T %.1f ps; %s)" % (
                                   i, pick, sorted(ok), R.PROBE, d, per,
                                   "vc_lo in the first three samples of the first acquisition: BAND_LONG"
                                   if long_p else "no vc_lo in the first three samples, or not the first "
                                   "acquisition: BAND_FAST"))
                i = j + 1
            i += 1

    @staticmethod
    def release_before(s, i):
        """The last release of rst_n before cycle i's rising edge (the analog part's time)."""
        t = s.rec["t"][i]
        rel = [tr for tr in s.releases if tr < t]
        return rel[-1] if rel else None

    def first_acquisition(self, s, i):
        """No restart or loss (state S_RESET) between the last release of rst_n and edge i."""
        r = s.rec
        t_r = self.release_before(s, i)
        return all(r["state"][q] != R.S_RESET for q in range(i) if r["t"][q] > t_r)

    def long_first3(self, s, i):
        """vc_lo and not vc_hi in one of the first three samples (falling or rising edges of
        clk_lg, in time order) after the last release of rst_n before edge i."""
        r = s.rec
        t_r = self.release_before(s, i)
        samples = []
        for q in range(i):
            if r["t_neg"][q] > t_r:
                samples.append((r["t_neg"][q], r["flags"][q]))
            if r["t"][q] > t_r:
                samples.append((r["t"][q], r["flags_pos"][q]))
        samples.sort()
        lo = lambda f: (f >> core.VC_LO) & 1 and not (f >> core.VC_HI) & 1
        return any(lo(f) for _, f in samples[:3])

    @staticmethod
    def in_count(r, q):
        """The lock detector's count of successive in-window samples on edge q: the
        falling-edge samples of lag_w and lead_w (rec["flags"][q], the one edge q acts on),
        counted back to the last out-of-window sample or to the count's clearing (the park or
        the detector reset on before edge q or before edge q - 1)."""
        n = 0
        while q >= 2 and n < 15:
            if any(r["cp_rst"][j] or r["pd_rst"][j] for j in (q - 1, q - 2)):
                break
            f = r["flags"][q]
            if (f >> core.LAG_W) & 1 or (f >> core.LEAD_W) & 1:
                break
            n += 1
            q -= 1
        return n

    def srch_due(self, r, x0):
        """The tap search's entry from the edge x0 on which its settle count is done in
        S_ACQ: the first edge from x0 on with SRCH_IN successive in-window samples, x0 +
        SRCH_CAP at the latest."""
        for q in range(x0, min(x0 + SRCH_CAP, len(r["t"]))):
            if self.in_count(r, q) >= SRCH_IN:
                return q
        return x0 + SRCH_CAP

    def tap_dues(self, s):
        """(edge of the event, the edge S_TAP is due, what) after each park scan and +ACQ_STEP
        step (+32, a step of 8 on the band code of six bits):
        after a scan entered on edge E and picked on edge P, the settle count is done on
        max(E + SCAN_SETTLE - 1, P) after a PROBE pick (released on P), max(E + SCAN_SETTLE
        - 1, P + 1) after a band pick (S_REL on P); after a +ACQ_STEP step on edge q, on q +
        SCAN_SETTLE; from there the search waits for the settled loop (srch_due; a release
        edge never has it, so from a release the wait starts on the edge after)."""
        r = s.rec
        n = len(r["t"])
        st, code = r["state"], r["code"]
        due = []
        for i in range(1, n):
            if r["t"][i] <= s.t_release or st[i - 1] is None or st[i] is None:
                continue
            ss = r["tset"][i] >> 4
            if st[i] == R.S_SCAN and st[i - 1] != R.S_SCAN:
                e = i
                pk = first_index(r, e, lambda q: st[q] != R.S_SCAN)
                if pk is None:
                    continue
                if st[pk] == R.S_REL:
                    x0 = max(e + ss - 1, pk + 1)
                    due.append((pk, self.srch_due(r, x0 + 1 if x0 == pk + 1 else x0),
                                "the scan entered on edge %d, a band pick on %d" % (e, pk)))
                elif not r["cp_rst"][pk] and st[pk] in (R.S_TAP, R.S_ACQ):
                    x0 = max(e + ss - 1, pk)
                    due.append((pk, self.srch_due(r, x0 + 1 if x0 == pk else x0),
                                "the scan entered on edge %d, PROBE picked on %d" % (e, pk)))
            elif (code[i] == min(code[i - 1] + R.ACQ_STEP, R.L_MAX) and code[i] != code[i - 1]
                  and st[i] == R.S_ACQ and not r["cp_rst"][i]
                  and st[i - 1] in (R.S_ACQ, R.S_TAP, R.S_LOCKED)):
                due.append((i, self.srch_due(r, i + ss), "a +%d step on edge %d" % (R.ACQ_STEP, i)))
        return due

    def settle_checks(self, s):
        """The tap search's entry edge after a park scan and after a +ACQ_STEP step (rtl/README.md,
        "Timing" and "Tap search"; docs/registers.md, TSET): tap_dues. Judged where nothing
        else moves the band, resets or forces the tap before that edge."""
        r = s.rec
        n = len(r["t"])
        st, code = r["state"], r["code"]
        due = self.tap_dues(s)
        for ev, x, what in due:
            if x >= n:
                continue
            quiet = all(code[q] == code[ev] and st[q] != R.S_RESET and not r["ctrl"][q] & R.FORCE_TAP
                        for q in range(ev, x + 1)) and not any(r["cp_rst"][q] for q in range(ev + 1, x + 1))
            if not quiet:
                continue
            got = first_index(r, ev, lambda q: st[q] == R.S_TAP)
            self.fig.setdefault("tap_entries", []).append(None if got is None else got - ev)
            self.check(got == x, "%s: the tap search entered on edge %s, due on edge %d (SCAN_SETTLE %d, then "
                       "SRCH_IN %d in-window samples, SRCH_CAP %d)" % (what, got, x, r["tset"][ev] >> 4, SRCH_IN, SRCH_CAP))

    def end_figs(self, s):
        self.scan_checks(s)
        self.settle_checks(s)
        r = s.rec
        self.fig.update(code=r["code"][-1], sel=r["sel"][-1], cycles=s.m)
        if s.trk_steps:
            self.fig["trk_steps"] = self.fig.get("trk_steps", 0) + len(s.trk_steps)
        if self.c["kind"] not in ("track", "trk_pattern"):
            # no ramp of the tree, no forced late or over: no step undoes the one before, unless
            # the band moved in between (a band step moves every tap by a share of a cell)
            code = r["code"]
            back = [(m0, m1) for (m0, d0), (m1, d1) in zip(s.trk_steps, s.trk_steps[1:])
                    if d0 == -d1 and all(code[j] == code[m0] for j in range(m0, m1))]
            if back:
                self.fail.append("tracking: the step on cycle %d undid the one on cycle %d (%d such pairs; the "
                                 "window's hysteresis)" % (back[0][1], back[0][0], len(back)))
        for m, t in s.viol[:5]:
            self.fail.append("monitor %s at cycle %d" % (t, m))
        if len(s.viol) > 5:
            self.fail.append("monitor: %d more" % (len(s.viol) - 5))

    def lock_checks(self, s, il, t_from, max_ns, what="lock"):
        if not self.check(il is not None, "%s: no lock within %g ns (locked=%d lol=%d err=%.1f ps code=%d)" % (
                what, max_ns, s.rec["locked"][-1], s.rec["lol"][-1], s.rec["err"][-1], s.rec["code"][-1])):
            return False
        t = (s.time_of(il) - t_from) / 1000.0
        self.fig[what + "_ns"] = round(t, 2)
        self.check(t <= max_ns, "%s after %.1f ns > %g ns" % (what, t, max_ns))
        self.check(not any(s.rec["lol"][il:]), "lol after lock")
        return True


# ------------------------------------------------------------------ the cases
async def k_start(k):
    c, p = k.c, k.p
    if c.get("t_over_park0"):
        # the period just above the parked delay of the scan's probe
        temp = temp_of(p, c)
        a0 = unscaled(p, c, temp)
        d = a0.line_delay(band_word(R.PROBE), float(p["park"]["v_park"]), temp)
        c = dict(c, scale=(1000.0 / c["fin"]) / (c["t_over_park0"] * d))
        k.c = c
        k.fig["scale"] = round(c["scale"], 4)
    a = analog(p, c)
    s = await k.session(a)
    il = await k.run_to_lock(s, c["max_lock_ns"] + 200.0 if c["max_lock_ns"] < 1000 else c["max_lock_ns"])
    if k.lock_checks(s, il, s.t_release, c["max_lock_ns"]):
        k.skew_ok(s, a.period())
        await tap_regs(k, s)
    k.end_figs(s)


async def k_start_code(k):
    c, p = k.c, k.p
    temp = temp_of(p, c)
    per = 1000.0 / c["fin"]
    word = band_word(c["code"])
    a0 = unscaled(p, c, temp)
    vm = v_mid(p)
    scale = per / a0.line_delay(word, vm, temp)
    a1 = core.Analog(p, fin=c["fin"], scale=scale, temp=temp)
    a1._check_temp(0.0)
    tree = tree_for_tap(a1, word, vm, temp, per, c["tap"], a1.skew_thresholds(word, vm, vm, temp)[0],
                        float(p["path"]["t_mux_obuf_ps"]))
    a = analog(p, c, scale=scale, tree_ps=tree, temp=temp)
    k.fig.update(scale=round(scale, 4), tree_ps=round(tree, 1))
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 3 - s.m)
    s.write(R.LSTART, c["code"])
    s.write(R.CTRL, R.RESTART | R.CLR_LOL)
    await s.run(2)
    i0 = len(s.rec["t"])
    t_rs = s.rec["t"][-1]
    il = await k.run_to_lock(s, 300.0, i0=i0)
    if k.lock_checks(s, il, t_rs, 300.0):
        k.skew_ok(s, per)
        k.check(s.rec["code"][-1] == c["code"], "locked at code %d, not %d (the period is in its window)" % (
            s.rec["code"][-1], c["code"]))
    k.end_figs(s)


def solve_v(a, word, target, temp, v_top):
    """The control voltage in [0, v_top] at which the line's delay is target (bisection;
    None when even 0 V is faster)."""
    f = lambda v: a.line_delay(word, v, temp) - target
    lo, hi = 0.0, v_top
    if f(lo) < 0:
        return None
    for _ in range(40):
        m = 0.5 * (lo + hi)
        if f(m) > 0:
            lo = m
        else:
            hi = m
    return 0.5 * (lo + hi)


async def k_harmonic(k):
    c, p = k.c, k.p
    temp = float(p.get("temp", 25.0))
    per = 1000.0 / c["fin"]
    a0 = unscaled(p, c, temp)
    word = band_word(R.RESET[R.LSTART])
    v0 = solve_v(a0, word, 2.0 * per, temp, float(p["park"]["v_park"]))
    scale = 1.0
    if v0 is None:
        v0 = 0.0
        scale = 2.0 * per / a0.line_delay(word, 0.0, temp)
    a = analog(p, c, scale=scale, v0=v0, temp=temp)
    k.fig.update(v0=round(v0, 4), scale=round(scale, 3))
    # rst_n rises 20 ps after time 0: the park has not moved vctrl yet
    s = await k.session(a, release_ns=0.02)
    await s.run(6)
    k.fig["d_start_periods"] = round(s.rec["d"][2] / per, 3)
    il = await k.run_to_lock(s, 1500.0)
    if k.lock_checks(s, il, s.t_release, 1500.0):
        k.check(abs(s.rec["d"][-1] / per - 1.0) < 0.05, "line at %.2f periods" % (s.rec["d"][-1] / per))
        k.skew_ok(s, per)
    k.end_figs(s)


async def k_step(k):
    c, p = k.c, k.p
    a = analog(p, c, fin=c["f0"])
    s = await k.session(a)
    il = await k.run_to_lock(s, 600.0)
    k.check(il is not None, "no lock before the step")
    t_step = s.rec["t"][-1] + 20000.0 + random.Random(c["seed"]).random() * 8.0 * a.period()
    a.sched.freq_step(t_step, 1000.0 / c["f1"], c["phase"])
    await k.run_ns(s, 5.0)
    i0 = s.index_after(t_step)
    il = await k.run_to_lock(s, 1000.0, i0=i0, hold_ns=150.0)
    if k.lock_checks(s, il, t_step, 1000.0, what="lock_after_step"):
        k.skew_ok(s, 1000.0 / c["f1"])
    k.end_figs(s)


async def k_drift(k):
    """A temperature ramp with the lock point near the window's edge that the ramp drives it
    across (reached at the ramp's middle temperature): drift tracking steps the band, one
    cell a step, and the loop stays locked. With no such edge (the line's temperature
    coefficient points inward at both edges) the ramp must leave the band alone. The
    start code is set by L_START and a restart."""
    c, p = k.c, k.p
    per = 1000.0 / c["fin"]
    t0, t1 = c["temp0"], c["temp1"]
    # the lock point reaches the window's edge at the ramp's middle temperature (or at the
    # share of the ramp given by "cross")
    tm = t0 + c.get("cross", 0.5) * (t1 - t0)
    # L_START at 4.0 GHz; at 2.0 GHz code 96 (every cell in sub-band 12: band 3 of the line of
    # three bits, the code 24 of the band code of six bits)
    code = R.L_START if c["fin"] == 4.0 else 96
    word = band_word(code)
    a0 = unscaled(p, c, t0)
    vh, vl = float(p["vwin"]["v_hi"]), float(p["vwin"]["v_lo"])
    # at the fast end a line slower at the end of the ramp moves vctrl up, out of the window;
    # at the slow end a faster one moves it down
    out_hi = a0.line_delay(word, vh, t1) > a0.line_delay(word, vh, t0)
    out_lo = a0.line_delay(word, vl, t1) < a0.line_delay(word, vl, t0)
    if c.get("edge") == "lo":
        # the slow end's edge (a ramp that steps the band up), whatever the fast end does
        out_hi = False
        k.check(out_lo, "the line at the window's slow end is not faster at %g C than at %g C: no edge to cross" % (t1, t0))
    forced = out_hi or out_lo
    v_edge = vh if out_hi else vl if out_lo else 0.5 * (vh + vl)
    scale = per / a0.line_delay(word, v_edge, tm if forced else t0)
    a = analog(p, c, scale=scale, temp=t0)
    k.fig.update(scale=round(scale, 4), edge="hi" if out_hi else "lo" if out_lo else "none")
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 3 - s.m)
    s.write(R.LSTART, code)
    s.write(R.CTRL, R.RESTART | R.CLR_LOL)
    await s.run(2)
    il = await k.run_to_lock(s, 1000.0, i0=len(s.rec["t"]))
    k.check(il is not None, "no lock before the ramp")
    if c.get("track_dis"):
        await k.write(s, R.CTRL, R.TRACK_DIS, 2)
    t_r0 = s.rec["t"][-1] + 10000.0
    a.temp_ramp = (t_r0, t_r0 + c["dur_us"] * 1e6, t0, t1)
    await k.run_ns(s, c["dur_us"] * 1000.0 + 300.0)
    i0 = s.index_after(t_r0)
    r = s.rec
    steps = sum(1 for j in range(i0 + 1, len(r["t"])) if r["code"][j] != r["code"][j - 1])
    peak = max(r["err_max"][i0:])
    unl = sum(1 for j in range(i0, len(r["t"])) if not r["locked"][j])
    k.fig.update(band_steps=steps, peak_err_ps=round(peak, 2), unlocked_cycles=unl)
    if c.get("track_dis") or not forced:
        k.check(steps == 0, "%d band steps (tracking off, or no edge to cross)" % steps)
    else:
        k.check(steps >= 1, "the ramp forced no band step")
        if c.get("edge") == "lo":
            k.check(r["code"][-1] > code, "the ramp at the slow end left code %d from %d (steps up expected)" % (
                r["code"][-1], code))
        k.check(peak <= 20.0, "peak |D - T| %.1f ps > 20 during the ramp" % peak)
        k.check(unl == 0, "%d cycles unlocked during the ramp" % unl)
        k.check(not any(r["lol"][i0:]), "lol during the ramp")
    k.end_figs(s)


async def k_noise(k):
    c, p = k.c, k.p
    a = analog(p, c)
    window = {core.VC_HI: c["rate"], core.VC_LO: c["rate"], core.LAG_W: c["rate"], core.LEAD_W: c["rate"]}
    if c["phase"] == "acq":
        paths = []
        for nz in (None, window):
            a = analog(p, c)
            s = await k.session(a, noise=nz)
            il = await k.run_to_lock(s, 1500.0)
            if k.lock_checks(s, il, s.t_release, 1500.0):
                k.skew_ok(s, a.period())
            codes = s.rec["code"][:il] if il is not None else s.rec["code"]
            paths.append(([x for j, x in enumerate(codes) if j == 0 or x != codes[j - 1]], s.rec["sel"][-1]))
            if nz is None:
                k.end_figs(s)
        k.fig["path"] = paths[1][0]
        k.check(paths[0] == paths[1], "single-sample glitches changed the path: %s, without them %s" % (
            paths[1], paths[0]))
    else:
        s = await k.session(a)
        il = await k.run_to_lock(s, 600.0)
        k.check(il is not None, "no lock before the noise")
        n_loss = await k.read(s, R.LOSSN)
        code, sel = s.rec["code"][-1], s.rec["sel"][-1]
        i0 = len(s.rec["t"])
        window.update({core.HDET: c["rate"], core.LAG: c["rate"]})
        if c.get("skew"):
            # tap tracking's flags too: their glitches land on rising edges (core.RISING_FLAGS)
            window.update({core.LATE: c["rate"], core.OVER: c["rate"]})
        s.noise = window
        r = s.rec
        # the specification's loss rules over the samples that the glitches make: a loss
        # when they say so (a share of bad samples above 1/(SHARE_WT+1) is one), else the
        # lock holds with band and sel
        wt, depth = R.share(s.reg[R.LSHARE])
        due = [None]

        def stop(s_):
            j, rules, peak = loss_ref_rec(s_, i0, wt, depth, s_.reg[R.TLOCK] >> 4, s_.reg[R.TLIM] >> 4)
            due[0] = (j, rules, peak)
            return j is not None and len(s_.rec["t"]) > j + LATENCY
        await k.run_ns(s, 2000.0, until=stop)
        j, rules, peak = loss_ref_rec(s, i0, wt, depth, s.reg[R.TLOCK] >> 4, s.reg[R.TLIM] >> 4)
        bad = sum(1 for x in r["flags"][i0:] if sample_bad(x))
        if c.get("skew"):
            # the rising-edge samples (the ones the controller takes of late and over) that
            # read over = 1 or late = 0: in lock inside the window each is a glitch
            pos = r["flags_pos"][i0:]
            n_over = sum(1 for f in pos if (f >> core.OVER) & 1)
            n_late = sum(1 for f in pos if not (f >> core.LATE) & 1)
            k.fig.update(over_glitches=n_over, late_glitches=n_late)
            k.check(n_over > 0 and n_late > 0, "no glitch of over (%d) or late (%d) on a rising-edge sample" % (
                n_over, n_late))
        k.fig.update(bad_share=round(bad / max(1, len(r["flags"]) - i0), 3), peak_b=peak,
                     loss_due=None if j is None else j - i0)
        if j is not None:
            fell = first_index(r, i0, lambda q: not r["locked"][q])
            k.fig["fell"] = None if fell is None else fell - i0
            # at the earliest on the edge after the sample's falling edge (a detector that
            # reads the first synchroniser flop), at the latest LATENCY edges on
            k.check(fell is not None and j <= fell <= j + LATENCY,
                    "%s; the loss (%s, a bad share of %.3f) is due on the sample of cycle %d of the glitches" % (
                        "locked still high %d cycles into the glitches" % (len(r["t"]) - i0) if fell is None else
                        "locked fell at cycle %d of the glitches" % (fell - i0), "+".join(rules),
                        k.fig["bad_share"], j - i0))
        elif peak > depth - 2 * wt:
            # within two bad samples of a loss: a sample more or less at the lock's entry
            # or a synchroniser's stage decides it; recorded, not judged
            k.fig["near_loss"] = 1
        else:
            k.check(all(r["locked"][i0:]), "locked fell under single-sample glitches (the rules' bucket peaked at "
                    "%d of %d)" % (peak, depth))
            k.check(all(x == code for x in r["code"][i0:]), "the band moved under single-sample glitches")
            k.check(all(x == sel for x in r["sel"][i0:]), "sel moved under single-sample glitches")
            k.check(not any(r["lol"][i0:]), "lol under glitches")
            k.check((await k.read(s, R.LOSSN)) == n_loss, "a loss counted under glitches")
    k.end_figs(s)


def sample_bad(f):
    """A falling-edge sample of the flags (Session's rec["flags"]) that the loss rules count
    bad: out of the window, or in it with hdet = 0."""
    out = (f >> core.LAG_W) & 1 or (f >> core.LEAD_W) & 1
    return bool(out or not (f >> core.HDET) & 1)


def loss_ref_rec(s, i0, wt, depth, loss_cnt, harm_cnt):
    """The specification's loss rules over a session's record from cycle i0 on: the sample
    taken on the falling edge of cycle j counts when the state is S_LOCKED after edge j - 1
    or after edge j (a detector acts on it on edge j from the first synchroniser flop, or on
    edge j + 1 from the second); b = 0 on entering S_LOCKED. Returns (j of the sample that is
    a loss or None, the rules that fire, the bucket's peak)."""
    r = s.rec
    b = oc = hc = peak = 0
    for j in range(i0, len(r["t"])):
        now_l = r["state"][j] == R.S_LOCKED
        prev_l = j > 0 and r["state"][j - 1] == R.S_LOCKED
        if not now_l and not prev_l:
            b = oc = hc = 0
            continue
        if now_l and not prev_l:
            b = oc = hc = 0
        f = r["flags"][j]
        out = (f >> core.LAG_W) & 1 or (f >> core.LEAD_W) & 1
        harm = not out and not (f >> core.HDET) & 1
        b = min(b + wt, depth) if (out or harm) else max(b - 1, 0)
        oc = oc + 1 if out else 0
        hc = hc + 1 if harm else 0
        peak = max(peak, b)
        rules = tuple(n for n, hit in (("share", b >= depth), ("run", oc >= loss_cnt), ("harm", hc >= harm_cnt)) if hit)
        if rules:
            return j, rules, peak
    return None, (), peak


def reg_addrs(c, regs):
    """The case's registers (c["addrs"]), or every one of regs but LSHARE (its own cases)."""
    return c["addrs"] if "addrs" in c else [addr for addr in regs if addr != R.LSHARE]


async def k_reg_reset_values(k):
    a = analog(k.p, k.c)
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 4 - s.m)
    for addr in reg_addrs(k.c, R.RESET):
        val = R.RESET[addr]
        v = await k.read(s, addr)
        k.check(v == val, "0x%X reads 0x%02X after reset, not 0x%02X" % (addr, v, val))
    il = await k.run_to_lock(s, 100.0)
    k.check(il is not None, "no lock")
    k.end_figs(s)


async def k_reg_read_write(k):
    a = analog(k.p, k.c)
    s = await k.session(a)
    il = await k.run_to_lock(s, 100.0)
    rng = random.Random(k.c["seed"])
    pats = [0x00, 0xFF, 0x55, 0xAA, 0x0F, 0xF0, 0x38, 0x39, 0x3F, 0x41] + [rng.randrange(256) for _ in range(6)]
    for addr in reg_addrs(k.c, R.RW_MASK):
        for d in pats:
            if addr == R.CTRL:
                d &= R.MODE_BITS & ~(R.FORCE_BAND)  # the pulses and a forced band are other cases
            await k.write(s, addr, d)
            v = await k.read(s, addr)
            k.check(v == R.written(addr, d), "0x%X: wrote 0x%02X, reads 0x%02X (expected 0x%02X)" % (
                addr, d, v, R.written(addr, d)))
        await k.write(s, addr, R.RESET[addr])
    k.end_figs(s)


async def k_reg_reserved(k):
    a = analog(k.p, k.c)
    s = await k.session(a)
    il = await k.run_to_lock(s, 100.0)
    k.check(il is not None, "no lock")
    before = {addr: await k.read(s, addr) for addr in R.RW_MASK}
    rng = random.Random(k.c["seed"])
    # writes to the read-only addresses (LDET's w1c bits are the loss cases'): nothing changes
    for addr in (R.STATUS, R.STATE, R.BAND, R.TAP, R.LATEV, R.LOSSN):
        for d in (0xFF, 0x00, rng.randrange(256), rng.randrange(256)):
            await k.write(s, addr, d)
    after = {addr: await k.read(s, addr) for addr in R.RW_MASK}
    for addr in R.RW_MASK:
        k.check(before[addr] == after[addr], "0x%X changed 0x%02X -> 0x%02X" % (addr, before[addr], after[addr]))
    # the reserved addresses 0x11 .. 0x1F (reg_addr of five bits): they read 0 before and
    # after writes, and the writes change no register
    for addr in R.RESERVED:
        v = await k.read(s, addr)
        k.check(v == 0, "reserved 0x%02X reads 0x%02X, not 0" % (addr, v))
        for d in (0xFF, rng.randrange(256)):
            await k.write(s, addr, d)
        v = await k.read(s, addr)
        k.check(v == 0, "reserved 0x%02X reads 0x%02X after a write, not 0" % (addr, v))
    after = {addr: await k.read(s, addr) for addr in R.RW_MASK}
    for addr in R.RW_MASK:
        k.check(before[addr] == after[addr], "0x%X changed 0x%02X -> 0x%02X after writes to the reserved "
                "addresses" % (addr, before[addr], after[addr]))
    i0 = len(s.rec["t"])
    await k.run_ns(s, 100.0)
    k.check(all(s.rec["locked"][i0 - 20:]), "locked fell")
    k.end_figs(s)


async def k_reg_write_in_reset(k):
    a = analog(k.p, k.c)
    s = await k.session(a, release_ns=40.0)
    m1 = a.cycle_of(k.t_rel)  # edge 1 after the release
    vals = {R.FTAP: 5, R.FBAND: 9, R.TTRK: 0x26, R.TLIM: 0x2A, R.TSET: 0x57, R.TLOCK: 0x33}
    # writes while rst_n is low
    await s.run(2)
    for addr, d in vals.items():
        s.write(addr, d)
    await s.run(len(vals))
    k.check(s.m < m1, "the case's writes ran past the release")
    await s.run(m1 - s.m)
    # writes on edges 1 and 2 (the logic's reset synchroniser): lost; edge 3: taken
    s.write(R.FTAP, 6)
    s.write(R.FBAND, 10)
    s.write(R.TLOCK, 0x55)
    await s.run(4)
    for addr in vals:
        v = await k.read(s, addr)
        exp = 0x55 if addr == R.TLOCK else R.RESET[addr]
        k.check(v == exp, "0x%X reads 0x%02X after writes in reset, expected 0x%02X" % (addr, v, exp))
    # assert rst_n again later: the registers return to their reset values
    await k.write(s, R.FTAP, 3, 2)
    t = s.rec["t"][-1] + 1234.0
    s.assert_reset(t, 3000.0)
    await k.run_ns(s, 6.0)
    s.write(R.FTAP, 7)  # while in reset
    await k.run_ns(s, 40.0)
    v = await k.read(s, R.FTAP)
    k.check(v == R.RESET[R.FTAP], "FTAP reads 0x%02X after a reset, not 0x%02X" % (v, R.RESET[R.FTAP]))
    k.end_figs(s)


async def k_reg_status(k):
    a = analog(k.p, k.c)
    s = await k.session(a)
    seen = 0
    for _ in range(60):
        await s.run(1)
        if s.m < a.cycle_of(k.t_rel) + 3:
            continue
        st = await k.read(s, R.STATUS)
        stt = await k.read(s, R.STATE)
        bd = await k.read(s, R.BAND)
        r = s.rec
        k.check((st & 1) == r["locked"][-1] and ((st >> 1) & 1) == r["lol"][-1],
                "STATUS 0x%02X against locked %d lol %d" % (st, r["locked"][-1], r["lol"][-1]))
        k.check(((stt >> 4) & 7) == r["sel"][-1], "STATE.sel %d against sel %d" % ((stt >> 4) & 7, r["sel"][-1]))
        k.check(bd == r["code"][-1], "BAND %d against the band port's code %d" % (bd, r["code"][-1]))
        # the synchronised inputs: the samples of the last falling edge
        f = r["flags"][-1]
        ld = await k.read(s, R.LDET)
        bit = lambda i: (f >> i) & 1
        k.check(((st >> 5) & 7) == bit(core.LAG) | bit(core.VC_HI) << 1 | bit(core.VC_LO) << 2,
                "STATUS[7:5] 0x%X against lag %d vc_hi %d vc_lo %d" % (st >> 5, bit(core.LAG), bit(core.VC_HI), bit(core.VC_LO)))
        k.check(((ld >> 4) & 7) == bit(core.HDET) | bit(core.LAG_W) << 1 | bit(core.LEAD_W) << 2,
                "LDET[6:4] 0x%X against hdet %d lag_w %d lead_w %d" % (ld >> 4, bit(core.HDET), bit(core.LAG_W), bit(core.LEAD_W)))
        seen |= (st >> 5) & 7
        if k.fail:
            break
    k.check(seen == 7, "lag, vc_hi and vc_lo were not each seen high (0x%X)" % seen)
    k.check(((await k.read(s, R.STATUS)) >> 3) & 1 == 1, "STATUS.scanned 0 after a scan")
    k.end_figs(s)


async def k_restart(k):
    c, p = k.c, k.p
    target = R.STATE_NAMES.index(c["state"])
    a = analog(p, c)
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 3 - s.m)  # the logic's first active edge
    if target == R.S_RESET:
        await k.run_to_lock(s, 200.0)
        await k.write(s, R.CTRL, R.RESTART)
    ok = await k.wait_state(s, target, 400)
    if not k.check(ok, "never in %s" % c["state"]):
        k.end_figs(s)
        return
    s.write(R.CTRL, R.RESTART)
    await s.run(1)
    st = (await k.read(s, R.STATE)) & 7
    k.check(st == R.S_RESET, "state %d after a restart in %s" % (st, c["state"]))
    k.check(s.rec["locked"][-1] == 0, "locked after a restart")
    i0 = len(s.rec["t"])
    t_rs = s.rec["t"][-1]
    max_ns = 150.0 if c["fin"] == 4.0 else 400.0
    il = await k.run_to_lock(s, max_ns, i0=i0)
    if k.lock_checks(s, il, t_rs, max_ns, what="relock"):
        k.skew_ok(s, a.period())
    k.end_figs(s)


async def k_clr_lol(k):
    c, p = k.c, k.p
    per = 1000.0 / c["fin"]
    temp = float(p.get("temp", 25.0))
    a0 = unscaled(p, c, temp)
    scale = 0.8 * per / a0.line_delay(band_word(R.L_MAX), float(p["vwin"]["v_lo"]), temp)
    a = analog(p, c, scale=scale)
    s = await k.session(a)
    await k.run_ns(s, 3000.0, until=lambda s_: s_.rec["lol"][-1] == 1)
    r = s.rec
    if not k.check(r["lol"][-1] == 1, "no lol with the period beyond the slowest code (code %d)" % r["code"][-1]):
        k.end_figs(s)
        return
    k.fig.update(lol_ns=round((r["t"][-1] - s.t_release) / 1000.0, 1), code_at_lol=r["code"][-1])
    await s.run(3)
    k.check(r["lol"][-1] == 1 and r["locked"][-1] == 0, "lol not sticky, or locked with lol")
    await k.write(s, R.CTRL, R.CLR_LOL)
    k.check(r["lol"][-1] == 0, "lol still 1 on the edge that takes clr_lol")
    await k.run_ns(s, 3000.0, until=lambda s_: s_.rec["lol"][-1] == 1)
    if k.check(r["lol"][-1] == 1, "lol not set again while the period stays out of range"):
        k.fig["lol_again_cycle"] = s.m
        await k.write(s, R.CTRL, R.CLR_LOL | R.RESTART)
        k.check(r["lol"][-1] == 0, "clr_lol with restart: lol still 1")
        st = (await k.read(s, R.STATE)) & 7
        k.check(st == R.S_RESET, "clr_lol with restart: state %d, not S_RESET" % st)
    k.end_figs(s)


async def k_force_band(k):
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    il = await k.run_to_lock(s, 300.0)
    k.check(il is not None, "no lock")
    await k.write(s, R.FBAND, c["code"])
    n_loss = await k.read(s, R.LOSSN)
    s.write(R.CTRL, R.FORCE_BAND)
    i0 = len(s.rec["t"])
    # the walk, one cell a cycle from the lock code, and 34 cycles after it (70 cycles on the
    # band code of six bits, whose longest walk in these cases was 36 cells)
    await s.run(abs(c["code"] - s.rec["code"][-1]) + 34)
    r = s.rec
    # the band is the user's: no loss is acted on while it is forced
    k.check((await k.read(s, R.LOSSN)) == n_loss, "a loss counted while the band was forced")
    k.check(not any(r["cp_rst"][i0:]), "a park (restart) while the band was forced")
    codes = r["code"][i0 - 1:]
    k.check(all(abs(x - y) <= 1 for x, y in zip(codes, codes[1:])), "the forced band walked by more than one cell a cycle")
    k.check(codes[-1] == c["code"], "code %d, forced %d" % (codes[-1], c["code"]))
    k.check((await k.read(s, R.BAND)) == c["code"], "BAND register against the forced code")
    await k.write(s, R.CTRL, 0)
    il = await k.run_to_lock(s, 1500.0, i0=len(r["t"]))
    k.check(il is not None, "no lock after the forced band is released")
    k.end_figs(s)


async def k_force_tap(k):
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    await k.run_to_lock(s, 200.0)
    sel0 = s.rec["sel"][-1]
    tgt = (sel0 + 4) % 8
    await k.write(s, R.FTAP, (R.RESET[R.FTAP] & 0xF0) | tgt)
    s.write(R.CTRL, R.FORCE_TAP)
    await s.run(8)
    k.check(s.rec["sel"][-1] == tgt, "sel %d, forced %d" % (s.rec["sel"][-1], tgt))
    k.end_figs(s)


async def k_tap_rule(k):
    c, p = k.c, k.p
    sels = []
    for rule in (0, 1):
        a = analog(p, c)
        s = await k.session(a)
        await s.run(a.cycle_of(k.t_rel) + 3 - s.m)
        if rule:
            s.write(R.CTRL, R.TAP_RULE)
        il = await k.run_to_lock(s, 300.0)
        if k.lock_checks(s, il, s.t_release, 300.0):
            k.skew_ok(s, a.period(), rule)
        sels.append(chosen_tap(s.rec))
        k.end_figs(s)
    k.check(sels[1] == (sels[0] - 1) % 8, "tap_rule: sel %d, without it %d" % (sels[1], sels[0]))


async def k_ldet(k):
    c, p = k.c, k.p
    a = analog(p, c, fin=2.0)
    s = await k.session(a)
    il = await k.run_to_lock(s, 600.0)
    k.check(il is not None, "no lock at 2.0 GHz")
    k.check((await k.read(s, R.LOSSN)) == 0 and ((await k.read(s, R.LDET)) & 3) == 0, "a loss before any")
    a.sched.freq_step(s.rec["t"][-1] + 5000.0, 250.0, 0.0)
    il = await k.run_to_lock(s, 1000.0, i0=len(s.rec["t"]))
    k.check(il is not None, "no lock after the 2 -> 4 GHz step")
    ld = await k.read(s, R.LDET)
    n = await k.read(s, R.LOSSN)
    k.fig.update(ldet=ld, lossn=n)
    k.check(ld & (R.LOSS_SEEN | R.HARM_SEEN) and n >= 1, "LDET 0x%02X LOSSN %d after a harmonic step" % (ld, n))
    await k.write(s, R.LDET, R.LOSS_SEEN)
    ld = await k.read(s, R.LDET)
    k.check((ld & 3) == R.HARM_SEEN, "LDET 0x%02X after clearing loss_seen alone" % ld)
    await k.write(s, R.LDET, R.HARM_SEEN)
    k.check(((await k.read(s, R.LDET)) & 3) == 0, "LDET's sticky bits not cleared by a write of 1")
    k.check((await k.read(s, R.LOSSN)) == 0, "LOSSN not cleared with loss_seen")
    k.end_figs(s)


async def k_vc_lo_pulse(k):
    """vc_lo forced high for n falling-edge samples in the tap search at 4.0 GHz: three
    start a park scan, two do not."""
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 5 - s.m)
    s.pulses[core.VC_LO] = c["n"]
    il = await k.run_to_lock(s, 300.0)
    r = s.rec
    scanned = any(r["cp_rst"][j] and not r["pd_rst"][j] for j in range(len(r["t"])) if r["t"][j] > k.t_rel)
    if c["n"] >= 3:
        k.check(scanned, "no park scan after %d samples of vc_lo" % c["n"])
    else:
        k.check(not scanned, "a park scan after %d samples of vc_lo" % c["n"])
        k.check(all(x == r["code"][0] for x in r["code"]), "the band moved after %d samples of vc_lo" % c["n"])
    k.lock_checks(s, il, s.t_release, 300.0)
    k.end_figs(s)


async def k_limit_lol(k):
    """Locked at code 0 with the line a little slower than the period even at vctrl = vdd
    (inside the lock window): vc_hi at the limit sets lol after LIMIT cycles, not at once."""
    c, p = k.c, k.p
    per = 1000.0 / c["fin"]
    temp = float(p.get("temp", 25.0))
    a0 = unscaled(p, c, temp)
    scale = per * (1.0 + c["over_ps"] / per) / a0.line_delay(band_word(0), float(p["vdd"]), temp)
    a = analog(p, c, scale=scale)
    k.fig["scale"] = round(scale, 4)
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 3 - s.m)
    s.write(R.LSTART, 0)
    s.write(R.CTRL, R.RESTART)
    await s.run(2)
    r = s.rec
    i0 = len(r["t"])
    await k.run_ns(s, 600.0, until=lambda s_: s_.rec["lol"][-1] == 1)
    lk = [j for j in range(i0, len(r["t"])) if r["locked"][j]]
    lo = [j for j in range(i0, len(r["t"])) if r["lol"][j]]
    if k.check(lk, "never locked at code 0 (err %.1f ps)" % r["err"][-1]) and k.check(lo, "no lol at the limit"):
        gap = lo[0] - lk[0]
        lim = R.RESET[R.TLIM] & 15
        k.fig.update(lock_to_lol_cycles=gap)
        k.check(gap >= lim, "lol %d cycles after lock at the limit, LIMIT is %d" % (gap, lim))
        k.check(r["code"][lo[0]] == 0, "lol at code %d" % r["code"][lo[0]])
    k.end_figs(s)


async def k_force_mid(k):
    """force_band cleared in the middle of a walk down: the detector re-arms, the loop locks."""
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    il = await k.run_to_lock(s, 600.0)
    k.check(il is not None, "no lock")
    await k.write(s, R.FBAND, c["code"])
    s.write(R.CTRL, R.FORCE_BAND)
    await s.run(c["walk"])
    k.fig["code_at_clear"] = s.rec["code"][-1]
    await k.write(s, R.CTRL, 0)
    i0 = len(s.rec["t"])
    il = await k.run_to_lock(s, 1500.0, i0=i0)
    k.lock_checks(s, il, s.rec["t"][i0 - 1], 1500.0, what="relock")
    k.end_figs(s)


async def k_timing(k):
    """A timing count written before a restart moves the relock by its change in cycles; where
    the relock has a park scan, by the change of the tap search's due entry (the settle count,
    then the wait for the settled loop: tap_dues), which the count's change moves less when
    the loop is still settling at the shorter count."""
    c, p = k.c, k.p
    got = []
    dues = []
    for write in (False, True):
        a = analog(p, c)
        s = await k.session(a)
        il = await k.run_to_lock(s, 600.0)
        k.check(il is not None, "no lock")
        if write:
            await k.write(s, c["reg"], c["value"])
        else:
            await s.run(1)
        await k.write(s, R.CTRL, R.RESTART)
        i0 = len(s.rec["t"])
        il = await k.run_to_lock(s, 600.0, i0=i0)
        if k.lock_checks(s, il, s.rec["t"][i0 - 1], 600.0, what="relock"):
            got.append(il - i0)
        d = [x - i0 for ev, x, _ in k.tap_dues(s) if ev >= i0]
        dues.append(d[-1] if d else None)
        k.end_figs(s)
    if len(got) == 2:
        k.fig["relock_cycles"] = got
        shift = c["shift"] if None in dues else dues[1] - dues[0]
        k.fig["expected_shift"] = shift
        k.check(abs(got[1] - got[0] - shift) <= 1, "relock %d cycles later with 0x%X = 0x%02X, expected %d" % (
            got[1] - got[0], c["reg"], c["value"], shift))


async def tap_regs(k, s):
    """TAP, STATUS.tap_none and LATEV after a search (no tap rule, no forced tap): k is the
    tap sel stands on; tap_none only when the visited taps were all alike (LATEV 0, or at
    least four taps late)."""
    tap = await k.read(s, R.TAP)
    st = await k.read(s, R.STATUS)
    lv = await k.read(s, R.LATEV)
    sel = s.rec["sel"][-1]
    k.check((tap & 7) == sel and ((tap >> 4) & 7) == (sel - 1) % 8, "TAP 0x%02X with sel %d" % (tap, sel))
    ones = bin(lv).count("1")
    if (st >> 2) & 1:
        k.check(lv == 0 or ones >= 4, "tap_none with LATEV 0x%02X (a change was seen)" % lv)


def settling(r, q):
    """After edge q the controller still acts on a filtered vc_lo as in the acquisition (the +ACQ_STEP
    step after a scan): S_ACQ or S_TAP, or S_LOCKED before locked has risen."""
    return r["state"][q] in (R.S_ACQ, R.S_TAP) or (r["state"][q] == R.S_LOCKED and not r["locked"][q])


def released_after_scan(r, t_rel):
    """True when cp_rst fell on the last edge recorded in r, after a park scan (cp_rst high with
    pd_rst low) since the release at t_rel: the loop's release after the scan."""
    if len(r["t"]) < 2 or not r["cp_rst"][-2] or r["cp_rst"][-1] or r["t"][-1] <= t_rel:
        return False
    return any(r["cp_rst"][q] and not r["pd_rst"][q] for q in range(len(r["t"])) if r["t"][q] > t_rel)


async def k_pulse_after_scan(k):
    """Flags forced high for n falling-edge samples in the settle after a park scan's
    release, at 2.0 GHz: one sample of vc_lo, or vc_lo with vc_hi, is not a filtered vc_lo
    and must not step the band by +ACQ_STEP. The release after the scan is either path of attempt
    3's scan (straight from the park after a PROBE pick, or after a cycle of S_REL after a
    band pick); the forced samples are acted on (the filter's edge, two edges after the
    second sample) while the controller still acquires (`settling`). A second run with the
    same seeds and two samples of vc_lo alone at the same edges, a filtered vc_lo, must step
    the band by +ACQ_STEP there: the scenario is reached."""
    c, p = k.c, k.p

    async def one(pulses):
        a = analog(p, c)
        s = await k.session(a)
        r = s.rec

        ok = await s.run(400, until=lambda s_: released_after_scan(r, k.t_rel))
        if not k.check(ok, "no park scan and release after it"):
            return s, None, None
        code = r["code"][-1]
        k.fig.setdefault("release_path", "S_REL" if r["pd_rst"][-2] else "park")
        await s.run(1)
        for f, n in pulses.items():
            s.pulses[getattr(core, f)] = n
        i_p = len(r["t"])  # the cycle whose falling edge takes the first forced sample
        await s.run(4)
        # samples of cycles i_p and i_p + 1 meet in the filter on edge i_p + 2 (the state after
        # edge i_p + 1 acts on them)
        k.check(settling(r, i_p + 1), "the forced samples came after the acquisition (state %s, locked %d, three "
                "edges after the release): not the settle after the scan" % (
                    R.STATE_NAMES[r["state"][i_p + 1]], r["locked"][i_p + 1]))
        return s, code, i_p

    # the control: two samples of vc_lo alone step the band by +ACQ_STEP on the filter's edge
    s, code, i_p = await one({"VC_LO": 2})
    if code is not None:
        r = s.rec
        k.fig["control_code"] = r["code"][i_p + 2]
        k.check(r["code"][i_p + 2] == code + R.ACQ_STEP, "the control (two samples of vc_lo alone) left code %d -> "
                "%d on the filter's edge, not +%d: the forced samples are not where a filtered vc_lo acts" % (
                    code, r["code"][i_p + 2], R.ACQ_STEP))
    k.end_figs(s)
    s, code, i_p = await one(c["pulses"])
    if code is None:
        k.end_figs(s)
        return
    r = s.rec
    il = await k.run_to_lock(s, 600.0, i0=i_p)
    k.lock_checks(s, il, r["t"][i_p - 1], 600.0)
    if il is not None:
        k.check(all(x == code for x in r["code"][i_p:il + 1]), "the band moved from %d (to %d) on %s" % (
            code, max(r["code"][i_p:il + 1]), c["pulses"]))
    k.end_figs(s)


async def k_acq_lo(k):
    """After a park scan's release at 2.0 GHz, lag_w forced on two falling-edge samples of
    every three so that locked cannot rise (win_ok needs LOCK_CNT samples in a row in the
    window) and no loss comes yet, and, once the tap
    search has ended (S_LOCKED, locked low), two samples of vc_lo alone: the acquisition goes
    on (rtl/README.md, "Park scan": until locked has risen a filtered vc_lo in S_LOCKED steps
    the band by +ACQ_STEP after a scan), on the filter's edge; then the loop locks."""
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    r = s.rec

    if not k.check(await s.run(400, until=lambda s_: released_after_scan(r, k.t_rel)),
                   "no park scan and release after it"):
        k.end_figs(s)
        return
    code = r["code"][-1]
    m0 = s.m
    # two samples out of the window and one in, repeated: never LOCK_CNT (3) in a row in the
    # window (win_ok low), never LOSS_CNT (8) out of it in a row, and the share bucket (+3 a
    # bad sample, -1 a good one) full only some 19 samples into S_LOCKED
    for j in range(40):
        s.force_neg[m0 + j] = {core.LAG_W: 0 if j % 3 == 2 else 1, core.LEAD_W: 0}
    ok = await s.run(30, until=lambda s_: s_.rec["state"][-1] == R.S_LOCKED)
    if not k.check(ok and not r["locked"][-1], "no S_LOCKED with locked low after the release (state %s, locked %d)"
                   % (R.STATE_NAMES[r["state"][-1]], r["locked"][-1])):
        k.end_figs(s)
        return
    i_p = s.m
    for j in (i_p, i_p + 1):
        s.force_neg[j] = {**s.force_neg[j], core.VC_LO: 1, core.VC_HI: 0}
    await s.run(3)
    k.check(r["state"][i_p + 1] == R.S_LOCKED and not r["locked"][i_p + 1],
            "the filter's edge not in S_LOCKED with locked low (state %s, locked %d)" % (
                R.STATE_NAMES[r["state"][i_p + 1]], r["locked"][i_p + 1]))
    k.fig.update(code_before=code, code_after=r["code"][i_p + 2])
    k.check(r["code"][i_p + 2] == code + R.ACQ_STEP, "two samples of vc_lo in S_LOCKED before locked rose left "
            "code %d -> %d on the filter's edge, not +%d" % (code, r["code"][i_p + 2], R.ACQ_STEP))
    for j in list(s.force_neg):
        del s.force_neg[j]
    il = await k.run_to_lock(s, 1000.0, i0=len(r["t"]))
    k.lock_checks(s, il, r["t"][i_p], 1000.0, what="relock")
    k.end_figs(s)


async def k_repeated_losses(k):
    """Frequency steps one after another, each a loss followed by a good lock: no lol (a lock
    ends a run of failed acquisitions)."""
    c, p = k.c, k.p
    a = analog(p, c, fin=2.0)
    s = await k.session(a)
    il = await k.run_to_lock(s, 600.0)
    k.check(il is not None, "no first lock")
    fs = [4.0, 2.0, 4.0, 2.0, 4.0]  # three 2 -> 4 GHz steps: three harmonic losses
    for f in fs:
        t = s.rec["t"][-1] + 5000.0
        a.sched.freq_step(t, 1000.0 / f, 0.21)
        await k.run_ns(s, 6.0)
        il = await k.run_to_lock(s, 1000.0, i0=s.index_after(t))
        if not k.lock_checks(s, il, t, 1000.0, what="lock_at_%gg" % f):
            break
    n = await k.read(s, R.LOSSN)
    k.fig["lossn"] = n
    k.check(n >= 3, "LOSSN %d after %d steps (each 2 -> 4 GHz step is a harmonic loss)" % (n, len(fs)))
    k.check(not any(s.rec["lol"]), "lol after losses that each ended in a good lock")
    k.end_figs(s)


async def k_lock_cnt(k):
    """LOCK_CNT written large before a restart: locked rises only after that many in-window
    samples taken since the release (the monitor), not on counts from before the restart."""
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    il = await k.run_to_lock(s, 300.0)
    k.check(il is not None, "no lock")
    await k.write(s, R.TLOCK, (R.RESET[R.TLOCK] & 0xF0) | c["lock_cnt"])
    s.lock_cnt = c["lock_cnt"]
    await k.write(s, R.CTRL, R.RESTART)
    i0 = len(s.rec["t"])
    il = await k.run_to_lock(s, 400.0, i0=i0)
    if k.lock_checks(s, il, s.rec["t"][i0 - 1], 400.0, what="relock"):
        k.fig["relock_cycles"] = il - i0
    k.end_figs(s)


# ------------------------------------------------------------------ issue 13's cases
# The window flags forced on a falling-edge sample: out of the window (lag_w), in it with
# hdet = 0 (a harmonic's reading), good (in the window, hdet = 1).
SAMPLE = {"o": {core.LAG_W: 1, core.LEAD_W: 0},
          "h": {core.LAG_W: 0, core.LEAD_W: 0, core.HDET: 0},
          "g": {core.LAG_W: 0, core.LEAD_W: 0, core.HDET: 1}}


def loss_ref(kinds, wt, depth, loss_cnt, harm_cnt):
    """The specification's loss rules in S_LOCKED over a run of samples ("o", "h", "g"),
    from b = 0 and empty runs: the share bucket (a bad sample adds SHARE_WT, saturating at
    B; a good one takes 1, floor 0; b reaching B is a loss), LOSS_CNT successive samples out
    of the window, HARM_CNT successive in-window samples with hdet = 0. Returns (index of
    the sample that is the loss, the rules that fire on it) or (None, ())."""
    b = oc = hc = 0
    for j, x in enumerate(kinds):
        b = min(b + wt, depth) if x in "oh" else max(b - 1, 0)
        oc = oc + 1 if x == "o" else 0
        hc = hc + 1 if x == "h" else 0
        rules = tuple(n for n, hit in (("share", b >= depth), ("run", oc >= loss_cnt), ("harm", hc >= harm_cnt)) if hit)
        if rules:
            return j, rules
    return None, ()


async def lock_first(k, c, max_ns=300.0, **kw):
    a = analog(k.p, c, **kw)
    s = await k.session(a)
    il = await k.run_to_lock(s, max_ns)
    k.check(il is not None, "no lock before the case's part")
    return a, s, il is not None


async def lock_then_write(k, c):
    """lock_first, then the registers of c["regs"] written (each two cycles apart): the
    preamble of the cases that force samples in lock. (a, None) when no lock came (the
    failure checked and the figures ended)."""
    a, s, ok = await lock_first(k, c)
    if not ok:
        k.end_figs(s)
        return a, None
    for addr, val in c.get("regs", {}).items():
        await k.write(s, int(addr), val, 2)
    return a, s


async def k_share(k):
    """Locked at 4.0 GHz, then the window flags of n successive falling-edge samples forced
    to a repeated pattern of bad and good samples (the registers of c["regs"] written
    first): `locked` falls on the sample that the specification's rules make a loss (within
    the synchronisers' latency) or holds through the pattern; loss_seen, LOSSN and
    share_seen follow."""
    c = k.c
    a, s = await lock_then_write(k, c)
    if s is None:
        return
    tlock = s.reg[R.TLOCK]
    wt, depth = R.share(s.reg[R.LSHARE])
    n = c["n"]
    pat = c["pattern"]
    kinds = [pat[j % len(pat)] for j in range(n)]
    j_loss, rules = loss_ref(kinds, wt, depth, tlock >> 4, s.reg[R.TLIM] >> 4)
    k.fig.update(expect=j_loss if j_loss is None else j_loss + 1, rules="+".join(rules) or "none")
    n_loss = await k.read(s, R.LOSSN)
    ld0 = await k.read(s, R.LDET)
    k.check(not ld0 & (R.LOSS_SEEN | R.SHARE_SEEN), "LDET 0x%02X before the pattern" % ld0)
    m0 = s.m + 1
    await s.run(1)
    for j, x in enumerate(kinds):
        s.force_neg[m0 + j] = SAMPLE[x]
    r = s.rec
    fell = None
    for _ in range(n + 2 * LATENCY):
        await s.run(1)
        if not r["locked"][-1]:
            fell = len(r["t"]) - 1
            s.force_neg.clear()   # the pattern ends with the loss (the re-acquisition is clean)
            break
    if j_loss is None:
        k.check(fell is None, "locked fell on sample %s of %d (pattern %s, SHARE_WT %d, B %d): the share %.3f is at "
                "most 1/(SHARE_WT+1) and no run rule fires" % (
                    None if fell is None else fell - m0 + 1, n, pat, wt, depth,
                    sum(x in "oh" for x in kinds) / n))
        k.check((await k.read(s, R.LOSSN)) == n_loss, "a loss counted under the pattern")
    else:
        lo, hi = m0 + j_loss, m0 + j_loss + LATENCY - 1
        if k.check(fell is not None, "locked still high %d samples after the loss due on sample %d (pattern %s, "
                   "SHARE_WT %d, B %d, LOSS_CNT %d)" % (n + 2 * LATENCY, j_loss + 1, pat, wt, depth, tlock >> 4)):
            k.fig["fell_sample"] = fell - m0 + 1
            if k.check(lo <= fell <= hi, "locked fell on sample %d, the loss is due on sample %d (%s; pattern %s, "
                       "SHARE_WT %d, B %d, LOSS_CNT %d, HARM_CNT %d; latency up to %d)" % (
                           fell - m0 + 1, j_loss + 1, "+".join(rules), pat, wt, depth, tlock >> 4,
                           s.reg[R.TLIM] >> 4, LATENCY - 1)):
                # the controller's stated timing (rtl/README.md, "Conventions": the lock detector
                # acts on edge n on the first synchroniser flop's sample, taken at n - 1/2)
                k.check(fell == lo, "locked fell %d edges after the edge that follows the sample of the loss (the "
                        "lock detector acts on the first flop's sample, half a cycle old)" % (fell - lo))
            await s.run(2)
            ld = await k.read(s, R.LDET)
            k.fig["ldet"] = ld
            k.check(ld & R.LOSS_SEEN and (await k.read(s, R.LOSSN)) == n_loss + 1,
                    "LDET 0x%02X, LOSSN: the loss not recorded once" % ld)
            want_share = "share" in rules
            if want_share and not set(rules) & {"run", "harm"}:
                k.check(ld & R.SHARE_SEEN, "LDET 0x%02X: share_seen not set by a loss by share" % ld)
            elif not want_share:
                k.check(not ld & R.SHARE_SEEN, "LDET 0x%02X: share_seen set by a loss of a run rule" % ld)
            k.check(bool(ld & R.HARM_SEEN) == (rules == ("harm",)), "LDET 0x%02X: harm_seen against the rules %s" % (
                ld, "+".join(rules)))
            if ld & R.SHARE_SEEN:
                await k.write(s, R.LDET, R.SHARE_SEEN)
                ld2 = await k.read(s, R.LDET)
                k.check(not ld2 & R.SHARE_SEEN and ld2 & R.LOSS_SEEN, "LDET 0x%02X after writing 1 to share_seen" % ld2)
            i0 = len(r["t"])
            il = await k.run_to_lock(s, 600.0, i0=i0)
            k.lock_checks(s, il, r["t"][i0 - 1], 600.0, what="relock")
    k.end_figs(s)


async def k_share_clear(k):
    """The share bucket starts from 0 in each S_LOCKED (rtl/README.md, "Loss by share": b = 0
    on entering S_LOCKED): locked at 4.0 GHz, every sample out of the window until the loss
    (the run rule; the bucket then holds LOSS_CNT * SHARE_WT), then, from the first sample
    of the re-acquisition's S_LOCKED, n_bad samples out of the window and good ones after:
    the specification's rules from b = 0 (loss_ref) give no loss, so none may come."""
    c = k.c
    a, s, ok = await lock_first(k, c)
    if not ok:
        k.end_figs(s)
        return
    r = s.rec
    m0 = s.m + 1
    for j in range(40):
        s.force_neg[m0 + j] = SAMPLE["o"]
    fell = await s.run(60, until=lambda s_: s_.rec["state"][-1] == R.S_RESET)
    s.force_neg.clear()
    if not k.check(fell, "no loss with every sample out of the window"):
        k.end_figs(s)
        return
    n_loss = await k.read(s, R.LOSSN)
    if not k.check(await s.run(200, until=lambda s_: s_.rec["state"][-1] == R.S_LOCKED),
                   "no S_LOCKED after the re-acquisition"):
        k.end_figs(s)
        return
    q = s.m  # the first falling-edge sample in S_LOCKED
    kinds = "o" * c["n_bad"] + "g" * 20
    for j, x in enumerate(kinds):
        s.force_neg[q + j] = SAMPLE[x]
    wt, depth = R.share(s.reg[R.LSHARE])
    j_loss, rules = loss_ref(kinds, wt, depth, s.reg[R.TLOCK] >> 4, s.reg[R.TLIM] >> 4)
    k.fig.update(expect=None if j_loss is None else j_loss + 1)
    i0 = len(r["t"])
    await s.run(len(kinds) + LATENCY)
    k.check(all(x != R.S_RESET for x in r["state"][i0:]), "a loss %d samples into the new S_LOCKED (%d bad from its "
            "first sample, SHARE_WT %d, B %d: from b = 0 no rule fires)" % (
                first_index(r, i0, lambda j: r["state"][j] == R.S_RESET) - i0 + 1
                if any(x == R.S_RESET for x in r["state"][i0:]) else 0, c["n_bad"], wt, depth))
    k.check((await k.read(s, R.LOSSN)) == n_loss, "LOSSN moved in the new S_LOCKED")
    k.end_figs(s)


async def k_force_tap_start(k):
    """force_tap written on the logic's first edge: the start-up enters S_LOCKED on the forced
    tap with the drift counts loaded (rtl/README.md, "Registers": every entry to S_LOCKED, the
    forced tap's too, loads the dwell and limit counts and clears the blanking); with vc_hi
    forced on every falling-edge sample from the write on (filtered on the entry's edge), the
    first drift step comes no sooner than DWELL edges after the entry."""
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 3 - s.m)
    # CTRL first: taken on the logic's first edge, in S_ACQ (FTAP after it: sel walks there)
    s.write(R.CTRL, R.FORCE_TAP)
    s.write(R.FTAP, (R.RESET[R.FTAP] & 0xF0) | c["tap"])
    # vc_hi from now on (not acted on before S_LOCKED): filtered already on the entry's edge
    for j in range(80):
        s.force_neg[s.m + j] = {core.VC_HI: 1, core.VC_LO: 0}
    r = s.rec
    ok = await s.run(100, until=lambda s_: s_.rec["state"][-1] == R.S_LOCKED)
    if not k.check(ok, "no S_LOCKED with force_tap"):
        k.end_figs(s)
        return
    e = len(r["t"]) - 1
    code = r["code"][e]
    k.check(r["state"][e - 1] == R.S_ACQ, "S_LOCKED entered from %s, not from S_ACQ (the forced tap's entry)" % (
        R.STATE_NAMES[r["state"][e - 1]]))
    await s.run(40)
    step = first_index(r, e + 1, lambda j: r["code"][j] != code)
    dwell = s.reg[R.TTRK] >> 4
    k.fig.update(entry=e, first_step=None if step is None else step - e, dwell=dwell)
    k.check(step is not None, "no drift step with vc_hi on every sample")
    if step is not None:
        k.check(step - e >= dwell, "the first drift step %d edges after the force_tap entry to S_LOCKED, DWELL %d "
                "asks for at least %d" % (step - e, dwell, dwell))
    k.end_figs(s)


async def k_retry_lol(k):
    """Locked at 4.0 GHz with RETRY written, then every sample out of the window: the loss
    re-acquires, and RETRY acquisitions in a row that end in a loss before locked rose set
    lol (LDET.lol_retry), with no more re-acquisitions; lol holds once the samples are
    clean again (sticky), and clr_lol clears it and locked comes back."""
    c = k.c
    a, s, ok = await lock_first(k, c)
    if not ok:
        k.end_figs(s)
        return
    retry = c["retry"]
    await k.write(s, R.RETRY, retry, 2)
    r = s.rec
    m0 = s.m + 1
    for j in range(4000):
        s.force_neg[m0 + j] = SAMPLE["o"]
    await s.run(1)
    await k.run_ns(s, 3000.0, until=lambda s_: s_.rec["lol"][-1] == 1)
    i0 = m0
    resets = sum(1 for j in range(i0, len(r["t"])) if r["cp_rst"][j] and r["pd_rst"][j] and not r["cp_rst"][j - 1])
    k.fig.update(reacquisitions=resets, lol_ns=round((r["t"][-1] - r["t"][i0]) / 1000.0, 1))
    if k.check(r["lol"][-1] == 1, "no lol within 3000 ns of every sample out of the window (RETRY %d, %d "
               "re-acquisitions)" % (retry, resets)):
        k.check(resets == retry, "lol after %d re-acquisitions, RETRY is %d (the first loss's re-acquisition, "
                "then RETRY - 1 more, each ending in a loss before lock)" % (resets, retry))
        ld = await k.read(s, R.LDET)
        k.check(ld & R.LOL_RETRY, "LDET 0x%02X: lol_retry not set" % ld)
        s.force_neg.clear()
        i1 = len(r["t"])
        await k.run_ns(s, 400.0)
        k.check(all(r["lol"][i1:]) and not any(r["locked"][i1:]), "lol not sticky once the samples are clean, or locked")
        k.check(not any(r["cp_rst"][i1:]), "a re-acquisition while lol is set")
        await k.write(s, R.CTRL, R.CLR_LOL)
        k.check(r["lol"][-1] == 0, "lol still 1 on the edge that takes clr_lol")
        ld = await k.read(s, R.LDET)
        k.check(not ld & R.LOL_RETRY, "LDET 0x%02X: lol_retry not cleared by clr_lol" % ld)
        i2 = len(r["t"])
        await k.run_ns(s, 200.0, until=lambda s_: s_.rec["locked"][-1] == 1)
        k.check(r["locked"][-1] == 1, "locked not back within 200 ns of clr_lol (the loop is locked)")
    k.end_figs(s)


async def k_far(k):
    """Far drift, the window comparator's flags forced: from lock at code `code` (L_START
    and a restart), a flag that asks for steps in one direction and never clears: the
    FAR_STEPS-th step is a loss (loss_seen, not harm_seen; the steps before it taken one
    cell each), going up, or down from above L_START; going down at or below L_START no loss
    (the walk goes to code 0 and lol follows at the limit). With clear samples between the
    steps (c["clear"]) the walk is tracking: no loss."""
    c, p = k.c, k.p
    per = 1000.0 / c["fin"]
    temp = temp_of(p, c)
    code = c["code"]
    word = band_word(code)
    a0 = unscaled(p, c, temp)
    scale = per / a0.line_delay(word, v_mid(p), temp)
    a = analog(p, c, scale=scale, temp=temp)
    k.fig["scale"] = round(scale, 4)
    s = await k.session(a)
    await s.run(a.cycle_of(k.t_rel) + 3 - s.m)
    s.write(R.LSTART, code)
    s.write(R.CTRL, R.RESTART | R.CLR_LOL)
    await s.run(2)
    il = await k.run_to_lock(s, 600.0, i0=len(s.rec["t"]))
    if not k.check(il is not None and s.rec["code"][-1] == code, "no lock at code %d (code %d)" % (code, s.rec["code"][-1])):
        k.end_figs(s)
        return
    # L_START back to its reset value: the far rule going down looks at the register
    await k.write(s, R.LSTART, R.RESET[R.LSTART], 2)
    up = c["dir"] == "up"
    ask = {core.VC_LO: 1, core.VC_HI: 0} if up else {core.VC_HI: 1, core.VC_LO: 0}
    clear = {core.VC_LO: 0, core.VC_HI: 0}
    n_loss = await k.read(s, R.LOSSN)
    r = s.rec
    m0 = s.m + 1
    for j in range(3000):
        s.force_neg[m0 + j] = ask
    await s.run(1)
    i0 = len(r["t"]) - 1
    steps = 0
    far_steps = _rtl_param("FAR_STEPS")   # rtl/dotap_ctrl.sv's default (16 since the far-drift count was re-derived)
    blank = R.RESET[R.TTRK] & 15
    for _ in range(1500):
        await s.run(1)
        if r["cp_rst"][-1]:
            break  # a loss (the re-acquisition's park)
        if r["code"][-1] != r["code"][-2]:
            steps += 1
            if c.get("clear"):
                # two clear samples after the blanking, then the flag again
                m = s.m
                for j in range(blank + 2):
                    s.force_neg[m + j] = clear
            if c.get("clear") and steps >= c["clear"]:
                break
        if r["lol"][-1]:
            break
    s.force_neg.clear()
    ld = await k.read(s, R.LDET)
    nl = await k.read(s, R.LOSSN)
    lost = r["cp_rst"][-1] == 1
    k.fig.update(steps=steps, code_end=r["code"][-1], lossn=nl - n_loss, ldet=ld)
    if c.get("clear"):
        k.check(not lost and nl == n_loss, "a loss after %d tracking steps with clear samples between them" % steps)
        k.check(steps == c["clear"], "%d steps, %d asked" % (steps, c["clear"]))
        k.check(all(r["locked"][i0:]), "locked fell during the tracking steps")
    elif up or code > R.RESET[R.LSTART]:
        if k.check(lost, "no loss in %d steps %s with the flag never clear (FAR_STEPS %d)" % (
                steps, c["dir"], far_steps)):
            k.check(steps == far_steps - 1, "the far-drift loss after %d steps, FAR_STEPS is %d (the %d-th step is "
                    "the loss)" % (steps, far_steps, far_steps))
            k.check(ld & R.LOSS_SEEN and not ld & R.HARM_SEEN and nl == n_loss + 1,
                    "LDET 0x%02X LOSSN +%d after a far-drift loss" % (ld, nl - n_loss))
    else:
        k.check(not lost and nl == n_loss, "a loss walking down from code %d, at or below L_START" % code)
        k.check(r["code"][-1] == 0 and r["lol"][-1] == 1, "the walk down ended at code %d lol %d (code 0 and lol "
                "at the limit)" % (r["code"][-1], r["lol"][-1]))
    k.end_figs(s)


def first_index(r, i0, pred):
    for j in range(i0, len(r["t"])):
        if pred(j):
            return j
    return None


async def k_glitch(k):
    """A single-sample glitch on lag during a park scan (flag "lag": each falling-edge
    sample from the probe's first read on, one a run) or on late during a tap search (flag
    "late": each rising-edge sample that the search reads) must not change the pick: the
    band that the scan picks, or the tap, against a run with no glitch (the same seeds)."""
    c, p = k.c, k.p
    kw = {}
    if c.get("scale"):
        kw["scale"] = c["scale"]
    if c.get("tap") is not None:
        # the return edge through the target tap in the middle of the tap rule's interval
        temp = temp_of(p, c)
        per = 1000.0 / c["fin"]
        a0 = unscaled(p, c, temp)
        word = band_word(c["code"])
        v = solve_v(a0, word, per, temp, float(p["vdd"]))
        if v is None:
            k.check(False, "the period is beyond code %d" % c["code"])
            return
        kw["tree_ps"] = round(tree_for_tap(a0, word, v, temp, per, c["tap"], a0.skew_thresholds(word, v, v, temp)[0],
                                           float(p["path"]["t_mux_obuf_ps"])), 1)
        k.fig["tree_ps"] = kw["tree_ps"]

    async def one(forces):
        a = analog(p, c, **kw)
        s = await k.session(a)
        s.force_neg.update(forces.get("neg", {}))
        s.force_pos.update(forces.get("pos", {}))
        il = await k.run_to_lock(s, 600.0)
        r = s.rec
        scan = first_index(r, 0, lambda j: r["cp_rst"][j] and not r["pd_rst"][j] and r["t"][j] > s.t_release)
        rel = None if scan is None else first_index(r, scan, lambda j: r["pd_rst"][j])
        tap = first_index(r, 0, lambda j: r["state"][j] == R.S_TAP)
        return s, il, scan, (r["code"][rel] if rel is not None else None), tap, chosen_tap(r)

    s, il, scan, pick, tap, sel = await one({})
    ok = k.lock_checks(s, il, s.t_release, 600.0)
    k.end_figs(s)
    k.fig.update(pick=pick, sel_ref=sel)
    if not ok:
        return
    runs = []
    if c["flag"] == "lag":
        if not k.check(scan is not None, "no park scan in the run without glitches"):
            return
        # the entry edge E = scan; the probe's samples from the falling edge E + 3/2 (cycle E + 2)
        for off in range(2, 5):
            runs.append(("E+%d/2" % (2 * off - 1), {"neg": {scan + off: {core.LAG: -1}}}))
    else:
        if not k.check(tap is not None, "no tap search in the run without glitches"):
            return
        lock = first_index(s.rec, tap, lambda j: s.rec["locked"][j])
        for m in range(tap - 1, (lock if lock is not None else tap + 6)):
            runs.append(("edge %+d" % (m - tap), {"pos": {m: {core.LATE: -1}}}))
    bad = []
    for name, forces in runs:
        s2, il2, _, pick2, _, sel2 = await one(forces)
        k.lock_checks(s2, il2, s2.t_release, 600.0, what="lock_glitch")
        k.end_figs(s2)
        if c["flag"] == "lag" and pick2 != pick:
            bad.append("lag glitch at %s picked code %s, without it %s" % (name, pick2, pick))
        if c["flag"] == "late" and sel2 != sel:
            bad.append("late glitch at the search's %s chose tap %d, without it %d" % (name, sel2, sel))
    k.fig["glitch_runs"] = len(runs)
    for b in bad:
        k.check(False, b)


async def k_ctrl_keep(k):
    """A CTRL write with clr_lol or restart leaves CTRL[4:0] as they were (whatever the
    write's own low bits)."""
    c = k.c
    a, s, ok = await lock_first(k, c)
    keep = R.TAP_RULE | R.TRACK_DIS | R.TTRK_DIS
    await k.write(s, R.CTRL, keep, 2)
    for d in (R.RESTART, R.CLR_LOL, R.CLR_LOL | R.RESTART | R.FORCE_TAP, R.RESTART | R.MODE_BITS, R.CLR_LOL):
        await k.write(s, R.CTRL, d, 2)
        v = await k.read(s, R.CTRL)
        k.check(v == keep, "CTRL reads 0x%02X after a write of 0x%02X over 0x%02X (CTRL[4:0] kept)" % (v, d, keep))
    await k.write(s, R.CTRL, 0, 2)
    i0 = len(s.rec["t"])
    il = await k.run_to_lock(s, 300.0, i0=i0)
    k.lock_checks(s, il, s.rec["t"][i0 - 1], 300.0, what="relock")
    k.end_figs(s)


async def k_early_sample(k):
    """vc_lo (and not vc_hi) forced on one of the first three samples after the release of
    rst_n at 4.0 GHz (where the loop's own vc_lo never comes): on the first sample (the
    first falling-edge or rising-edge one, whichever comes first) the early rule starts a
    park scan on the logic's first edge (edge 3 after the release; rtl/README.md "Park
    scan"), and the scan check judges its pick (BAND_LONG: vc_lo in the first three samples
    of the first acquisition); on the third sample alone no rule starts a scan (the early
    rule reads the first two, the three-sample rule needs three falling-edge samples in a
    row), and the loop locks at 4.0 GHz as with no vc_lo; nor on one falling-edge sample of
    vc_lo with lead_w (c["neg_sample"], c["flags"]: the rule that attempt 3 removed). The loop
    locks in each case (after the first, by a loss and a re-acquisition if need be)."""
    c, p = k.c, k.p
    a = analog(p, c)
    s = await k.session(a)
    t_r = k.t_rel
    samples = []
    for m in range(a.cycle_of(t_r) - 1, a.cycle_of(t_r) + 4):
        if m >= 1 and a.clk_edges(m - 1)[1] > t_r:
            samples.append((a.clk_edges(m - 1)[1], "neg", m))
        if m >= 0 and a.clk_edges(m)[0] > t_r:
            samples.append((a.clk_edges(m)[0], "pos", m))
    samples.sort()
    if c.get("neg_sample"):
        # the n-th falling-edge sample, vc_lo with the flags of c["flags"]
        _, edge, m = [x for x in samples if x[1] == "neg"][c["neg_sample"] - 1]
    else:
        _, edge, m = samples[c["sample"] - 1]
    force = {core.VC_LO: 1, core.VC_HI: 0}
    force.update({getattr(core, f): v for f, v in c.get("flags", {}).items()})
    (s.force_neg if edge == "neg" else s.force_pos)[m] = force
    k.fig["forced"] = "%s edge of cycle %d" % ("falling" if edge == "neg" else "rising", m)
    il = await k.run_to_lock(s, 3000.0 if c.get("sample") == 1 else 100.0)
    r = s.rec
    scan = first_index(r, 0, lambda j: r["cp_rst"][j] and not r["pd_rst"][j] and r["t"][j] > t_r)
    e_scan = None if scan is None else sum(1 for q in range(scan + 1) if r["t"][q] > t_r)
    k.fig["scan_edge"] = e_scan
    if c.get("sample") == 1:
        k.check(e_scan == 3, "vc_lo in the first sample after the release: the scan entered on edge %s, not 3 (the "
                "early rule)" % e_scan)
    else:
        k.check(scan is None, "vc_lo in one sample (%s) started a scan on edge %s" % (k.fig["forced"], e_scan))
    k.lock_checks(s, il, t_r, 3000.0 if c.get("sample") == 1 else 100.0)
    k.end_figs(s)


# ------------------------------------------------------------------ tap tracking
def track_window(a, word, per):
    """The tracking window's ends as the bench judges them: [-T/16, +3T/32) widened to the
    model's decisions (theta_lo, theta_hi of late and over at the band and the bias now, the
    decisions' error against their nominal thresholds); and (theta_lo, theta_hi)."""
    th_lo, th_hi, _ = a.skew_thresholds(word)
    return min(-per / 16.0, th_lo), max(3.0 * per / 32.0, th_hi), th_lo, th_hi


async def k_track(k):
    """The tree's delay ramped in lock (the model's tree ramps: c["ramps"], each (span_ns,
    size_ps), one after another from 2 ns after the lock has held 100 ns): tap tracking steps
    sel, one tap a step, each in the direction that the return edge asks (a later tree, x
    above theta_hi: -1; an earlier one, x below theta_lo: +1), and the return edge stays in
    the tracking window (widened by the drift over the tracking's latency, TRK_CNT + BLANK + 4
    cycles) on every cycle of the ramps and after each step; locked stays high, no band step,
    no lol. (clk_out's pulses through a step are the mux's: cells/mux8.sp retimes the select
    on the taps, given one step of +-1 at most a logic cycle, which the monitors check.) With c["mode"] "ttrk_dis" (CTRL.ttrk_dis) or "force_tap" (force_tap on the tap
    sel stands on) written before the ramps: no step at all."""
    c, p = k.c, k.p
    a = analog(p, c)
    per = a.period()
    s = await k.session(a)
    il = await k.run_to_lock(s, 600.0)
    if not k.check(il is not None, "no lock before the tree's ramp"):
        k.end_figs(s)
        return
    mode = c.get("mode")
    r = s.rec
    if mode == "ttrk_dis":
        await k.write(s, R.CTRL, R.TTRK_DIS, 2)
    elif mode == "force_tap":
        await k.write(s, R.FTAP, (s.reg[R.FTAP] & 0xF0) | r["sel"][-1], 1)
        await k.write(s, R.CTRL, R.FORCE_TAP, 2)
    i0 = len(r["t"])
    sel0 = r["sel"][-1]
    segs = []
    t = r["t"][-1] + 2000.0
    for span_ns, size in c["ramps"]:
        a.add_tree_ramp(t, span_ns * 1000.0, size)
        segs.append((t, t + span_ns * 1000.0, size))
        t += span_ns * 1000.0
    await k.run_ns(s, (t - r["t"][-1]) / 1000.0 + c.get("after_ns", 300.0))
    word = s.out[0]
    w_lo, w_hi, th_lo, th_hi = track_window(a, word, per)
    trk, blank = R.trk_cnt(s.reg[R.FTAP]), s.reg[R.TTRK] & 15
    rate = max(abs(sz) / (t1 - t0) if t1 > t0 else 0.0 for t0, t1, sz in segs)
    lat = (trk + blank + 4) * 8.0 * per   # ps: the samples, the blanking, the flops
    slack = rate * lat + 1.0
    steps = [(m, d) for m, d in s.trk_steps if m >= i0]
    n = len(r["t"])
    sk = r["skew"][i0:]
    k.fig.update(steps_up=sum(1 for _, d in steps if d == 1), steps_down=sum(1 for _, d in steps if d == -1),
                 skew_min_ps=round(min(sk), 2), skew_max_ps=round(max(sk), 2), theta_lo_ps=round(th_lo, 2),
                 theta_hi_ps=round(th_hi, 2), theta_lo_err_ps=round(th_lo + per / 16.0, 2),
                 theta_hi_err_ps=round(th_hi - 3.0 * per / 32.0, 2), window_slack_ps=round(slack, 2),
                 sel_start=sel0, sel_end=r["sel"][-1])
    unl = sum(1 for j in range(i0, n) if not r["locked"][j])
    k.check(unl == 0, "%d cycles unlocked during the tree's ramps" % unl)
    k.check(not any(r["lol"][i0:]), "lol during the tree's ramps")
    k.check(all(x == r["code"][i0] for x in r["code"][i0:]), "the band moved during the tree's ramps")
    if mode:
        moved = [j for j in range(i0 + 1, n) if r["sel"][j] != r["sel"][j - 1]]
        k.check(not moved, "sel moved %d times with %s (first on cycle %s)" % (
            len(moved), mode, moved[0] - i0 if moved else None))
        k.end_figs(s)
        return
    # each step in the direction that the ramp in force (or just ended) asks, none with the tree still
    for m, d in steps:
        tm = r["t"][m]
        asks = {(-1 if sz > 0 else 1) for t0, t1, sz in segs if t0 <= tm <= t1 + lat and sz}
        if not k.check(d in asks, "a step of %+d on cycle %d (%.1f ns): the tree's ramp asks for %s" % (
                d, m - i0, (tm - segs[0][0]) / 1000.0, sorted(asks) or "none")):
            continue
        # the return edge the samples saw: beyond the threshold on the side the step answers
        before = r["skew"][m - trk:m]
        far = [x for x in before if (x > th_lo + slack if d == 1 else x < th_hi - slack)]
        k.check(not far, "the step of %+d on cycle %d followed return edges at %s ps (theta_lo %.1f, theta_hi "
                "%.1f)" % (d, m - i0, [round(x, 1) for x in before], th_lo, th_hi))
        if m + 2 < n:
            x = r["skew"][m + 2]
            k.check(w_lo - slack <= x <= w_hi + slack, "after the step of %+d on cycle %d the return edge at %.1f "
                    "ps, outside the tracking window [%.1f, %.1f] +- %.1f" % (d, m - i0, x, w_lo, w_hi, slack))
    # the ramps need at least this many steps each to keep the window
    cmax = max(a._cell(b, a._grid_temp)(a.ve) for b in core.cell_bands(word, a.bits))
    for t0, t1, sz in segs:
        need = max(0, math.ceil((abs(sz) - (th_hi - th_lo)) / cmax))
        got = sum(1 for m, d in steps if t0 <= r["t"][m] <= t1 + lat and d == (-1 if sz > 0 else 1))
        k.check(got >= need, "%d steps of %+d during the ramp of %+.0f ps (at least %d)" % (
            got, -1 if sz > 0 else 1, sz, need))
    # TAP follows the steps (docs/registers.md: k, and k - 1, moved by each tracking step)
    await tap_regs(k, s)
    out = [(j, x) for j, x in enumerate(sk) if not w_lo - slack <= x <= w_hi + slack]
    k.fig["cycles_out_of_window"] = len(out)
    k.check(not out, "the return edge left the tracking window [%.1f, %.1f] +- %.1f ps on %d cycles (first %.1f ps "
            "on cycle %s)" % (w_lo, w_hi, slack, len(out), out[0][1] if out else 0.0, out[0][0] if out else None))
    k.end_figs(s)


SKEW_SAMPLE = {"e": {core.LATE: 0, core.OVER: 0},   # early: x < theta_lo
               "o": {core.LATE: 1, core.OVER: 1},   # over: x > theta_hi
               "b": {core.LATE: 0, core.OVER: 1},   # both (not a physical reading)
               "w": {core.LATE: 1, core.OVER: 0}}   # in the window


def track_ref(kinds, trk, blank):
    """Tap tracking's rule (issue 13's interface, item 4; docs/registers.md, "Tap tracking")
    over successive samples of late and over ("e", "o", "b", "w"), from clear counts:
    TRK_CNT successive late = 0 step +1, TRK_CNT successive over = 1 step -1, a sample with
    both clears both counts; after a step the counts start again from 0 only after BLANK
    samples (those seen on the BLANK edges after the step are ignored). Returns the steps,
    each (index of the sample that completes it, +1 or -1)."""
    early = over = 0
    skip = 0
    steps = []
    for j, x in enumerate(kinds):
        if skip:
            skip -= 1
            continue
        f = SKEW_SAMPLE[x]
        if not f[core.LATE] and f[core.OVER]:
            early = over = 0
        else:
            early = early + 1 if not f[core.LATE] else 0
            over = over + 1 if f[core.OVER] else 0
        if early >= trk or over >= trk:
            steps.append((j, 1 if early >= trk else -1))
            early = over = 0
            skip = blank
    return steps


async def k_trk_pattern(k):
    """Locked (the registers of c["regs"] written, then the return edge in the window with sel
    still for BLANK + 2 edges), then the samples of late and over on successive rising edges
    forced to c["pattern"]: sel steps exactly on the edges that tap tracking's rule gives
    (track_ref: the edge after the sample that completes TRK_CNT successive early (+1) or
    over (-1) samples, BLANK samples ignored after each step), and on no other edge up to the
    edge after the pattern's last sample (and TRK_CNT edges more when the pattern asks for no
    step: the return edge is back in the window). So a glitch of one sample, fewer than
    TRK_CNT, a run broken by a sample in the window or by both flags, move nothing."""
    c = k.c
    a, s = await lock_then_write(k, c)
    if s is None:
        return
    r = s.rec
    trk, blank = R.trk_cnt(s.reg[R.FTAP]), s.reg[R.TTRK] & 15
    # quiet: the return edge in the window on the last TRK_CNT + 1 samples, no move for BLANK + 2 edges
    w = (1, 0)
    bits = lambda f: ((f >> core.LATE) & 1, (f >> core.OVER) & 1)
    for _ in range(200):
        await s.run(1)
        m = len(r["t"]) - 1
        quiet = all(bits(f) == w for f in r["flags_pos"][-(trk + 1):])
        if quiet and (s.last_move is None or m - s.last_move > blank + 2) and m > s.tap_free_until:
            break
    else:
        k.check(False, "the return edge never held the window with sel still for %d edges in 200 cycles" % (trk + 1))
        k.end_figs(s)
        return
    pat = c["pattern"]
    want = track_ref(pat, trk, blank)
    m0 = s.m + 1  # the rising edge that takes the pattern's first sample
    for j, x in enumerate(pat):
        s.force_pos[m0 + j] = SKEW_SAMPLE[x]
    i0 = len(r["t"])
    span = len(pat) + (0 if want else trk)
    await s.run(m0 + span + 1 - s.m)
    got = [(j - m0 - 1, 1 if (r["sel"][j] - r["sel"][j - 1]) % 8 == 1 else -1)
           for j in range(i0, m0 + span + 1) if r["sel"][j] != r["sel"][j - 1]]
    k.fig.update(trk_cnt=trk, blank=blank, steps_due=[(j + 1, d) for j, d in want],
                 steps=[(j + 1, d) for j, d in got])
    k.check(got == want, "sel stepped after samples %s of the pattern %s, the rule gives %s (TRK_CNT %d, BLANK %d; "
            "(sample, step))" % ([(j + 1, d) for j, d in got], pat, [(j + 1, d) for j, d in want], trk, blank))
    for j, _ in got:
        k.check(r["locked"][m0 + j + 1] == 1, "locked fell on the tracking step after sample %d" % (j + 1))
    k.end_figs(s)


KINDS = {"start": k_start, "start_code": k_start_code, "harmonic": k_harmonic, "step": k_step,
         "drift": k_drift, "noise": k_noise, "reg_reset_values": k_reg_reset_values,
         "reg_read_write": k_reg_read_write, "reg_reserved": k_reg_reserved,
         "reg_write_in_reset": k_reg_write_in_reset, "reg_status": k_reg_status,
         "restart": k_restart, "clr_lol": k_clr_lol, "force_band": k_force_band,
         "force_tap": k_force_tap, "tap_rule": k_tap_rule, "ldet": k_ldet,
         "vc_lo_pulse": k_vc_lo_pulse, "limit_lol": k_limit_lol, "force_mid": k_force_mid,
         "timing": k_timing, "pulse_after_scan": k_pulse_after_scan,
         "repeated_losses": k_repeated_losses, "lock_cnt": k_lock_cnt, "share": k_share,
         "retry_lol": k_retry_lol, "far": k_far, "glitch": k_glitch, "ctrl_keep": k_ctrl_keep,
         "track": k_track, "trk_pattern": k_trk_pattern, "early_sample": k_early_sample, "acq_lo": k_acq_lo,
         "share_clear": k_share_clear, "force_tap_start": k_force_tap_start}


@cocotb.test()
async def logic_bench(dut):
    cfg = json.load(open(os.environ["LOGIC_CFG"]))
    sets = {name: core.load_params(path) for name, path in cfg["params"].items()}
    out = open(cfg["out"], "a")
    for c in cfg["cases"]:
        t0 = time.process_time()
        k = Case(dut, sets[c.get("params", "tt")], c)
        try:
            await KINDS[c["kind"]](k)
        except Exception as e:  # a crash of the bench itself: recorded, and the run stops
            out.write(json.dumps({"name": c["name"], "error": "%s: %s" % (type(e).__name__, e),
                                  "trace": traceback.format_exc()[-1500:]}) + "\n")
            out.flush()
            raise
        rec = {"name": c["name"], "kind": c["kind"], "failures": k.fail, "fig": k.fig,
               "cpu_s": round(time.process_time() - t0, 3)}
        out.write(json.dumps(rec) + "\n")
        out.flush()
        if k.fail and cfg.get("stop_on_fail"):
            break
