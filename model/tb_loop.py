"""cocotb driver of the closed loop: the real controller (rtl/dotap_ctrl.sv on Icarus) and
the analog part of model/core.py, one logic cycle at a time.

Each cycle (from clk_lg's rising edge m-1 to edge m): the analog part runs its input edges
with the controller's outputs as read after edge m-1 (and after any change of rst_n inside
the cycle); its flag changes (lag, late, over, vc_hi, vc_lo, hdet, lag_w, lead_w) are applied to
the controller at their own times, each half cycle's changes together at the time of the
latest of them (the flops sample only at clk_lg's edges, so the values at the edges are
exact); a change that falls within meta_ps before an edge of clk_lg is resolved at random
before or after it (the synchroniser's first flop). clk_lg is driven at the divider's edges,
so the whole is asynchronous to the flags. Register writes are set up at the falling edge and
taken at the next rising edge.

`Session` is shared by the scenarios below (run by model/loop.py) and the logic bench
(tests/logic/test_logic.py). Monitors on every cycle after the first release (Session.viol):
sel moves by at most one tap a cycle; band decodes a code; while locked a band change is one
cell; cp_rst implies not locked; locked and lol never together; no X or Z on an output.
"""
import heapq
import json
import math
import os
import random
import time

import cocotb
from cocotb.triggers import Timer

from model import core
from model import response

OUTS = ("band", "sel", "cp_rst", "pd_rst", "locked", "lol")
# The register block (docs/registers.md): 32 addresses on reg_addr[4:0]; LSTART (0x07) holds
# the whole start code (8 bits), RETRY its own register (0x10).
REG_ADDR_MASK = 0x1F
A_CTRL, A_LSTART = 0x00, 0x07


def _int(h):
    """A handle's value as an int, or None when it holds X or Z."""
    try:
        return int(h.value)
    except ValueError:
        return None


class Session:
    """The controller and the analog part, cycle by cycle."""

    def __init__(self, dut, analog, seed=1, meta_ps=3.0, noise=None, limit_ps=15.0):
        self.dut = dut
        self.a = analog
        self.rng = random.Random(seed)
        self.meta = meta_ps
        self.noise = dict(noise or {})          # flag index -> glitch probability a cycle
        self.limit = limit_ps
        names = core.FLAG_NAMES
        self.h_flag = [getattr(dut, n) if hasattr(dut, n) else None for n in names]
        self.has = [h is not None for h in self.h_flag]
        self.h_out = [getattr(dut, n) for n in OUTS]
        self.true = [0] * core.N_FLAGS           # the analog part's values (after its events)
        self.cur = [0] * core.N_FLAGS            # the values on the controller's inputs
        self.heap = []
        self.seq = 0
        self.m = 0                               # next rising edge of clk_lg
        self.now = 0                             # simulation time (ps)
        self.rst = 0
        self.rst_changes = []                    # (time, value), time-ordered
        self.t_release = None
        self.write_q = []                        # (addr, data) for the coming edges, one an edge
        self.out = None
        self.we_on = False
        self.glitched = False
        self.prev_glitch = {False: set(), True: set()}
        self.pulses = {}                         # flag index -> falling-edge samples forced to 1
        self.nrng = random.Random(seed * 7919 + 1)   # the glitches' own draws
        self.track_gap = None                    # least cycles between drift steps (a monitor)
        self.lock_cnt = None                     # LOCK_CNT for the lock-detector monitor
        self.last_step = None
        self.park_lowered = False                # the band fell during a park with the detector running
        self.released = False
        # per-cycle record
        self.rec = {k: [] for k in ("t", "err", "err_max", "d", "v", "code", "sel",
                                    "locked", "lol", "cp_rst", "pd_rst", "skew", "skew_max", "per", "flags",
                                    "pair")}
        self.viol = []
        self.n_awaits = 0
        self.neg_flags = 0
        self.base = 0

    # ---------------------------------------------------------------- set-up
    async def begin(self):
        """Time 0: inputs low, rst_n low (the flops leave X on the reset edge)."""
        d = self.dut
        # the controller's band word and the parameter file's line must be of one geometry
        # (core.CELLS cells of a.bits bits: the table's sub-bands); a file measured on
        # another line fails here rather than be read with the wrong decode
        width = len(d.band)
        if width != core.CELLS * self.a.bits:
            raise RuntimeError(f"the controller's band is {width} bits, the parameter file's line "
                               f"{core.CELLS} cells of {self.a.bits} bits: measure the file on "
                               "the line that the controller drives")
        d.clk_lg.value = 0
        d.rst_n.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        for h in self.h_flag:
            if h is not None:
                h.value = 0
        await Timer(1, unit="ps")
        from cocotb.utils import get_sim_time
        self.now = int(get_sim_time("ps"))
        # the analog part's time 0 (cases run one after another in one simulation)
        self.base = (self.now // 1000 + 1) * 1000
        await Timer(self.base - self.now, unit="ps")
        self.now = self.base
        self._read()
        self.a.set_outputs(0.0, *self.out[:4])

    def release(self, t_ps):
        """rst_n rises at t_ps (the analog part's time)."""
        self.rst_changes.append((int(round(t_ps)) + self.base, 1))
        self.rst_changes.sort()

    def assert_reset(self, t_ps, hold_ps):
        """rst_n low at t_ps (the analog part's time) for hold_ps."""
        self.rst_changes.append((int(round(t_ps)) + self.base, 0))
        self.rst_changes.append((int(round(t_ps + hold_ps)) + self.base, 1))
        self.rst_changes.sort()

    def write(self, addr, data):
        """A register write on a coming rising edge of clk_lg (queued, one an edge)."""
        self.write_q.append((addr & REG_ADDR_MASK, data & 255))

    async def read(self, addr):
        """reg_rdata for addr, now (between cycles; it is combinational)."""
        self.dut.reg_addr.value = addr & REG_ADDR_MASK
        await Timer(1, unit="ps")
        self.now += 1
        return _int(self.dut.reg_rdata)

    # ---------------------------------------------------------------- flags
    def _collect(self):
        ev = self.a.events
        if ev:
            b = self.base
            for t, i, v in ev:
                self.seq += 1
                heapq.heappush(self.heap, (t + b, self.seq, i, v))
            ev.clear()

    def _pop_before(self, te):
        """Apply the analog part's events before the edge te to `true`; return the latest
        event's time (or None). Events within meta of te go after it, at random."""
        last = None
        heap = self.heap
        while heap and heap[0][0] < te:
            t, s, i, v = heapq.heappop(heap)
            if te - t < self.meta and self.rng.random() < 0.5:
                heapq.heappush(heap, (te + 0.5, s, i, v))
                continue
            self.true[i] = v
            last = t
        return last

    async def _drive(self, t_at, glitch=(), force=None):
        """Put the flags (true, inverted for the glitched ones, forced ones as given) on the
        inputs at t_at."""
        want = list(self.true)
        for i in glitch:
            want[i] ^= 1
        for i, v in (force or {}).items():
            want[i] = v
        diff = [i for i in range(core.N_FLAGS) if want[i] != self.cur[i] and self.has[i]]
        if not diff:
            return
        t_at = int(t_at)
        if t_at > self.now:
            await Timer(t_at - self.now, unit="ps")
            self.n_awaits += 1
            self.now = t_at
        for i in diff:
            self.h_flag[i].value = want[i]
            self.cur[i] = want[i]

    async def _half(self, te, late_edge, noise=True):
        """Flags up to the clk_lg edge te. late_edge: te samples `late` and `over` (rising
        edges, core.RISING_FLAGS); the others are glitched at the falling edge (their
        synchronisers' first flop)."""
        last = self._pop_before(te)
        glitch = []
        for i, p in (self.noise.items() if noise else ()):
            # single-sample glitches: never on two edges in a row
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
            self.prev_glitch[late_edge] = set(glitch)
        t_at = None
        if last is not None:
            t_at = max(math.floor(last) + 1, self.now)
        if self.glitched:
            # the glitch of the previous edge ends 20 to 200 ps after it
            t_at = max(t_at or 0, self.now + self.rng.randint(20, 200))
        if glitch or force:
            tg = te - self.nrng.randint(20, 200)
            t_at = max(t_at or 0, tg, self.now)
        if t_at is not None:
            t_at = min(t_at, te - 1)
            await self._drive(t_at, glitch, force)
        self.glitched = bool(glitch or force)
        return bool(glitch)

    # ---------------------------------------------------------------- outputs
    def _read(self):
        vals = [_int(h) for h in self.h_out]
        if None in vals:
            if self.released:
                self.viol.append((self.m, "x_on_output " + ",".join(
                    n for n, v in zip(OUTS, vals) if v is None)))
            vals = [(1 if k in (2, 3) else 0) if v is None else v for k, v in enumerate(vals)]
        self.out = vals

    def _monitor(self, prev, out):
        if not self.released:
            return
        m = self.m
        band, sel, cp_rst, pd_rst, locked, lol = out
        if prev is not None:
            d = (sel - prev[1]) % 8
            if d not in (0, 1, 7):
                self.viol.append((m, "sel_jump %d->%d" % (prev[1], sel)))
            if prev[4] and locked and band != prev[0]:
                bits = self.a.bits
                diff = sum(1 for x, y in zip(core.cell_bands(band, bits), core.cell_bands(prev[0], bits))
                           if x != y)
                dc = abs(core.band_code(band, bits) - core.band_code(prev[0], bits))
                if diff != 1 or dc != 1:
                    self.viol.append((m, "band_step %d->%d" % (core.band_code(prev[0], bits),
                                                               core.band_code(band, bits))))
                if self.track_gap and self.last_step is not None and m - self.last_step < self.track_gap:
                    self.viol.append((m, "drift steps %d cycles apart" % (m - self.last_step)))
                self.last_step = m
            elif not (prev[4] and locked):
                self.last_step = None
            if self.lock_cnt and locked and not prev[4]:
                # locked rises only on LOCK_CNT in-window samples of lag_w and lead_w taken
                # since the park and the detector reset ended (the lock detector's counts)
                r = self.rec
                n = self.lock_cnt
                win = 1 << core.LAG_W | 1 << core.LEAD_W
                fl = r["flags"][-(n - 1):] + [self.neg_flags] if n > 1 else [self.neg_flags]
                rs = list(zip(r["cp_rst"], r["pd_rst"]))[-n:]
                if len(rs) < n or any(f & win for f in fl) or any(c or d for c, d in rs):
                    self.viol.append((m, "locked rose without %d in-window samples after the release" % n))
            # the detector's pairing (cells/dotap.sp, main PFD): a band lowered while the
            # detector runs parked (cp_rst with pd_rst low) may leave it on the wrong pair
            # of edges, so the release after such a band change must pass through the
            # detector's reset (S_REL); a park whose band only rose in delay (a PROBE pick,
            # rtl/README.md "Park scan") keeps the pairing and may release without it
            if pd_rst:
                self.park_lowered = False
            elif cp_rst and core.band_code(band, self.a.bits) < core.band_code(prev[0], self.a.bits):
                self.park_lowered = True
            if prev[2] and not prev[3] and not cp_rst and self.rst and self.park_lowered:
                self.viol.append((m, "release after a band lowered in the park without a detector reset"))
            if not cp_rst:
                self.park_lowered = False
        bits = self.a.bits
        code = core.band_code(band, bits)
        if band >> (core.CELLS * bits) or code > core.code_max(bits) or core.band_word(code, bits) != band:
            self.viol.append((m, "band_decode %x" % band))
        if cp_rst and locked:
            self.viol.append((m, "cp_rst_and_locked"))
        if locked and lol:
            self.viol.append((m, "locked_and_lol"))

    # ---------------------------------------------------------------- one cycle
    async def cycle(self):
        a = self.a
        b = self.base
        t_neg = int(round(a.clk_edges(self.m - 1)[1])) + b
        t_pos = int(round(a.clk_edges(self.m)[0])) + b
        neg_done = t_neg <= self.now
        # changes of rst_n inside the cycle: the outputs change with it
        while self.rst_changes and self.rst_changes[0][0] < t_pos:
            t_r, val = self.rst_changes.pop(0)
            t_r = max(t_r, self.now + 1)
            if not neg_done and t_neg <= t_r:
                await self._to_neg(t_neg)
                neg_done = True
            a.run_until(float(t_r - b))
            self._collect()
            await self._half(t_r, False, noise=False)
            await Timer(t_r - self.now, unit="ps")
            self.dut.rst_n.value = val
            self.rst = val
            await Timer(1, unit="ps")
            self.n_awaits += 2
            self.now = t_r + 1
            if val and self.t_release is None:
                self.t_release = t_r - b
            if val:
                self.released = True
            self._read()
            a.set_outputs(float(t_r - b), *self.out[:4])
        a.run_until(float(t_pos - b))
        self._collect()
        if not neg_done:
            await self._to_neg(t_neg)
        await self._half(t_pos, True)
        await Timer(t_pos - self.now, unit="ps")
        self.dut.clk_lg.value = 1
        await Timer(1, unit="ps")
        self.n_awaits += 2
        self.now = t_pos + 1
        if self.we_on:
            self.write_q.pop(0)
            self.dut.reg_we.value = 0
            self.we_on = False
        prev = self.out
        self._read()
        a.set_outputs(float(t_pos - b), *self.out[:4])
        self._monitor(prev, self.out)
        err, err_max, dl, skew = a.take_stats()
        r = self.rec
        r["t"].append(t_pos - b)
        r["err"].append(err)
        r["err_max"].append(err_max)
        r["d"].append(dl)
        r["v"].append(a.v)
        r["code"].append(core.band_code(self.out[0], a.bits))
        r["sel"].append(self.out[1])
        r["cp_rst"].append(self.out[2])
        r["pd_rst"].append(self.out[3])
        r["locked"].append(self.out[4])
        r["lol"].append(self.out[5])
        r["skew"].append(skew)
        r["skew_max"].append(a.last_skew_max)
        r["per"].append(a.period())
        r["flags"].append(self.neg_flags)
        r["pair"].append(a.pair)
        self.m += 1

    async def _to_neg(self, t_neg):
        await self._half(t_neg, False)
        await Timer(t_neg - self.now, unit="ps")
        self.n_awaits += 1
        self.now = t_neg
        self.dut.clk_lg.value = 0
        self.neg_flags = sum(v << i for i, v in enumerate(self.cur))
        if self.write_q:
            addr, data = self.write_q[0]
            self.dut.reg_we.value = 1
            self.dut.reg_addr.value = addr
            self.dut.reg_wdata.value = data
            self.we_on = True

    async def run(self, cycles, until=None):
        """Run `cycles` logic cycles, or fewer when until(self) turns true after one."""
        for _ in range(int(cycles)):
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    # ---------------------------------------------------------------- figures
    def lock_index(self, i0=0, limit=None):
        """The first cycle i >= i0 from which locked stays 1 and |D - T| <= limit (every
        input edge) to the end of the record; None if there is none."""
        limit = self.limit if limit is None else limit
        r = self.rec
        n = len(r["t"])
        i = n
        while i > i0 and r["locked"][i - 1] and r["err_max"][i - 1] <= limit:
            i -= 1
        if i >= n:
            return None
        # the cycle before i may hold the first in-limit edges: count from cycle i's edge
        return i

    def time_of(self, i):
        return self.rec["t"][i]

    def index_after(self, t):
        for i, ti in enumerate(self.rec["t"]):
            if ti >= t:
                return i
        return len(self.rec["t"])

    def save_trace(self, path):
        import numpy as np
        r = self.rec
        np.savez(path, t_ps=np.array(r["t"], float), err_ps=np.array(r["err"]),
                 err_max_ps=np.array(r["err_max"]), vctrl=np.array(r["v"]),
                 code=np.array(r["code"]), sel=np.array(r["sel"]), locked=np.array(r["locked"]),
                 lol=np.array(r["lol"]), skew_ps=np.array(r["skew"]),
                 flags=np.array(r["flags"]), **self._edge_arrays())

    def _edge_arrays(self):
        """The per-edge record (a phase step's: every input edge's time and D - T), when
        the analog part keeps one."""
        import numpy as np
        log = getattr(self.a, "edge_log", None)
        if not log:
            return {}
        return {"edge_t_ps": np.array([t for t, _ in log], float),
                "edge_err_ps": np.array([e for _, e in log], float)}


def make_analog(params, opt, **kw):
    """An Analog from the parameter dict and a scenario's options."""
    rng = random.Random(int(opt.get("seed", 1)))
    fin = float(opt.get("fin", opt.get("f0", 4.0)))
    per = 1000.0 / fin
    # tree_ps: the run's tree; none named: the loop bench's fixture at the corner (tree.t_ps)
    return core.Analog(params, fin=fin, tree_ps=float(opt["tree_ps"]) if "tree_ps" in opt else None,
                       scale=float(opt.get("scale", 1.0)),
                       temp=None if "temp" not in opt else float(opt["temp"]),
                       v0=None if "v0" not in opt else float(opt["v0"]),
                       t0=100.0 + rng.random() * per, k0=rng.randint(4, 11), **kw)


# -------------------------------------------------------------------- scenarios
def _summary(s, i0, t_ref, limit):
    """Lock time from t_ref, the figures after lock."""
    r = s.rec
    il = s.lock_index(i0, limit)
    out = {"locked_at_end": int(r["locked"][-1]), "lol_at_end": int(r["lol"][-1]),
           "code_end": r["code"][-1], "sel_end": r["sel"][-1],
           "err_end_ps": r["err"][-1], "skew_end_ps": r["skew"][-1], "vctrl_end": r["v"][-1]}
    if il is None:
        out["tlock_ns"] = None
        return out, None
    out["tlock_ns"] = (s.time_of(il) - t_ref) / 1000.0
    out["peak_err_after_lock_ps"] = max(r["err_max"][il:])
    out["band_steps_after_lock"] = sum(1 for j in range(il + 1, len(r["t"]))
                                      if r["code"][j] != r["code"][j - 1])
    return out, il


async def scenario(dut, params, name, opt):
    seed = int(opt.get("seed", 1))
    limit = float(opt.get("limit_ps", 15.0))
    a = make_analog(params, opt)
    s = Session(dut, a, seed=seed, meta_ps=float(opt.get("meta_ps", 3.0)), limit_ps=limit)
    await s.begin()
    t_rel = float(opt.get("t_rel_ns", 4.0)) * 1000.0 + random.Random(seed).random() * 2000.0
    s.release(t_rel)
    res = {"scenario": name, "options": opt}
    per0 = a.period()
    if name == "start":
        ns = float(opt.get("run_ns", 400.0))
        await s.run(a.cycle_of(t_rel + ns * 1000.0))
        fig, il = _summary(s, 0, s.t_release, limit)
        res.update(fig)
    elif name == "track":
        res.update(await _track(s, a, opt, t_rel, limit))
    elif name in ("step", "phase_step", "ramp"):
        t_ev = float(opt.get("t_ns", 300.0)) * 1000.0
        if name == "step":
            a.sched.freq_step(t_ev, 1000.0 / float(opt.get("f1", 2.0)), float(opt.get("phase", 0.0)))
        elif name == "phase_step":
            size = float(opt.get("size_ps", 20.0))
            a.edge_log = []
            if "hold_cycles" in opt:
                # the rule of the step (bench agreement's, the same as its transistor deck's
                # trigger): the step is armed at the first falling edge of clk_lg with
                # hold_cycles held samples in a row, and taken at the input edge after the
                # next falling edge of the shifted source
                arm = await _arm(s, a, int(opt["hold_cycles"]), float(opt.get("t_max_ns", 400.0)) * 1000.0)
                if arm is None:
                    raise RuntimeError(f"phase_step: the rule of the step never held within "
                                       f"{opt.get('t_max_ns', 400.0)} ns")
                i_arm, t_arm = arm
                per_a = a.sched.period_at(a.n)
                # source b (later by the step) crosses vdd/2 falling half a period and the
                # step after source a's rising crossing at input edge j; the first such fall
                # after the arming edge switches the input, and edge j + 1 is the first
                # shifted edge
                j = a.sched.first_after(t_arm - size - 0.5 * per_a)
                if a.sched.edge(j) < a.t_now or j < a.n:
                    raise RuntimeError("phase_step: the step's edge has already entered the line")
                t_ev = a.sched.edge(j + 1)
                a.sched.phase_step(t_ev, size)
                res["step_arm_ps"] = t_arm
                res["step_arm_cycle"] = i_arm
                res["step_arm_after_release_ns"] = (t_arm - s.t_release) / 1000.0
            else:
                a.sched.phase_step(t_ev, size)
        else:
            dur = float(opt.get("dur_us", 1000.0)) * 1e6
            a.temp_ramp = (t_ev, t_ev + dur, float(opt.get("temp0", 0.0)), float(opt.get("temp1", 100.0)))
            a.temp = a.temp_ramp[2]
            a._grid_temp = None
            if "l_start" in opt:
                # The ramp's start band: L_START written (register LSTART, the whole code;
                # RETRY, its own register, kept at its default) and a restart (CTRL.restart)
                # once the logic is out of reset, so that the loop acquires and locks in that
                # band before the ramp begins.
                await s.run(a.cycle_of(t_rel + 20000.0))
                s.write(A_LSTART, int(opt["l_start"]) & 255)
                s.write(A_CTRL, 0x80)
        after = float(opt.get("run_ns", 1500.0 if name == "step" else 500.0)) * 1000.0
        if name == "ramp":
            after = dur + float(opt.get("run_ns", 200.0)) * 1000.0
        if name == "phase_step":
            # the state at the step: the analog part brought up to the first shifted edge's
            # input time (between two logic edges; the controller's outputs are constant
            # there) and read before that edge enters the line
            t_first = a.sched.edge(a.sched.first_after(t_ev))
            await s.run(a.cycle_of(t_first) - s.m)
            if t_first > a.t_now:
                a.run_until(t_first)
            res["step_state"] = _state(s, a, t_first)
            res["step_first_edge_ps"] = t_first
            await s.run(a.cycle_of(t_ev + after) - s.m)
        else:
            await s.run(a.cycle_of(t_ev + after))
        i_ev = s.index_after(t_ev)
        fig0, _ = _summary_before(s, i_ev, s.t_release, limit)
        res["before"] = fig0
        fig, il = _summary(s, i_ev, t_ev, limit)
        res.update(fig)
        if name == "step":
            res["lock_after_step_ns"] = fig["tlock_ns"]
        if name == "ramp":
            r = s.rec
            res["ramp_err_ps"] = max(r["err_max"][i_ev:])
            res["ramp_band_steps"] = sum(1 for j in range(i_ev + 1, len(r["t"]))
                                         if r["code"][j] != r["code"][j - 1])
            res["unlocked_cycles"] = sum(1 for j in range(i_ev, len(r["t"])) if not r["locked"][j])
        if name == "phase_step":
            r = s.rec
            tol = float(opt.get("settle_tol_ps", 2.0))
            fin_err = r["err"][-1]
            last = i_ev
            for j in range(i_ev, len(r["t"])):
                if abs(r["err_max"][j] - abs(fin_err)) > tol and abs(r["err"][j] - fin_err) > tol:
                    last = j + 1
            res["settle_ns"] = (s.time_of(min(last, len(r["t"]) - 1)) - t_ev) / 1000.0
            res["peak_err_ps"] = max(r["err_max"][i_ev:])
            res.update(_edge_response(a.edge_log, t_ev, a.period(), tol))
    else:
        raise ValueError("unknown scenario " + name)
    res["period_ps"] = per0
    res["cycles"] = s.m
    res["edges"] = a.edges
    res["tau_held"] = a.tau_held()   # bias updates beyond the poles' measured levels
    res["monitor_violations"] = [f"{m}: {t}" for m, t in s.viol[:20]]
    res["n_violations"] = len(s.viol)
    return s, res


async def _track(s, a, opt, t_rel, limit):
    """The tap followed in lock (the model row track_*): from the release, logic cycles until
    `locked` first reads 1 (by t_lock_max_ns [400] after the release, or the run fails); from
    that cycle's edge the tree's delay ramps by +size_ps [60] over span_ns [1000], then by
    -size_ps over the next span_ns; the run goes on run_ns [100] after the ramps. Figures:
    track_skew_ps   the largest |skew| of the return edge (folded to the nearest input edge)
                    over every edge from skip_ns [100] after the first `locked` to the end
    track_steps     tap steps (sel changes) after the first `locked`, track_up / track_down
                    (+1 / -1), and unlocked_cycles after it
    track_min_pulse_ps  the least high or low pulse of the model's clk_out after the first
                    `locked` (track_pulses: the mux output from the taps' edges and the
                    select, retimed as mux8 retimes it, below)"""
    t_max = t_rel + float(opt.get("t_lock_max_ns", 400.0)) * 1000.0
    size = float(opt.get("size_ps", 60.0))
    span = float(opt.get("span_ns", 1000.0)) * 1000.0
    r = s.rec
    a.tap_log = []
    while True:
        await s.cycle()
        if r["locked"][-1]:
            break
        if r["t"][-1] > t_max:
            raise RuntimeError("track: `locked` never rose within %g ns of the release"
                               % float(opt.get("t_lock_max_ns", 400.0)))
    i_lock = len(r["t"]) - 1
    t_lock = r["t"][i_lock]
    a.add_tree_ramp(t_lock, span, size)
    a.add_tree_ramp(t_lock + span, span, -size)
    t_end = t_lock + 2.0 * span + float(opt.get("run_ns", 100.0)) * 1000.0
    await s.run(a.cycle_of(t_end) - s.m)
    t_skip = t_lock + float(opt.get("skip_ns", 100.0)) * 1000.0
    # cycle i holds the edges between the rising edges i - 1 and i
    i_skip = next(i for i in range(1, len(r["t"])) if r["t"][i - 1] >= t_skip)
    steps = [(r["sel"][j] - r["sel"][j - 1]) % 8 for j in range(i_lock + 1, len(r["t"]))]
    out = {"track_skew_ps": max(r["skew_max"][i_skip:]),
           "track_steps": sum(1 for d in steps if d),
           "track_up": sum(1 for d in steps if d == 1),
           "track_down": sum(1 for d in steps if d == 7),
           "track_other": sum(1 for d in steps if d not in (0, 1, 7)),
           "first_locked_ns": (t_lock - s.t_release) / 1000.0,
           "unlocked_cycles": sum(1 for j in range(i_lock, len(r["t"])) if not r["locked"][j]),
           "track_tree_ps": [a.tree, a.tree + size],
           "sel_at_lock": r["sel"][i_lock], "sel_end": r["sel"][-1],
           "code_at_lock": r["code"][i_lock], "code_end": r["code"][-1]}
    pulses = track_pulses(a, r, t_lock)
    out.update(pulses)
    return out


def track_pulses(a, r, t_from):
    """The least high and low pulses of the model's clk_out from t_from on, clk_out as mux8
    makes it (core.mux8_output): the logic's select (its record: sel after each rising edge
    of clk_lg, in force from that edge) is retimed inside mux8, taken at the first falling
    edge of tap k + 1 after it (k the tap in the tree) and switched in the tree d_sw later
    (core.mux8_d_sw, the corner's measured figure), between the two taps of the step; the
    output is the level of the tap in the tree. Tap k rises at p_k of each input edge (the
    analog part's tap log) and falls half a period later plus the falling edge's excess
    delay through the input stage and cells 0..k-1 (line.t_in_fall_ps and cell_fall_ps less
    the rising delays, read at the edge's bias). The output path (mux8, obuf) adds
    t_mux_obuf_ps to both edges (its falling delay is not measured apart), so the widths are
    the mux's. Beside the least pulses: track_cut_beyond_step_ps, over the pulses from
    t_from on, the largest of a pulse's shortening (the width of the tap in the tree's own
    pulse of that level, at the pulse's start, less the pulse's width) less the tap step of
    the switch nearest it (the later tap's rise less the earlier's at that input edge): the
    issue's "no pulse shortened by more than one tap's step" holds where it is <= 0; and
    track_up_margin_ps, over the +1 switches, the least time from the switch to the old
    tap's next rise (the switch must come before it, cells/mux8.sp's header)."""
    import bisect
    log = a.tap_log
    if not log:
        raise RuntimeError("track: no tap log")
    d_sw = core.mux8_d_sw(a.p)
    # each tap's transitions (time, level), time-ordered
    edges = [[] for _ in range(8)]
    for tn, per, tp, sel, fall in log:
        for k in range(8):
            edges[k].append((tp[k], 1))
            edges[k].append((tp[k] + 0.5 * per + fall[k], 0))
    for e in edges:
        e.sort()
    # the logic's select changes, from the first logged edge on
    t_lo = log[0][2][0]
    changes = []
    for j in range(len(r["t"])):
        t, k = max(r["t"][j], t_lo), r["sel"][j]
        if not changes or k != changes[-1][1]:
            changes.append((t, k))
    tr, switches = core.mux8_output(edges, changes, d_sw)
    # the record ends at the last logged edge: the output's last level runs beyond it
    t_hi = log[-1][2][0]
    tr = [(t, v) for t, v in tr if t <= t_hi]
    # the tap in the tree at time t, and that tap's own pulse (of the level it has at t)
    sw_t = [sw[2] for sw in switches]
    times = [[t for t, _ in e] for e in edges]

    def in_tree(t):
        i = bisect.bisect_right(sw_t, t) - 1
        return switches[i][4] if i >= 0 else changes[0][1] % 8

    def own_width(k, t):
        i = bisect.bisect_right(times[k], t) - 1
        if i < 0 or i + 1 >= len(times[k]):
            return None
        return times[k][i + 1] - times[k][i]

    def tap_step(t, old, new):
        """The tap step of a switch: the later tap's rise less the earlier's, at the input
        edge whose p_0 last rose before t (tap 0 after tap 7 is that edge's p_8)."""
        i = max(0, bisect.bisect_right(p0s, t) - 1)
        tp = log[i][2]
        lo_k = old if (new - old) % 8 == 1 else new
        return tp[lo_k + 1] - tp[lo_k]

    p0s = [e[2][0] for e in log]
    hi, lo, at = math.inf, math.inf, None
    # shortening: a pulse's width less that of the tap in the tree at its start, its own
    # pulse of that level (0 where the output follows one tap; a switch's pulses differ)
    cut = None
    for (t0, v0), (t1, _) in zip(tr, tr[1:]):
        if t0 < t_from:
            continue
        w = t1 - t0
        if v0:
            hi = min(hi, w)
        else:
            lo = min(lo, w)
        if at is None or w < at[1]:
            at = (t0, w, v0)
        own = own_width(in_tree(t0), t0)
        if own is not None and switches:
            j = min(range(len(switches)), key=lambda n: abs(switches[n][2] - t0))
            sw = switches[j]
            short = own - w
            step = tap_step(sw[2], sw[3], sw[4])
            if cut is None or short - step > cut["beyond_step_ps"]:
                cut = {"shortened_ps": short, "tap_step_ps": step, "beyond_step_ps": short - step,
                       "width_ps": w, "level": v0, "at_ps": t0, "sel_from": sw[3], "sel_to": sw[4]}
    # the tree's switch nearest the least pulse (its time against the pulse's start)
    near = None
    if at is not None:
        for t_c, t_ck, t_sw, old, new in switches:
            d = t_sw - at[0]
            if near is None or abs(d) < abs(near["dt_ps"]):
                near = {"dt_ps": d, "dt_sel_ps": t_c - at[0], "dt_clock_ps": t_ck - at[0],
                        "sel_from": old, "sel_to": new}
    n_sw = [sw for sw in switches if sw[2] >= t_from]
    out = {"track_min_pulse_ps": min(hi, lo), "track_min_high_ps": hi, "track_min_low_ps": lo,
           "track_sel_changes": sum(1 for t, _ in changes[1:] if t >= t_from),
           "track_switches": len(n_sw), "track_out_edges": len(tr), "track_d_sw_ps": d_sw,
           # the logic's change to the tree's switch, over the switches after t_from
           "track_sel_to_switch_ps": [min((sw[2] - sw[0] for sw in n_sw), default=None),
                                      max((sw[2] - sw[0] for sw in n_sw), default=None)]}
    if at is not None:
        out["track_min_pulse_at_ps"] = at[0]
        out["track_min_pulse_level"] = at[2]
    if near is not None:
        near["tap_step_ps"] = tap_step(at[0] + near["dt_ps"], near["sel_from"], near["sel_to"])
        out["track_min_pulse_step"] = near
    # a +1 step's margin: the old tap's next rise after the clocking edge less the switch
    # (a switch after that rise cuts a pulse; a -1 step has no bound)
    ups = []
    for t_c, t_ck, t_sw, old, new in n_sw:
        if (new - old) % 8 == 1:
            r_old = [t for t, v in edges[old] if v == 1 and t > t_ck]
            if r_old:
                ups.append(r_old[0] - t_sw)
    out["track_up_margin_ps"] = min(ups) if ups else None
    if cut is not None:
        # the pulse most shortened against the tap step of the switch nearest it
        out["track_cut_beyond_step_ps"] = cut["beyond_step_ps"]
        out["track_cut"] = cut
    return out


async def _arm(s, a, hold, t_max):
    """Run logic cycles until the rule of the step holds: `hold` held samples in a row, a
    sample being the controller's outputs after a rising edge of clk_lg (as they stand at the
    next falling edge, where the transistor deck's trigger samples them) and held when locked
    is 1 and the band code and sel equal the previous sample's. Returns (the cycle, the time
    of its falling edge), or None when the rule has not held by t_max (ps)."""
    r = s.rec
    while True:
        await s.cycle()
        i = len(r["t"]) - 1
        # the same function as the transistors' check (model/response.py), on the record so far
        if i >= hold and response.first_held(r["locked"][-hold - 1:], r["code"][-hold - 1:],
                                             r["sel"][-hold - 1:], hold) == hold:
            return i, a.clk_edges(i)[1]
        if r["t"][i] > t_max:
            return None


def _state(s, a, t):
    """The loop's state at time t (the analog part's time): the band code and word, sel and
    locked as the controller drives them, vctrl, and the bias's two gates in vctrl's terms
    (u_p for vbp, u_n for vbn: the vctrl at which the static bias gives that gate voltage),
    as of the bias's last update (t_bias_ps, the last pump charge or input edge before t:
    the state is read, not stepped, so the run goes on as it would without the reading)."""
    band, sel = s.out[0], s.out[1]
    return {"t_ps": t, "code": core.band_code(band, a.bits), "band_word": band, "sel": sel,
            "locked": s.out[4], "lol": s.out[5], "cp_rst": s.out[2], "pd_rst": s.out[3],
            "vctrl": a.v, "u_p": a.u_p, "u_n": a.u_n, "t_bias_ps": a.t_ve}


def _edge_response(log, t_ev, per, tol):
    """The line's response to the phase step, edge by edge: the deviation of D - T from its
    final value, its peak, the settling time to within tol, and the loop's time constant from
    a log-linear fit of the decay (from the peak down to 2 % of it, or 0.02 ps): the error
    falls by exp(-T/tau) an input cycle, g = 1 - exp(-T/tau), f_bw = 1/(2 pi tau)."""
    edges = [(t, e) for t, e in log if t >= t_ev - 2 * per]
    if len(edges) < 20:
        return {}
    tail = [e for _, e in edges[-max(8, len(edges) // 10):]]
    e_fin = sum(tail) / len(tail)
    dev = [(t, e - e_fin) for t, e in edges if t >= t_ev]
    ip = max(range(len(dev)), key=lambda j: abs(dev[j][1]))
    peak = abs(dev[ip][1])
    out = {"edge_peak_dev_ps": peak, "edge_final_err_ps": e_fin}
    last = ip
    for j in range(ip, len(dev)):
        if abs(dev[j][1]) > tol:
            last = j
    out["edge_settle_ns"] = (dev[min(last + 1, len(dev) - 1)][0] - t_ev) / 1000.0
    floor = max(0.02 * peak, 0.02)
    xs, ys = [], []
    for j in range(ip, len(dev)):
        d = abs(dev[j][1])
        if d < floor:
            break
        xs.append(dev[j][0])
        ys.append(math.log(d))
    if len(xs) >= 4:
        n = len(xs)
        mx, my = sum(xs) / n, sum(ys) / n
        sxx = sum((x - mx) ** 2 for x in xs)
        slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx if sxx > 0 else 0.0
        if slope < 0:
            tau = -1.0 / slope
            out.update(tau_ns=tau / 1000.0, g_per_cycle=1.0 - math.exp(-per / tau),
                       bw_mhz=1e6 / (2.0 * math.pi * tau), fit_edges=n)
    return out


def _summary_before(s, i_ev, t_ref, limit):
    r = s.rec
    sub = Session.__new__(Session)
    sub.rec = {k: v[:i_ev] for k, v in r.items()}
    sub.limit = limit
    if not sub.rec["t"]:
        return {}, None
    return _summary(sub, 0, t_ref, limit)


@cocotb.test()
async def loop(dut):
    cfg = json.load(open(os.environ["DOTAP_LOOP_CFG"]))
    params = core.load_params(cfg["params"])
    t0 = time.process_time()
    prof = None
    if os.environ.get("DOTAP_PROFILE"):
        import cProfile
        prof = cProfile.Profile()
        prof.enable()
    s, res = await scenario(dut, params, cfg["scenario"], cfg["options"])
    if prof is not None:
        prof.disable()
        prof.dump_stats(os.environ["DOTAP_PROFILE"])
    res["cpu_s"] = time.process_time() - t0
    res["edges_per_s"] = res["edges"] / max(res["cpu_s"], 1e-9)
    if cfg.get("trace"):
        s.save_trace(cfg["trace"])
        res["trace"] = cfg["trace"]
    with open(cfg["out"], "w") as f:
        json.dump(res, f, indent=1)
