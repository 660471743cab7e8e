"""Dotap's analog part, edge by edge: the line, the bias, the main detector and pump, the
filter capacitor, the window flags, the decision flops, the tap mux, the tree and the divider.

Units: time in ps, voltage in V, current in uA, capacitance in fF (the parameter file's).
The controller (the real RTL, through cocotb: model/tb_loop.py) is outside; it reaches this
part only through its outputs (band word, sel, cp_rst, pd_rst), which are constant between
two calls of `Analog.run_until`, and it sees this part only through the flag changes that
`run_until` appends to `Analog.events` as (time, flag index, value).

Equations (symbols of "The delay-locked loop's equations"):

  input edges   t_n from a schedule of segments (period T, start edge); a frequency step
                starts a segment, a phase step shifts the rest. clk_in is high for T/2
                after each edge.
  line          cell k's delay c_k(n) = (cell_n(b_k, u_n, temp) + cell_p(b_k, u_p, temp)) *
                scale, b_k = band[5k+4:5k] the cell's sub-band (band[3k+2:3k] on a line of
                three bits a cell; core.cell_bands): the cell's two stages, the first (pulled down
                through the vbn device) read at u_n, the second (pulled up through the vbp
                device) at u_p, cell_n = n_share * cell and cell_p = (1 - n_share) * cell from
                the measured tables; the input stage t_in (cell 0's band bits) likewise, at
                the edge's entry time t_n, and the cells at the middle of the edge's trip
                through them, t_m = p_0(n) + D_(n-1) / 2 (the bias moves while the edge
                travels; the pump's charge and the bias are brought up to t_m first; on the
                first edge of a new band word D at the entry's bias stands for D_(n-1));
                taps p_k(n) = t_n + t_in + c_0 + ... + c_{k-1}; D_n = p_8(n) - p_0(n); the
                error e_n = D_n - T.
  bias          its two poles, in vctrl's own terms (u: the vctrl at which the static bias
                gives that gate voltage): u_p (vbp) follows vctrl through tau_p, and u_n (vbn,
                mirrored from vbp's current) follows u_p through tau_n, exactly for a vctrl
                constant between two of its changes (the bias is brought up to each pump
                charge and each input edge): u_p - v -> (u_p - v) e_p,
                u_n - v -> (u_n - v) e_n + (u_p - v) tau_p / (tau_p - tau_n) (e_p - e_n),
                e = exp(-dt / tau), tau_p and tau_n read at u_p and u_n from their tables.
  detector      events on p0 (ref) and p8 (fb, seen offset_ps later) rising edges, paired
                as they come: ref sets up, fb sets dn, both high -> both reset t_on later.
                Its enable is !pd_rst retimed on p1's rising edge (arming and disarming).
  pump          at each reset: dv = (I_up(u_p) * w_up - I_dn(u_p) * w_dn) / CF, with
                w = the time each of up and dn was high (t_on plus the lead for the
                earlier one), the measured currents against vctrl read at u_p (the pump's
                reference mirror is on vbp); off while cp_rst.
  park          while cp_rst: v -> v_park + (v - v_park) * exp(-dt / tau_park).
  vwin          vc_hi = v > v_hi, vc_lo = v < v_lo (released at v_hi_fall, v_lo_fall), each
                change after its own measured delay (t_hi_rise_ps, t_hi_fall_ps, t_lo_rise_ps,
                t_lo_fall_ps).
  lag           at dn's rise: up's level.  lag_w: at dn's rise, up high for more than
                tau_w_lag + offset_ps.  lead_w: at up's rise, dn high for more than
                tau_w_lead - offset_ps (the thresholds are measured as input offsets).
  hdet          the pattern of taps 2, 3 low and 6, 7 high, read at p8's rise (dotap_hdet of
                cells/dotap.sp): tap k's level at p8 + h_k is clk_in's level at
                t_n + D - d_k + h_k (d_k = cells 0..k-1, h_k = hdet.tap<k>_ps, the sample
                instant after p8's rise as tap k's edge sees it); 1 when all four hold (the
                line spans one period), 0 otherwise; it changes t_ck + t_q after p8.
  mux, tree     the return edge of input edge n: t_out + tree(t_out), t_out = p_sel(n) +
                t_mux_obuf the edge's clk_out, sel being the select in force when edge n
                enters (a select change takes effect from the next input cycle); tree(t) =
                tree_ps + the sum of the tree's ramps (Analog.add_tree_ramp: each from t0
                over a span by a size, linear, held after its span), read at t_out.
  clk_out       (its pulses, mux8_output) the select retimed as cells/mux8.sp retimes it:
                a change of the logic's select to s with tap k in the tree is taken at the
                first falling edge of tap k + 1 after it, t_ck, and the tree switches at
                t_sw = t_ck + d_sw (mux8_d_sw: the corner's measured delay, in the taps'
                time, mux8.d_sw_ps of the parameter file); out(t) = p_k(t) before t_sw, p_s(t) from t_sw on.
  skew flags    late = 1 when x = t(return) - t(clk_in) > theta_lo, over = 1 when x >
                theta_hi, each clk_in's level at (return edge - theta), with
                theta_lo = -(c_lo + H) and theta_hi = +(c_hi + 1.5 H) (dotap_skewhc and
                dotap_skewov of cells/dotap.sp): H the half cell on the line's own bias and
                bands, half of the mean of cells 1 and 5's delays as this edge reads them
                (each cell's two stages at u_n and u_p), c_lo and c_hi the decisions'
                constants (skew.c_lo_ps, c_hi_ps, measured at the corner); each changes
                t_q after its sample instant.
  divider       clk_lg rises t_div after input edge 8m + k0 and falls t_div after edge
                8m + k0 + 4.

Every parameter is required (model/measure.py measures each; docs/model.md says how): a key
missing from the file raises KeyError with the key's name, and nothing has a default.
Beyond INTERFACE.md's format: vwin.v_hi_fall and v_lo_fall (the thresholds of the opposite
crossings) and the four delays above, win.tau_w_lag_ps and tau_w_lead_ps (each flop's own
window), flop.t_ps (a decision flop and its inverter, clock to output), line.n_share and
line.t_in_n_share (the n-starved stage's share of a cell's and the input stage's delay,
[temp][band][vctrl] like cell_ps), line.t_in_fall_ps and cell_fall_ps (the falling edge's
delays, for hdet), line.bands (the bands measured at each temperature; the others' entries
are null), bias.tau_vctrl, tau_p_ps and tau_n_ps (the bias's poles by vctrl), tree.t_ps (the
tree fixture at the corner, the model's tree when none is given). pfd.offset_ps: the fb edge
reaches the detector's flops offset_ps after p8 (the detector's input imbalance; the pump's
mismatch is in the measured currents); the lock window's thresholds win.tau_w_* are offsets
of the detector's inputs, so the window takes offset_ps back out (counted once). The tables
are read through a monotone smooth interpolant (PCHIP, scipy's arithmetic) in vctrl, sampled on a
0.5 mV grid, and linearly in temperature between the temperatures at which the band is
measured. The line's and the pump's tables span vctrl from 0 to vdd (the range that the
pump's charge is clamped to), and a lookup outside a table, or of a band at a temperature
outside those it is measured at, raises ValueError (TableRange); the bias's poles are
measured from 0.1 to 0.9 vdd and held at those ends beyond them (Analog.tau_held counts the
bias updates that read a held end).
"""
import bisect
import heapq
import json
import math
import numpy as np

# Flag indices of Analog.events (the controller's analog inputs), in the order of the
# controller's ports (over right after late, cells/dotap.sp and rtl/dotap_ctrl.sv).
LAG, LATE, OVER, VC_HI, VC_LO, HDET, LAG_W, LEAD_W = range(8)
FLAG_NAMES = ("lag", "late", "over", "vc_hi", "vc_lo", "hdet", "lag_w", "lead_w")
N_FLAGS = len(FLAG_NAMES)
# the flags whose synchroniser is one rising-edge flop of clk_lg (the others' first flop is
# on its falling edge): the two skew decisions
RISING_FLAGS = (LATE, OVER)

# Detector event kinds (heap entries (time, seq, kind)).
_P1, _REF, _FB, _END = range(4)

_DV = 0.0005  # V, step of the uniform grid that the tables are resampled on
_EDGE_V = 1e-6  # V, a lookup this close outside a table's end reads the end


def load_params(path):
    """The parameter file (JSON; a first key "note" or a comment line is allowed)."""
    with open(path) as f:
        text = f.read()
    lines = [ln for ln in text.splitlines() if not ln.lstrip().startswith(("#", "//"))]
    return json.loads("\n".join(lines))


class TableRange(ValueError):
    """A table read outside the range it was measured over."""


def _pchip_edge(h0, h1, m0, m1):
    """PCHIP's end slope: the one-sided three-point estimate, kept to the shape (scipy's
    PchipInterpolator._edge_case)."""
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if np.sign(d) != np.sign(m0):
        return 0.0
    if np.sign(m0) != np.sign(m1) and abs(d) > 3.0 * abs(m0):
        return 3.0 * m0
    return d


def pchip(vs, ys, at):
    """The table y(v) read at `at` through PCHIP (monotone between monotone points, its slope
    continuous): the interpolant of every table of the model. The arithmetic of scipy's
    PchipInterpolator (1.17: its slopes, the cubic Hermite pieces' coefficients, the
    interval x_i <= v < x_i+1 closed at the last point, the power series evaluated from the
    constant term up) in numpy, so that each model run is spared scipy's import (about 1 s
    of CPU a run). Checked against scipy's on every table of tests/cases/analog_tt.json and
    of a tt parameter file (330 tables, each read on its 0.5 mV grid, at its points and at
    777 more): equal to the last bit (docs/attempts, signoff_time, attempt 11)."""
    x = np.asarray(vs, float)
    y = np.asarray(ys, float)
    q = np.asarray(at, float)
    if x.ndim != 1 or len(x) < 2 or len(y) != len(x) or not np.all(np.diff(x) > 0):
        raise ValueError("pchip: the table's points must rise, two at least, one value each")
    hk = x[1:] - x[:-1]
    mk = (y[1:] - y[:-1]) / hk
    if len(x) == 2:
        dk = np.array([mk[0], mk[0]])
    else:
        smk = np.sign(mk)
        cond = (smk[1:] != smk[:-1]) | (mk[1:] == 0) | (mk[:-1] == 0)
        w1 = 2 * hk[1:] + hk[:-1]
        w2 = hk[1:] + 2 * hk[:-1]
        with np.errstate(divide="ignore", invalid="ignore"):
            whmean = (w1 / mk[:-1] + w2 / mk[1:]) / (w1 + w2)
        dk = np.zeros_like(y)
        inner = dk[1:-1]
        inner[~cond] = 1.0 / whmean[~cond]
        dk[0] = _pchip_edge(hk[0], hk[1], mk[0], mk[1])
        dk[-1] = _pchip_edge(hk[-1], hk[-2], mk[-1], mk[-2])
    slope = np.diff(y) / hk
    t = (dk[:-1] + dk[1:] - 2 * slope) / hk
    c0, c1, c2, c3 = t / hk, (slope - dk[:-1]) / hk - t, dk[:-1], y[:-1]
    i = np.clip(np.searchsorted(x, q, side="right") - 1, 0, len(x) - 2)
    s = q - x[i]
    z2 = s * s
    return (((0.0 + c3[i]) + c2[i] * s) + c1[i] * z2) + c0[i] * (z2 * s)


class Grid:
    """A table y(v) resampled on a uniform grid (PCHIP, above), for a cheap lookup per edge.

    Outside the table: the end values (clamped=True, the bias's poles), or (clamped=False,
    the line and the pump) TableRange: the table was not measured there. A lookup within
    _EDGE_V of an end reads the end (the rails as the table rounds them).
    """

    def __init__(self, vs, ys, clamped=False, name="table"):
        self.v0 = vs[0]
        n = int(round((vs[-1] - vs[0]) / _DV)) + 1
        self.inv = (n - 1) / (vs[-1] - vs[0])
        self.n = n
        if any(y is None for y in ys):
            raise TableRange(f"{name}: not measured")
        self.ya = pchip(vs, ys, self.v0 + np.arange(n) / self.inv)
        self.y = self.ya.tolist()
        self.clamped = clamped
        self.name = name
        self.v_end = vs[-1]
        self.held = 0          # lookups outside the table that read an end (clamped only)

    def __call__(self, v):
        x = (v - self.v0) * self.inv
        i = int(x)
        if x < 0.0:
            if self.clamped:
                self.held += 1
                return self.y[0]
            if v < self.v0 - _EDGE_V:
                raise TableRange(f"{self.name}: vctrl {v:.6f} V below the table ({self.v0:.6f} V)")
            return self.y[0]
        elif i >= self.n - 1:
            if v > self.v_end + _EDGE_V:
                if not self.clamped:
                    raise TableRange(f"{self.name}: vctrl {v:.6f} V above the table ({self.v_end:.6f} V)")
                self.held += 1
            return self.y[-1]
        y0 = self.y[i]
        return y0 + (self.y[i + 1] - y0) * (x - i)


def _req(d, key, where):
    """d[key], or KeyError naming where.key: every parameter is measured, none defaults."""
    if not isinstance(d, dict) or key not in d or d[key] is None:
        raise KeyError(f"{where}.{key}" if where else key)
    return d[key]


class Schedule:
    """Input clock edges: segments (first edge index, its time, period)."""

    def __init__(self, t0, period):
        self.seg = [(0, float(t0), float(period))]

    def edge(self, n):
        for s in reversed(self.seg):
            if n >= s[0]:
                return s[1] + (n - s[0]) * s[2]
        s = self.seg[0]
        return s[1] + (n - s[0]) * s[2]

    def first_after(self, t):
        """Index of the first edge at or after t."""
        n0, t0, per = self.seg[0]
        for s in reversed(self.seg):
            if t >= s[1]:
                n0, t0, per = s
                break
        n = n0 + max(0, math.ceil((t - t0) / per - 1e-12))
        while self.edge(n) < t:
            n += 1
        while n > 0 and self.edge(n - 1) >= t:
            n -= 1
        return n

    def freq_step(self, t, period, phase=0.0):
        """From time t the period is `period`: the last edge before t keeps the old period;
        the first new edge comes min(T0, T1) + phase * T1 after it (phase in [0, 1))."""
        n = self.first_after(t)
        t_last = self.edge(n - 1)
        t0 = self.period_at(n - 1)
        self._cut(n)
        self.seg.append((n, t_last + min(t0, period) + phase * period, float(period)))

    def phase_step(self, t, size):
        """Every edge from time t on comes `size` ps later (earlier when negative)."""
        n = self.first_after(t)
        tn = self.edge(n)
        per = self.period_at(n)
        self._cut(n)
        self.seg.append((n, tn + size, per))

    def _cut(self, n):
        self.seg = [s for s in self.seg if s[0] < n]

    def period_at(self, n):
        for s in reversed(self.seg):
            if n >= s[0]:
                return s[2]
        return self.seg[0][2]

    def level(self, t):
        """clk_in's level at time t (high for half a period after each edge)."""
        for i in range(len(self.seg) - 1, -1, -1):
            n0, t0, per = self.seg[i]
            if t >= t0 or i == 0:
                x = (t - t0) / per
                return 1 if (x - math.floor(x)) < 0.5 else 0
        return 0


class Analog:
    """The analog part of Dotap, driven edge by edge between controller updates.

    p       the parameter dict (the file's format, INTERFACE.md)
    fin     input frequency (GHz) at the start
    tree_ps the tile tree's delay (return edge after clk_out); None: tree.t_ps, the loop
            bench's fixture measured at the corner
    scale   multiplier on every cell delay and the input stage (the logic bench's knob)
    temp    temperature (C); temp_ramp = (t_start_ps, t_end_ps, temp_start, temp_end)
    v0      vctrl (and the bias's output) at time 0; default the park level
    t0      time of the first input edge; k0 the divider's phase (input edge of clk_lg's
            first rising edge)
    tree_ramps  (t0_ps, span_ps, size_ps) ramps of the tree's delay (add_tree_ramp)
    """

    def __init__(self, p, fin=4.0, tree_ps=None, scale=1.0, temp=None, temp_ramp=None,
                 v0=None, t0=100.0, k0=0, offset_ps=None, tree_ramps=()):
        self.p = p
        self.vdd = float(_req(p, "vdd", ""))
        line = _req(p, "line", "")
        self.temps = [float(x) for x in _req(line, "temps", "line")]
        vs = [float(x) for x in _req(line, "vctrl", "line")]
        self.scale = float(scale)
        cell = _req(line, "cell_ps", "line")        # [temp][band][v], null: not measured
        tin = _req(line, "t_in_ps", "line")
        fn = _req(line, "n_share", "line")
        fni = _req(line, "t_in_n_share", "line")
        tinf = _req(line, "t_in_fall_ps", "line")
        cellf = _req(line, "cell_fall_ps", "line")
        # each cell's and the input stage's delay as its two stages: the vbn-starved share
        # (n_share of it) and the vbp-starved rest, [temp][band][v] like cell_ps
        def split(tab, sh, part):
            return [[None if rd is None else
                     [float(d) * (float(f) if part == "n" else 1.0 - float(f)) for d, f in zip(rd, rf)]
                     for rd, rf in zip(bd, bf)] for bd, bf in zip(tab, sh)]

        def diff(a, b):
            """a - b, [temp][band][v] (the falling edge's delay less the rising edge's)."""
            return [[None if ra is None or rb is None else
                     [float(x) - float(y) for x, y in zip(ra, rb)] for ra, rb in zip(ta, tb)]
                    for ta, tb in zip(a, b)]
        self._cell_tab = cell
        self._tabs = {"cn": split(cell, fn, "n"), "cp": split(cell, fn, "p"),
                      "tn": split(tin, fni, "n"), "tp": split(tin, fni, "p"),
                      "tf": diff(tinf, tin), "cf": diff(cellf, cell)}
        # the temperatures at which each band is measured
        # the line's geometry from the table itself: one entry a sub-band (2 ** bits of them,
        # a cell's band bits), so that a file says which line it was measured on
        self.bits = table_bits(cell)
        self.n_sub = 1 << self.bits
        self._band_temps = [[i for i in range(len(self.temps)) if cell[i][b] is not None]
                            for b in range(self.n_sub)]
        self._vs = vs
        pump = _req(p, "pump", "")
        pv = [float(x) for x in _req(pump, "vctrl", "pump")]
        self.i_up = Grid(pv, [float(x) for x in _req(pump, "i_up_ua", "pump")], False, "pump.i_up_ua")
        self.i_dn = Grid(pv, [float(x) for x in _req(pump, "i_dn_ua", "pump")], False, "pump.i_dn_ua")
        pfd = _req(p, "pfd", "")
        self.t_on = float(_req(pfd, "t_on_ps", "pfd"))
        self.offset = float(_req(pfd, "offset_ps", "pfd") if offset_ps is None else offset_ps)
        self.cf = float(_req(p, "cf_ff", ""))
        bias = _req(p, "bias", "")
        bv = [float(x) for x in _req(bias, "tau_vctrl", "bias")]
        self.tau_p = Grid(bv, [float(x) for x in _req(bias, "tau_p_ps", "bias")], True, "bias.tau_p_ps")
        self.tau_n = Grid(bv, [float(x) for x in _req(bias, "tau_n_ps", "bias")], True, "bias.tau_n_ps")
        park = _req(p, "park", "")
        self.v_park = float(_req(park, "v_park", "park"))
        self.tau_park = float(_req(park, "tau_ps", "park"))
        vw = _req(p, "vwin", "")
        self.v_hi, self.v_lo = float(_req(vw, "v_hi", "vwin")), float(_req(vw, "v_lo", "vwin"))
        # the thresholds of the opposite crossings (hysteresis)
        self.v_hi_off = float(_req(vw, "v_hi_fall", "vwin"))
        self.v_lo_off = float(_req(vw, "v_lo_fall", "vwin"))
        # the comparators' delays, each output's own edge
        self.t_hi_rise = float(_req(vw, "t_hi_rise_ps", "vwin"))
        self.t_hi_fall = float(_req(vw, "t_hi_fall_ps", "vwin"))
        self.t_lo_rise = float(_req(vw, "t_lo_rise_ps", "vwin"))
        self.t_lo_fall = float(_req(vw, "t_lo_fall_ps", "vwin"))
        win = _req(p, "win", "")
        self.tau_lag_w = float(_req(win, "tau_w_lag_ps", "win"))
        self.tau_lead_w = float(_req(win, "tau_w_lead_ps", "win"))
        # the window's thresholds are offsets of the detector's inputs (benches/model/flags.sp);
        # the model's fb edge already carries offset_ps, so the window takes it back out
        self.thr_lag_w = self.tau_lag_w + self.offset
        self.thr_lead_w = self.tau_lead_w - self.offset
        # the harmonic detector: each tap's sample instant after p8's rise, as that tap's
        # edge sees it (benches/model/flags.sp), and its clock's delay after p8 (t_ck_ps)
        hd = _req(p, "hdet", "")
        self.h_taps = tuple(float(_req(hd, f"tap{k}_ps", "hdet")) for k in (2, 3, 6, 7))
        self.h_ck = float(_req(hd, "t_ck_ps", "hdet"))
        # the skew decisions' constants: theta_lo = -(c_lo + H), theta_hi = +(c_hi + 1.5 H)
        sk = _req(p, "skew", "")
        self.c_lo = float(_req(sk, "c_lo_ps", "skew"))
        self.c_hi = float(_req(sk, "c_hi_ps", "skew"))
        self.t_path = float(_req(_req(p, "path", ""), "t_mux_obuf_ps", "path"))
        self.t_div = float(_req(_req(p, "div", ""), "t_ps", "div"))
        self.t_q = float(_req(_req(p, "flop", ""), "t_ps", "flop"))  # decision flop + inverter
        # the tree: the delay given, or the loop bench's fixture as measured at the corner
        self.tree = float(_req(_req(p, "tree", ""), "t_ps", "tree") if tree_ps is None else tree_ps)
        self.tree_ramps = []                        # (t0, t1, size): the tree's ramps
        for r in tree_ramps:
            self.add_tree_ramp(*r)

        # temperature
        self.temp_ramp = temp_ramp
        self.temp = float(_req(p, "temp", "") if temp is None else temp)
        if temp_ramp:
            self.temp = float(temp_ramp[2])
        self._grid_temp = None
        self._grids = {k: {} for k in self._tabs}    # part -> band -> Grid at _grid_temp
        self._grid_base = {k: {} for k in self._tabs}
        self._grid_gen = 0          # counts the grids' rebuilds (a new temperature)
        self._t_recheck = -math.inf  # before it the temperature cannot have moved 0.02 C
        self._recheck_ramp = None   # the ramp that _t_recheck was computed for
        self._plan = None           # the current band word's grids (_line_grids)

        # input clock and divider
        self.sched = Schedule(t0, 1000.0 / fin)
        self.k0 = int(k0)
        self.n = 0                                  # next input edge to enter the line

        # analog state
        v = self.v_park if v0 is None else float(v0)
        self.v = v                                  # vctrl
        self.t_v = 0.0
        self.u_p = v                                # the bias's vbp and vbn, as vctrl
        self.u_n = v
        self.t_ve = 0.0
        self.out = (0, 0, 1, 1)                     # band word, sel, cp_rst, pd_rst
        self.t_now = 0.0
        # detector
        self.heap = []
        self.seq = 0
        self.en = False
        self.up = self.dn = False
        self.t_up = self.t_dn = 0.0
        self.t_busy = -1e30                          # flops in their reset until then
        self.n_up = self.n_dn = 0
        self.pair = 1                                # input edges between the paired edges
        self.last_p1 = -1e30
        # flags
        self.flag = [0] * N_FLAGS
        self.events = []
        self.hi_state = 1 if v > self.v_hi else 0
        self.lo_state = 1 if v < self.v_lo else 0
        for i, val in ((VC_HI, self.hi_state), (VC_LO, self.lo_state)):
            self._emit(0.0, i, val)
        # per-edge figures since the last take_stats()
        self.err_last = 0.0
        self.err_max = 0.0
        self.d_last = 0.0
        self.t_ret_last = 0.0
        self.skew_max = 0.0                         # largest |skew| since take_stats (track_skew)
        self.last_skew_max = 0.0                    # skew_max as take_stats last read it
        self.h_last = 0.0                           # the half cell H of the last edge
        self.tap_log = None                         # a list: (t_n, taps p_0..p_8, sel) of every edge
        self.edges = 0
        self.t_pulse = 0.0
        self.edge_log = None                        # a list: (t_n, D_n - T) of every edge

    # ---------------------------------------------------------------- tables
    def _temp_at(self, t):
        r = self.temp_ramp
        if not r:
            return self.temp
        if t <= r[0]:
            return r[2]
        if t >= r[1]:
            return r[3]
        return r[2] + (r[3] - r[2]) * (t - r[0]) / (r[1] - r[0])

    def _temp_weights(self, b, temp):
        """[(temperature index, weight)] that read band b at temp: the temperature itself when
        it is measured there (within 0.01 C), else the two measured temperatures around it
        (linear); TableRange beyond them (nothing is extrapolated)."""
        if not 0 <= b < self.n_sub:
            raise TableRange(f"line band {b}: not a band of the table (0 to {self.n_sub - 1})")
        idx = self._band_temps[b]
        ts = [self.temps[i] for i in idx]
        for i, t in zip(idx, ts):
            if abs(t - temp) <= 0.01:
                return [(i, 1.0)]
        if not ts or temp < ts[0] or temp > ts[-1]:
            raise TableRange(f"line band {b}: {temp:g} C outside the temperatures it is "
                             f"measured at ({', '.join(f'{t:g}' for t in ts)} C)")
        k = bisect.bisect_right(ts, temp) - 1
        a = (temp - ts[k]) / (ts[k + 1] - ts[k])
        return [(idx[k], 1.0 - a), (idx[k + 1], a)]

    def _table_at(self, tab, temp, b):
        out = None
        for i, w in self._temp_weights(b, temp):
            row = np.array(tab[i][b], float) * w
            out = row if out is None else out + row
        return out.tolist()

    def _blend(self, tab, cache, base, b, temp, name="line"):
        """The grid of band b at temp: the per-temperature grids blended linearly."""
        g = cache.get(b)
        if g is None:
            bases = base.get(b)
            if bases is None:
                self._temp_weights(b, temp)     # a band outside the table raises here
                bases = {i: Grid(self._vs, [self.scale * float(x) for x in tab[i][b]], False,
                                 f"line.{name} band {b}")
                         for i in self._band_temps[b]}
                base[b] = bases
            wts = self._temp_weights(b, temp)
            if len(wts) == 1:
                g = bases[wts[0][0]]
            else:
                (i0, w0), (i1, w1) = wts
                g = Grid.__new__(Grid)
                g0, g1 = bases[i0], bases[i1]
                g.v0, g.inv, g.n, g.clamped = g0.v0, g0.inv, g0.n, g0.clamped
                g.v_end, g.name, g.held = g0.v_end, g0.name, 0
                g.ya = w0 * g0.ya + w1 * g1.ya
                g.y = g.ya.tolist()
            cache[b] = g
        return g

    def _cell(self, b, temp):
        """A cell's static delay at band b against vctrl (both stages at the same vctrl): the
        lookup that the logic bench (tests/logic) uses to design its cases."""
        gn, gp = self._grid("cn", b, temp), self._grid("cp", b, temp)
        return lambda v: gn(v) + gp(v)

    def _tin(self, b, temp):
        """The input stage's static delay at cell 0's band b against vctrl (as _cell)."""
        gn, gp = self._grid("tn", b, temp), self._grid("tp", b, temp)
        return lambda v: gn(v) + gp(v)

    _tin_const = None  # the input stage is always a table (_tin is never None)

    @property
    def ve(self):
        """The bias's state as one vctrl, the mean of u_n and u_p (for a caller that reads the
        line at one voltage, as the logic bench's checks do)."""
        return 0.5 * (self.u_n + self.u_p)

    def _grid(self, part, b, temp):
        """The grid of one stage of band b at temp: part "cn" and "cp" a cell's vbn- and
        vbp-starved stages, "tn" and "tp" the input stage's."""
        g = self._grids[part].get(b)
        return g if g is not None else self._blend(self._tabs[part], self._grids[part],
                                                   self._grid_base[part], b, temp, part)

    def _check_temp(self, t):
        if self.temp_ramp is None and self._grid_temp is not None:
            return
        if self._grid_temp is not None and self.temp_ramp is self._recheck_ramp and t < self._t_recheck:
            return   # the ramp cannot have moved the temperature 0.02 C since the grids' own
        temp = self._temp_at(t)
        if self._grid_temp is None or abs(temp - self._grid_temp) > 0.02:
            self._grid_temp = temp
            self.temp = temp
            self._grids = {k: {} for k in self._tabs}
            self._grid_gen += 1
            # (a ramp set or changed after this, as tests/logic's ramp cases set theirs on a
            # running Analog, is checked at every edge again until the grids' next rebuild)
            self._recheck_ramp = self.temp_ramp
            self._t_recheck = self._recheck_after(t)

    def _recheck_after(self, t):
        """The time before which the ramp's temperature stays within 0.02 C of its value at
        t (the grids' temperature, set at t): the ramp is linear from r[0] to r[1] and
        constant outside, so it moves at most |rate| (t' - max(t, r[0])) by t'. A margin of
        1e-6 of the span keeps the check on the safe side of rounding: up to that time the
        per-edge check would find no change either, so skipping it leaves every figure as it
        is."""
        r = self.temp_ramp
        if not r or r[1] <= r[0] or r[3] == r[2]:
            return math.inf
        rate = abs(r[3] - r[2]) / (r[1] - r[0])
        return max(t, r[0]) + 0.02 / rate * (1.0 - 1e-6)

    # ---------------------------------------------------------------- helpers
    def _emit(self, t, i, val):
        if self.flag[i] != val:
            self.flag[i] = val
            self.events.append((t, i, val))

    def _v_to(self, t):
        """vctrl at time t (the park's relaxation while cp_rst; the pump acts in _end)."""
        if t > self.t_v:
            if self.out[2]:
                self.v = self.v_park + (self.v - self.v_park) * math.exp((self.t_v - t) / self.tau_park)
            self.t_v = t
        return self.v

    def _bias_to(self, t):
        """The bias's two poles brought up to time t, vctrl constant since the last update
        (the exact step of two cascaded first-order lags; the header's equations)."""
        dt = t - self.t_ve
        if dt <= 0.0:
            return
        self.t_ve = t
        v = self.v
        # the poles' grids read as Grid.__call__ reads them, inline (the same arithmetic);
        # a reading beyond a table's ends goes through the Grid (held at the end, counted)
        g = self.tau_p
        x = (self.u_p - g.v0) * g.inv
        i = int(x)
        if x >= 0.0 and i < g.n - 1:
            y = g.y
            tp = y[i] + (y[i + 1] - y[i]) * (x - i)
        else:
            tp = g(self.u_p)
        g = self.tau_n
        x = (self.u_n - g.v0) * g.inv
        i = int(x)
        if x >= 0.0 and i < g.n - 1:
            y = g.y
            tn = y[i] + (y[i + 1] - y[i]) * (x - i)
        else:
            tn = g(self.u_n)
        ep = math.exp(-dt / tp)
        en = math.exp(-dt / tn)
        xp = self.u_p - v
        if abs(tp - tn) > 1e-6 * tp:
            cross = xp * tp / (tp - tn) * (ep - en)
        else:
            cross = xp * (dt / tp) * ep
        self.u_n = v + (self.u_n - v) * en + cross
        self.u_p = v + xp * ep

    # ---------------------------------------------------------------- the tree
    def add_tree_ramp(self, t0_ps, span_ps, size_ps):
        """A ramp of the tree's delay: from t0_ps (the analog part's time) over span_ps by
        size_ps (linear; held at +size_ps after it). Ramps add up, so any number of segments
        make a profile (e.g. +60 ps over 1 us, then -60 ps over the next 1 us: two ramps). A
        ramp changes the return edges that reach the tree from t0_ps on; the edges already
        through the tree are not moved. span_ps 0 is a step."""
        t0, span, size = float(t0_ps), float(span_ps), float(size_ps)
        if span < 0:
            raise ValueError("add_tree_ramp: a negative span")
        self.tree_ramps.append((t0, t0 + span, size))

    def tree_at(self, t):
        """The tree's delay (ps) for an edge that reaches the tree at time t (clk_out's edge):
        tree_ps plus every ramp's part by then."""
        d = self.tree
        for t0, t1, size in self.tree_ramps:
            if t >= t1:
                d += size
            elif t > t0:
                d += size * (t - t0) / (t1 - t0)
        return d

    def skew_thresholds(self, band, un=None, up=None, temp=None):
        """(theta_lo, theta_hi, H) in ps for a band word at the bias's gates u_n and u_p (in
        vctrl's terms; default the bias's present state), as run_until forms them: H = half
        of the mean of cells 1 and 5's delays (each cell's stages at u_n and u_p),
        theta_lo = -(c_lo + H), theta_hi = c_hi + 1.5 H. late = 1 for x > theta_lo, over = 1
        for x > theta_hi, x = t(return edge) - t(clk_in edge)."""
        temp = self.temp if temp is None else temp
        un = self.u_n if un is None else un
        up = self.u_p if up is None else up
        bands = cell_bands(band, self.bits)
        cell = lambda k: (self._grid("cn", bands[k], temp)(un)
                          + self._grid("cp", bands[k], temp)(up))
        h = 0.25 * (cell(1) + cell(5))
        return -(self.c_lo + h), self.c_hi + 1.5 * h, h

    def tau_held(self):
        """Bias updates that read a pole's table beyond its measured levels (held at the end)."""
        return self.tau_p.held + self.tau_n.held

    def _push(self, t, kind, n=0):
        self.seq += 1
        heapq.heappush(self.heap, (t, self.seq, kind, n))

    def _charge(self, t):
        """Both of up and dn end at t: the pump's charge onto CF."""
        w_up = t - self.t_up if self.up else 0.0
        w_dn = t - self.t_dn if self.dn else 0.0
        if self.up and self.dn:
            self.pair = self.n_up - self.n_dn   # 1: the line's edge n against the input's n+1
        self.up = self.dn = False
        self.t_pulse += w_up + w_dn
        if self.out[2]:
            return  # pump off while parked
        v = self._v_to(t)
        self._bias_to(t)                                   # the bias up to the charge
        up = self.u_p                                      # the pump's mirror is on vbp
        gu, gd = self.i_up, self.i_dn
        x = (up - gu.v0) * gu.inv
        i = int(x)
        if x >= 0.0 and i < gu.n - 1 and gd.v0 == gu.v0 and gd.inv == gu.inv:
            # both grids read as Grid.__call__ reads them, inline (the same arithmetic)
            y = gu.y
            iu = y[i] + (y[i + 1] - y[i]) * (x - i)
            y = gd.y
            idn = y[i] + (y[i + 1] - y[i]) * (x - i)
        else:
            iu, idn = gu(up), gd(up)
        q = iu * w_up - idn * w_dn                         # uA * ps = 1e-18 C
        v += q * 1e-3 / self.cf                            # / fF -> V
        self.v = min(max(v, 0.0), self.vdd)

    def _detector(self, t_lim):
        """Detector events before t_lim, in time order."""
        heap = self.heap
        while heap and heap[0][0] < t_lim:
            t, _, kind, n = heapq.heappop(heap)
            if kind == _P1:
                en = not self.out[3]
                if en != self.en:
                    self.en = en
                    if not en and (self.up or self.dn):
                        self._charge(t)
                    self.t_busy = -1e30
                continue
            if not self.en:
                continue
            if kind == _END:
                self._charge(t)
                continue
            if t < self.t_busy:
                continue  # the flops are in their reset
            if kind == _REF:
                if not self.up:
                    self.up = True
                    self.t_up = t
                    self.n_up = n
                    self._emit(t + self.t_q, LEAD_W, 1 if (self.dn and t - self.t_dn > self.thr_lead_w) else 0)
                    if self.dn:
                        self.t_busy = t + self.t_on
                        self._push(t + self.t_on, _END)
            else:  # _FB
                if not self.dn:
                    self.dn = True
                    self.t_dn = t
                    self.n_dn = n
                    self._emit(t + self.t_q, LAG, 1 if self.up else 0)
                    self._emit(t + self.t_q, LAG_W, 1 if (self.up and t - self.t_up > self.thr_lag_w) else 0)
                    if self.up:
                        self.t_busy = t + self.t_on
                        self._push(t + self.t_on, _END)

    # ---------------------------------------------------------------- clocks
    def clk_edges(self, m):
        """clk_lg's rising and falling edge times of logic cycle m."""
        n = 8 * m + self.k0
        return self.sched.edge(n) + self.t_div, self.sched.edge(n + 4) + self.t_div

    def cycle_of(self, t):
        """The first logic cycle whose rising edge is at or after t."""
        n = self.sched.first_after(t - self.t_div)
        return max(0, -((self.k0 - n) // 8))

    # ---------------------------------------------------------------- the run
    def set_outputs(self, t, band, sel, cp_rst, pd_rst):
        """The controller's outputs from time t on (t >= the last run_until's limit)."""
        self._v_to(t)
        old = self.out
        self.out = (band, sel, cp_rst, pd_rst)
        if (not pd_rst) != self.en and self.last_p1 >= t:
            self._push(self.last_p1, _P1)   # an edge already in the line retimes it

    _bands = None
    _d_key = None

    def _band_plan(self, band, sel):
        """For a band word: the distinct cell bands, cell 0's slot, and per slot the count of
        cells among cells 0..1, 0..2, 0..5, 0..6 (the harmonic detector's taps 2, 3, 6, 7),
        0..7 and 0..sel-1 (the line's sums as a few products)."""
        bands = cell_bands(band, self.bits)
        dist = sorted(set(bands))
        slot = {b: j for j, b in enumerate(dist)}
        cnt = lambda ks: [sum(1 for k in ks if bands[k] == b) for b in dist]
        nh = tuple(cnt(range(k)) for k in (2, 3, 6, 7))
        # the half cell H of the skew decisions: a quarter of cells 1 and 5 (counts by slot)
        nhc = cnt((1, 5))
        return (dist, slot[bands[0]], nh, cnt(range(8)), cnt(range(sel)), bands[0], nhc)

    def _line_grids(self, band, sel, temp):
        """The grids that each input edge reads for a band word at the grids' temperature,
        looked up once per band word (and temperature) rather than once per edge: the input
        stage's two (cell 0's band) and each distinct band's two stages."""
        key = (band, sel, self._grid_gen)
        if self._plan is not None and self._plan[0] == key:
            return self._plan[1]
        dist, s0, nh, n8, nsel, b0, _ = self._band_plan(band, sel)
        grid = self._grid
        gn = [grid("cn", b, temp) for b in dist]
        gp = [grid("cp", b, temp) for b in dist]
        gtn, gtp = grid("tn", b0, temp), grid("tp", b0, temp)
        g0 = gtn
        for g in gn + gp + [gtp]:
            if (g.v0, g.inv, g.n) != (g0.v0, g0.inv, g0.n):
                raise ValueError("the line's grids do not share one vctrl grid")
        plan = (gn, gp, [g.y for g in gn], [g.y for g in gp], gtn, gtp, gtn.y, gtp.y,
                g0.v0, g0.inv, g0.n - 1)
        self._plan = (key, plan)
        return plan

    def run_until(self, t_b):
        """Every input edge before t_b, and every detector event before t_b."""
        band, sel, cp_rst, pd_rst = self.out
        if self._bands is None or self._bands[0] != (band, sel):
            self._bands = ((band, sel), self._band_plan(band, sel))
        dist, s0, nh, n8, nsel, b0, nhc = self._bands[1]
        nh2, nh3, nh6, nh7 = nh
        rng = range(len(dist))
        d_key = (band, sel)
        nd = len(dist)
        sched = self.sched
        en_target = not pd_rst
        v_hi, v_lo = self.v_hi, self.v_lo
        v_hi_off, v_lo_off = self.v_hi_off, self.v_lo_off
        t_hr, t_hf, t_lr, t_lf = self.t_hi_rise, self.t_hi_fall, self.t_lo_rise, self.t_lo_fall
        offset, t_q = self.offset, self.t_q
        h2, h3, h6, h7 = self.h_taps
        t_hq = self.h_ck + t_q
        grid = self._grid
        t_path, tree = self.t_path, self.tree
        ramps = self.tree_ramps
        c_lo, c_hi = self.c_lo, self.c_hi
        taps = self.tap_log
        bits = cell_bands(band, self.bits)
        slot_of = [dist.index(b) for b in bits]
        emit, push, level = self._emit, self._push, sched.level
        exp = math.exp
        err_max = self.err_max
        n = self.n
        heap = self.heap
        # the schedule's last segment (the segments do not change within run_until): its
        # edges, period and level as Schedule.edge, period_at and level give them, inline
        ln0, lt0, lper = sched.seg[-1]
        lhalf = 0.5
        floor = math.floor
        gen = None
        flag, events, heappush = self.flag, self.events, heapq.heappush
        while True:
            if n >= ln0:
                tn = lt0 + (n - ln0) * lper
                per = lper
            else:
                tn = sched.edge(n)
                per = sched.period_at(n)
            if tn >= t_b:
                break
            if heap and heap[0][0] < tn:
                self._detector(tn)
            if self.temp_ramp is not None or self._grid_temp is None:
                self._check_temp(tn)
            if self._grid_gen != gen:
                temp = self._grid_temp
                gn, gp, yn, yp, gtn, gtp, ytn, ytp, gv0, ginv, glast = self._line_grids(band, sel, temp)
                gen = self._grid_gen
            # bias: the line's gates follow vctrl through the bias's two poles
            v = self._v_to(tn) if cp_rst else self.v
            self._bias_to(tn)
            un, up = self.u_n, self.u_p
            # window comparators (on vctrl itself)
            if self.hi_state:
                if v < v_hi_off:
                    self.hi_state = 0
                    emit(tn + t_hf, VC_HI, 0)
            elif v > v_hi:
                self.hi_state = 1
                emit(tn + t_hr, VC_HI, 1)
            if self.lo_state:
                if v > v_lo_off:
                    self.lo_state = 0
                    emit(tn + t_lf, VC_LO, 0)
            elif v < v_lo:
                self.lo_state = 1
                emit(tn + t_lr, VC_LO, 1)
            # the input stage, at the edge's entry
            # (each grid read as Grid.__call__ reads it, inline: the same arithmetic; a
            # reading at or beyond a table's end goes through the Grid itself)
            xn = (un - gv0) * ginv
            xp = (up - gv0) * ginv
            i_n = int(xn)
            i_p = int(xp)
            if xn >= 0.0 and xp >= 0.0 and i_n < glast and i_p < glast:
                fn = xn - i_n
                fp = xp - i_p
                a = ytn[i_n]
                c = ytp[i_p]
                t_in = (a + (ytn[i_n + 1] - a) * fn) + (c + (ytp[i_p + 1] - c) * fp)
            else:
                t_in = gtn(un) + gtp(up)
            p0 = tn + t_in
            self.seq += 1                                  # push(p0, _REF, n), inline
            heappush(heap, (p0, self.seq, _REF, n))
            if en_target != self.en:
                # the enable's retiming on p1 (cell 0 at the entry's bias)
                push(p0 + grid("cn", b0, temp)(un) + grid("cp", b0, temp)(up), _P1)
            # the cells, read at the middle of the edge's trip through the line: the bias
            # moves while the edge travels, so each cell is read at the time the edge passes
            # it, to first order the trip's middle. The trip's length is the last edge's D,
            # or, on the first edge of a new band word, D at the entry's bias.
            if d_key != self._d_key or self.d_last <= 0.0:
                d_est = 0.0
                for j in range(nd):
                    d_est += n8[j] * (grid("cn", dist[j], temp)(un) + grid("cp", dist[j], temp)(up))
                self._d_key = d_key
            else:
                d_est = self.d_last
            tm = p0 + 0.5 * d_est
            if self.heap and self.heap[0][0] < tm:
                self._detector(tm)
            if cp_rst:
                self._v_to(tm)
            self._bias_to(tm)
            un, up = self.u_n, self.u_p
            # the line: cell delays of the bands in use (each cell's vbn-starved stage at u_n,
            # its vbp-starved stage at u_p), and the tap sums
            xn = (un - gv0) * ginv
            xp = (up - gv0) * ginv
            i_n = int(xn)
            i_p = int(xp)
            if xn >= 0.0 and xp >= 0.0 and i_n < glast and i_p < glast:
                fn = xn - i_n
                fp = xp - i_p
                vals = []
                for j in rng:
                    ya = yn[j]
                    yb = yp[j]
                    a = ya[i_n]
                    c = yb[i_p]
                    vals.append((a + (ya[i_n + 1] - a) * fn) + (c + (yb[i_p + 1] - c) * fp))
            else:
                vals = [gn[j](un) + gp[j](up) for j in rng]
            if nd == 1:
                c = vals[0]
                c0 = c
                d2 = nh2[0] * c
                d3 = nh3[0] * c
                d6 = nh6[0] * c
                d7 = nh7[0] * c
                dl = n8[0] * c
                dsel = nsel[0] * c
                hc = nhc[0] * c
            else:
                c0 = vals[s0]
                d2 = d3 = d6 = d7 = dl = dsel = hc = 0.0
                for j in range(nd):
                    x = vals[j]
                    d2 += nh2[j] * x
                    d3 += nh3[j] * x
                    d6 += nh6[j] * x
                    d7 += nh7[j] * x
                    dl += n8[j] * x
                    dsel += nsel[j] * x
                    hc += nhc[j] * x
            self.seq += 1                                  # push(p0 + dl + offset, _FB, n)
            heappush(heap, (p0 + dl + offset, self.seq, _FB, n))
            self.last_p1 = p0 + c0
            # figures
            err = dl - per
            if self.edge_log is not None:
                self.edge_log.append((tn, err))
            if err > err_max:
                err_max = err
            elif -err > err_max:
                err_max = -err
            # hdet: taps 2, 3 low and 6, 7 high at p8's rise (p0 + dl) + h_k as each tap's
            # edge sees it; tap k's level at time x is clk_in's at x - t_in - d_k, so at
            # tn + dl - d_k + h_k (the rising edges' delays, the edge's own cell reading)
            val = 1
            for dk, hk, want in ((d2, h2, 0), (d3, h3, 0), (d6, h6, 1), (d7, h7, 1)):
                ts = tn + dl - dk + hk
                if ts >= lt0:
                    x = (ts - lt0) / lper
                    lv = 1 if (x - floor(x)) < lhalf else 0
                else:
                    lv = level(ts)
                if lv != want:
                    val = 0
                    break
            if flag[HDET] != val:                          # emit(p8 + t_ck + t_q, HDET, val)
                flag[HDET] = val
                events.append((p0 + dl + t_hq, HDET, val))
            # mux, tree (its delay as the edge reaches it), the two skew decisions: late
            # samples clk_in at t_ret - theta_lo, over at t_ret - theta_hi, theta_lo =
            # -(c_lo + H), theta_hi = c_hi + 1.5 H, H = (cell 1 + cell 5) / 4 as read here
            t_out = p0 + dsel + t_path
            if ramps:
                t_ret = t_out + self.tree_at(t_out)
            else:
                t_ret = t_out + tree
            h = 0.25 * hc
            for fi, ts in ((LATE, t_ret + c_lo + h), (OVER, t_ret - c_hi - 1.5 * h)):
                if ts >= lt0:
                    x = (ts - lt0) / lper
                    val = 1 if (x - floor(x)) < lhalf else 0
                else:
                    val = level(ts)
                if flag[fi] != val:                        # emit(ts + t_q, fi, val), inline
                    flag[fi] = val
                    events.append((ts + t_q, fi, val))
            # the return edge's skew, folded to the nearest input edge
            xs = (t_ret - tn) / per
            sk = abs(xs - round(xs)) * per
            if sk > self.skew_max:
                self.skew_max = sk
            if taps is not None:
                if nd == 1:
                    cells = [vals[0]] * 8
                else:
                    cells = [vals[slot_of[k]] for k in range(8)]
                tp = [p0]
                for ck in cells:
                    tp.append(tp[-1] + ck)
                # the taps' falling edges' excess delay (the input stage's and cells
                # 0..k-1's falling less rising delays), read at the bias's mean
                ve = 0.5 * (un + up)
                f = grid("tf", b0, temp)(ve)
                fall = [f]
                for k in range(7):
                    f += grid("cf", bits[k], temp)(ve)
                    fall.append(f)
                taps.append((tn, per, tp, sel, fall))
            n += 1
            self.n = n
            self.edges += 1
            self.err_last = err
            self.d_last = dl
            self.t_ret_last = t_ret - tn
            self.h_last = h
        self.err_max = err_max
        if self.heap and self.heap[0][0] < t_b:
            self._detector(t_b)
        self._v_to(t_b)
        self.t_now = t_b

    def take_stats(self):
        """(last D - T, largest |D - T|, last D, last skew) since the previous call; the
        largest |skew| since then is skew_max (read it before this call clears it)."""
        per = self.period()
        x = self.t_ret_last / per
        r = (self.err_last, self.err_max, self.d_last, (x - round(x)) * per)
        self.err_max = 0.0
        self.last_skew_max = self.skew_max
        self.skew_max = 0.0
        return r

    def period(self):
        return self.sched.period_at(max(0, self.n - 1))

    def line_delay(self, band, v, temp=None):
        """D at vctrl v for a band word, the scale included (a helper for case design)."""
        temp = self.temp if temp is None else temp
        tot = 0.0
        for b in cell_bands(band, self.bits):
            tab = [self.scale * x for x in self._table_at(self._cell_tab, temp, b)]
            tot += Grid(self._vs, tab)(v)
        return tot


# ---------------------------------------------------------------- the band decode
# The line has CELLS cells; cell k takes band[bits*k + bits-1 : bits*k], its sub-band
# s_k = b0 + 2 b1 + 4 b2 + ... (0 fastest). Band code L = 0 .. CELLS * (2 ** bits - 1):
# s = L / 8, r = L % 8, cells 0..r-1 at sub-band s + 1 and the others at s, so that the sum
# of the eight cells' sub-bands is L. The number of bits a cell is read from the line itself
# (cells/vcdl.sp: its band ports over its eight cells; 24 ports, 3 bits, on the line of
# 0570d0c, 40 ports, 5 bits, on the line of the sub-bands of issue 14), or from a parameter
# file's table (table_bits: one entry a sub-band).
CELLS = 8


def line_bits(path=None):
    """A cell's band bits on the line of cells/vcdl.sp: its band ports (band0 .. bandN-1,
    consecutive) over its eight cells. Raises ValueError when the ports are not a whole
    number of bits a cell."""
    import re
    from pathlib import Path
    path = Path(path) if path else Path(__file__).resolve().parent.parent / "cells" / "vcdl.sp"
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(r"(?im)^\.subckt\s+vcdl\s+(.*)$", text)
    if not m:
        raise ValueError(f"{path}: no .subckt vcdl")
    idx = sorted(int(x) for x in re.findall(r"\bband(\d+)\b", m.group(1)))
    if not idx or idx != list(range(len(idx))) or len(idx) % CELLS:
        raise ValueError(f"{path}: vcdl's band ports are not band0, band1, ... consecutive, "
                         f"a multiple of {CELLS} ({len(idx)} of them)")
    return len(idx) // CELLS


def table_bits(cell):
    """A cell's band bits of a parameter file's line table cell_ps[temp][band][v]: its
    number of bands, a power of two (8 on the line of three bits, 32 on five)."""
    n = len(cell[0])
    bits = n.bit_length() - 1
    if n < 2 or (1 << bits) != n or any(len(row) != n for row in cell):
        raise ValueError(f"line.cell_ps: {n} bands a temperature, not a power of two at every temperature")
    return bits


def _bits(bits):
    return line_bits() if bits is None else int(bits)


def code_max(bits=None):
    """The band limit: every cell at its slowest sub-band (56 at three bits, 248 at five)."""
    return CELLS * ((1 << _bits(bits)) - 1)


def cell_bands(word, bits=None):
    """The eight cells' sub-bands of a band word (cell k's bits band[bits*k+bits-1:bits*k])."""
    bits = _bits(bits)
    mask = (1 << bits) - 1
    return [(int(word) >> (bits * k)) & mask for k in range(CELLS)]


def code_bands(code, bits=None):
    """The eight cells' sub-bands at band code L (cells 0..r-1 at s + 1, the others at s);
    ValueError outside 0 .. code_max."""
    top = code_max(bits)
    code = int(code)
    if not 0 <= code <= top:
        raise ValueError(f"band code {code} outside 0 .. {top}")
    s, r = divmod(code, CELLS)
    return [s + 1 if k < r else s for k in range(CELLS)]


def band_word(code, bits=None):
    """The controller's band decode of code L: cells 0..r-1 at sub-band s + 1, the others s."""
    bits = _bits(bits)
    w = 0
    for k, b in enumerate(code_bands(code, bits)):
        w |= b << (bits * k)
    return w


def band_code(word, bits=None):
    """The sum of the eight cells' sub-bands (L for a proper decode)."""
    return sum(cell_bands(word, bits))


def used_bands(code, bits=None):
    """The sub-bands that band code L puts on the line: {s} at r = 0, else {s, s + 1}."""
    return sorted(set(code_bands(code, bits)))


def line_gain(p, code, v, temp=None, h=0.001):
    """The line's delay D (ps) and gain K = dD/dvctrl (ps/V) at band code `code` and vctrl v,
    at temp (the file's by default), on the model's own interpolant (the bench's loop gain)."""
    a = Analog(p, temp=temp, tree_ps=0.0)
    word = band_word(code, a.bits)
    lo, hi = max(v - h, a._vs[0]), min(v + h, a._vs[-1])
    return a.line_delay(word, v), (a.line_delay(word, hi) - a.line_delay(word, lo)) / (hi - lo)


def mux8_d_sw(p):
    """mux8's retiming delay d_sw (ps): the clocking edge (the falling edge of tap k + 1, k the
    tap in the tree) to the tree's switch, in the taps' own time, measured at the parameter
    file's corner by model/measure.py (scope model) from benches/blocks/mux8.sp: mux8.d_sw_ps
    (the largest over the +1 steps of d_retime less the old tap's input inverter delay). A file
    with no such figure (another scope) raises KeyError: the track row is never judged on a
    figure that its corner did not measure."""
    m = p.get("mux8") or {}
    if m.get("d_sw_ps") is None:
        raise KeyError(f"mux8 retiming: the parameter file (corner {p.get('corner')!r}) has no "
                       "mux8.d_sw_ps: measure it with model/measure.py --scope model")
    return float(m["d_sw_ps"])


def mux8_output(tap_edges, changes, d_sw):
    """clk_out as mux8 makes it from its taps' edges and the logic's select (cells/mux8.sp),
    in the taps' own time (the mux-and-obuf path adds the same t_mux_obuf_ps to every edge).

    tap_edges  for each tap k = 0..7 its transitions [(t, level)], time-ordered, alternating
    changes    the select that the logic drives: [(t, sel)], time-ordered, sel in force from t
               on; the first entry is the select in the tree from its time
    d_sw       the retiming's delay (ps): the clocking edge to the tree's switch (mux8_d_sw)

    With tap k in the tree, the retiming flops take the select at every falling edge of tap
    k + 1 (mod 8), t_ck (the clock tree passes that tap). At the first t_ck at which the
    logic's select s differs from k, one level of the tree (the Gray code's) switches from
    tap k to tap s at

        t_sw = t_ck + d_sw,

    and the output is the level of the tap in the tree:

        out(t) = p_k(t) for t < t_sw,   p_s(t) for t >= t_sw,

    so at t_sw it moves where p_k(t_sw) != p_s(t_sw), and it follows tap s's edges after.
    The next clocking edges are tap s + 1's falling edges from t_sw on. A select that
    changes twice before a clocking edge is taken at its later value; a change of more than
    one tap (more than one Gray level at once; none in lock, where sel steps by one) is
    taken as one switch too.

    Returns (transitions, switches): the output's transitions [(t, level)], time-ordered,
    each a change of level; and the switches [(t_change, t_ck, t_sw, old, new)], t_change
    the logic's change that the switch took."""
    import bisect
    times = [[t for t, _ in e] for e in tap_edges]
    falls = [[t for t, v in e if v == 0] for e in tap_edges]

    def level(k, t):
        i = bisect.bisect_right(times[k], t) - 1
        if i < 0:
            return 1 - tap_edges[k][0][1] if tap_edges[k] else 0
        return tap_edges[k][i][1]

    if not changes:
        raise ValueError("mux8_output: no select")
    t_start, cur = changes[0][0], changes[0][1] % 8
    # the tree's segments: (from, tap)
    segs = [(t_start, cur, None)]
    switches = []
    t_from = t_start
    j = 1
    while j < len(changes):
        t_c, s = changes[j][0], changes[j][1] % 8
        if s == cur:
            j += 1
            continue
        # the first clocking edge (tap cur + 1's fall) after the change and after the last switch
        f = falls[(cur + 1) % 8]
        i = bisect.bisect_right(f, max(t_c, t_from))
        if i >= len(f):
            break                                   # no clocking edge left: the tree keeps cur
        t_ck = f[i]
        # a later change before that edge: the flops take the later select
        if j + 1 < len(changes) and changes[j + 1][0] <= t_ck:
            j += 1
            continue
        t_sw = t_ck + d_sw
        switches.append((t_c, t_ck, t_sw, cur, s))
        segs.append((t_sw, s, cur))
        cur, t_from = s, t_sw
        j += 1
    out = []
    for n, (ta, k, old) in enumerate(segs):
        tb = segs[n + 1][0] if n + 1 < len(segs) else math.inf
        if old is not None and level(old, ta) != level(k, ta):
            out.append((ta, level(k, ta)))
        i0 = bisect.bisect_left(times[k], ta)
        i1 = bisect.bisect_left(times[k], tb)
        out.extend(tap_edges[k][i0:i1])
    tr = []
    for t, v in out:
        if not tr or v != tr[-1][1]:
            tr.append((t, v))
    return tr, switches
