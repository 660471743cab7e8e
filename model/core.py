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
  line          cell k's delay c_k(n) = cell(b_k, ve, temp) * scale, b_k = band[3k+2:3k],
                read from the per-cell tables at the edge's entry time t_n; the input stage
                t_in (cell 0's band bits); taps p_k(n) = t_n + t_in + c_0 + ... + c_{k-1};
                D_n = p_8(n) - p_0(n); the error e_n = D_n - T.
  bias          ve follows vctrl with the first-order lag tau_b:
                ve += (v - ve) * (1 - exp(-dt / tau_b)) at each input edge.
  detector      events on p0 (ref) and p8 (fb, seen offset_ps later) rising edges, paired
                as they come: ref sets up, fb sets dn, both high -> both reset t_on later.
                Its enable is !pd_rst retimed on p1's rising edge (arming and disarming).
  pump          at each reset: dv = (I_up(v) * w_up - I_dn(v) * w_dn) / CF, with
                w = the time each of up and dn was high (t_on plus the lead for the
                earlier one), the measured currents against vctrl; off while cp_rst.
  park          while cp_rst: v -> v_park + (v - v_park) * exp(-dt / tau_park).
  vwin          vc_hi = v > v_hi, vc_lo = v < v_lo (released at v_hi_fall, v_lo_fall), after t_ps.
  lag           at dn's rise: up's level.  lag_w: at dn's rise, up high for more than
                tau_w.  lead_w: at up's rise, dn high for more than tau_w.
  hdet          clk_in's level at p4's falling edge + t_h (p4 falls t_in + c_0..c_3 after
                clk_in's falling edge): 1 when the line spans one period, 0 at two.
  mux, tree     the return edge of input edge n: p_sel(n) + t_mux_obuf + tree_ps, sel being
                the select in force when edge n enters (a select change takes effect from
                the next input cycle).  late = clk_in's level at (return edge - theta).
  divider       clk_lg rises t_div after input edge 8m + k0 and falls t_div after edge
                8m + k0 + 4.

Parameter keys beyond INTERFACE.md's format, optional: vwin.v_hi_fall and v_lo_fall (the
thresholds of the opposite crossings; else vwin.hyst_v, default 0.010 V), vwin.t_ps (the
comparators' delay, default 1000 ps), win.tau_w_lag_ps and tau_w_lead_ps (each flop's own
window; else tau_w_ps), flop.t_ps (a decision flop and its inverter, default 20 ps). pfd.offset_ps: the fb edge reaches the
detector's flops offset_ps after p8 (the detector's input imbalance; the pump's mismatch is
in the measured currents). The tables are resampled on a 0.5 mV grid and extrapolated
linearly below their first point and held above their last (the line's delay; Grid) or
held at both ends (the pump's currents).
"""
import bisect
import heapq
import json
import math
import numpy as np

# Flag indices of Analog.events (the controller's analog inputs).
LAG, LATE, VC_HI, VC_LO, HDET, LAG_W, LEAD_W = range(7)
FLAG_NAMES = ("lag", "late", "vc_hi", "vc_lo", "hdet", "lag_w", "lead_w")

# Detector event kinds (heap entries (time, seq, kind)).
_P1, _REF, _FB, _END = range(4)

_DV = 0.0005  # V, step of the uniform grid that the tables are resampled on


def load_params(path):
    """The parameter file (JSON; a first key "note" or a comment line is allowed)."""
    with open(path) as f:
        text = f.read()
    lines = [ln for ln in text.splitlines() if not ln.lstrip().startswith(("#", "//"))]
    return json.loads("\n".join(lines))


class Grid:
    """A table y(v) resampled on a uniform grid, for a cheap lookup per edge.

    Outside the table: the end values (clamped=True), or (clamped=False, the line) linear
    extrapolation of the first segment below the table and the last value above it (the
    line keeps slowing as its current falls, and its delay flattens as the starving devices
    turn fully on).
    """

    def __init__(self, vs, ys, clamped=False):
        self.v0 = vs[0]
        n = int(round((vs[-1] - vs[0]) / _DV)) + 1
        self.inv = (n - 1) / (vs[-1] - vs[0])
        self.n = n
        self.ya = np.interp(self.v0 + np.arange(n) / self.inv, vs, ys)
        # linear extrapolation is done at lookup from the end segments of the grid
        self.y = self.ya.tolist()
        self.clamped = clamped

    def __call__(self, v):
        x = (v - self.v0) * self.inv
        i = int(x)
        if x < 0.0:
            if self.clamped:
                return self.y[0]
            i = 0
        elif i >= self.n - 1:
            return self.y[-1]
        y0 = self.y[i]
        return y0 + (self.y[i + 1] - y0) * (x - i)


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
    tree_ps the tile tree's delay (return edge after clk_out)
    scale   multiplier on every cell delay and the input stage (the logic bench's knob)
    temp    temperature (C); temp_ramp = (t_start_ps, t_end_ps, temp_start, temp_end)
    v0      vctrl (and the bias's output) at time 0; default the park level
    t0      time of the first input edge; k0 the divider's phase (input edge of clk_lg's
            first rising edge)
    """

    def __init__(self, p, fin=4.0, tree_ps=200.0, scale=1.0, temp=None, temp_ramp=None,
                 v0=None, t0=100.0, k0=0, offset_ps=None):
        self.p = p
        self.vdd = float(p["vdd"])
        line = p["line"]
        self.temps = [float(x) for x in line["temps"]]
        vs = [float(x) for x in line["vctrl"]]
        self.scale = float(scale)
        self._cell_tab = line["cell_ps"]            # [temp][band][v]
        tin = line.get("t_in_ps", 0.0)
        self._tin_tab = tin if isinstance(tin, list) else None
        self._tin_const = None if isinstance(tin, list) else float(tin)
        self._vs = vs
        pump = p["pump"]
        self.i_up = Grid([float(x) for x in pump["vctrl"]], [float(x) for x in pump["i_up_ua"]], True)
        self.i_dn = Grid([float(x) for x in pump["vctrl"]], [float(x) for x in pump["i_dn_ua"]], True)
        self.t_on = float(p["pfd"]["t_on_ps"])
        self.offset = float(p["pfd"].get("offset_ps", 0.0) if offset_ps is None else offset_ps)
        self.cf = float(p["cf_ff"])
        self.tau_b = float(p["bias"]["tau_ps"])
        self.v_park = float(p["park"]["v_park"])
        self.tau_park = float(p["park"]["tau_ps"])
        vw = p["vwin"]
        self.v_hi, self.v_lo = float(vw["v_hi"]), float(vw["v_lo"])
        self.hyst = float(vw.get("hyst_v", 0.010))
        # the thresholds of the falling crossings (hysteresis), when measured
        self.v_hi_off = float(vw.get("v_hi_fall", self.v_hi - self.hyst))
        self.v_lo_off = float(vw.get("v_lo_fall", self.v_lo + self.hyst))
        self.t_vwin = float(vw.get("t_ps", 1000.0))
        self.tau_w = float(p["win"]["tau_w_ps"])
        self.tau_lag_w = float(p["win"].get("tau_w_lag_ps", self.tau_w))
        self.tau_lead_w = float(p["win"].get("tau_w_lead_ps", self.tau_w))
        self.t_h = float(p["hdet"]["t_ps"])
        self.theta = float(p["skew"]["theta_ps"])
        self.t_path = float(p["path"]["t_mux_obuf_ps"])
        self.t_div = float(p["div"]["t_ps"])
        self.t_q = float(p.get("flop", {}).get("t_ps", 20.0))  # decision flop + inverter
        self.tree = float(tree_ps)

        # temperature
        self.temp_ramp = temp_ramp
        self.temp = float(p.get("temp", 25.0) if temp is None else temp)
        if temp_ramp:
            self.temp = float(temp_ramp[2])
        self._grid_temp = None
        self._cells = {}                            # band -> Grid at _grid_temp
        self._tins = {}
        self._cell_base = {}
        self._tin_base = {}

        # input clock and divider
        self.sched = Schedule(t0, 1000.0 / fin)
        self.k0 = int(k0)
        self.n = 0                                  # next input edge to enter the line

        # analog state
        v = self.v_park if v0 is None else float(v0)
        self.v = v                                  # vctrl
        self.t_v = 0.0
        self.ve = v                                 # the bias's output (as a vctrl)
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
        self.flag = [0] * 7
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

    def _table_at(self, tab, temp, b):
        ts = self.temps
        if len(ts) == 1:
            return [float(x) for x in tab[0][b]]
        if temp <= ts[0]:
            i = 0
        elif temp >= ts[-1]:
            i = len(ts) - 2
        else:
            i = bisect.bisect_right(ts, temp) - 1
        a = (temp - ts[i]) / (ts[i + 1] - ts[i])
        r0, r1 = tab[i][b], tab[i + 1][b]
        return [float(x) + (float(y) - float(x)) * a for x, y in zip(r0, r1)]

    def _blend(self, tab, cache, base, b, temp):
        """The grid of band b at temp: the per-temperature grids blended linearly."""
        g = cache.get(b)
        if g is None:
            bases = base.get(b)
            if bases is None:
                bases = [Grid(self._vs, [self.scale * float(x) for x in tab[i][b & 7]])
                         for i in range(len(self.temps))]
                base[b] = bases
            ts = self.temps
            if len(ts) == 1:
                g = bases[0]
            else:
                if temp <= ts[0]:
                    i = 0
                elif temp >= ts[-1]:
                    i = len(ts) - 2
                else:
                    i = bisect.bisect_right(ts, temp) - 1
                a = (temp - ts[i]) / (ts[i + 1] - ts[i])
                g = Grid.__new__(Grid)
                g0, g1 = bases[i], bases[i + 1]
                g.v0, g.inv, g.n, g.clamped = g0.v0, g0.inv, g0.n, g0.clamped
                g.y = (g0.ya + a * (g1.ya - g0.ya)).tolist()
            cache[b] = g
        return g

    def _cell(self, b, temp):
        g = self._cells.get(b)
        return g if g is not None else self._blend(self._cell_tab, self._cells, self._cell_base, b, temp)

    def _tin(self, b, temp):
        if self._tin_tab is None:
            return None
        g = self._tins.get(b)
        return g if g is not None else self._blend(self._tin_tab, self._tins, self._tin_base, b, temp)

    def _check_temp(self, t):
        if self.temp_ramp is None and self._grid_temp is not None:
            return
        temp = self._temp_at(t)
        if self._grid_temp is None or abs(temp - self._grid_temp) > 0.02:
            self._grid_temp = temp
            self.temp = temp
            self._cells = {}
            self._tins = {}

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
        q = self.i_up(v) * w_up - self.i_dn(v) * w_dn       # uA * ps = 1e-18 C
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
                    self._emit(t + self.t_q, LEAD_W, 1 if (self.dn and t - self.t_dn > self.tau_lead_w) else 0)
                    if self.dn:
                        self.t_busy = t + self.t_on
                        self._push(t + self.t_on, _END)
            else:  # _FB
                if not self.dn:
                    self.dn = True
                    self.t_dn = t
                    self.n_dn = n
                    self._emit(t + self.t_q, LAG, 1 if self.up else 0)
                    self._emit(t + self.t_q, LAG_W, 1 if (self.up and t - self.t_up > self.tau_lag_w) else 0)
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

    def _band_plan(self, band, sel):
        """For a band word: the distinct cell bands, cell 0's slot, and per slot the count of
        cells among cells 0..3, 0..7 and 0..sel-1 (the line's sums as a few products)."""
        bands = [(band >> (3 * k)) & 7 for k in range(8)]
        dist = sorted(set(bands))
        slot = {b: j for j, b in enumerate(dist)}
        cnt = lambda ks: [sum(1 for k in ks if bands[k] == b) for b in dist]
        return (dist, slot[bands[0]], cnt(range(4)), cnt(range(8)), cnt(range(sel)), bands[0])

    def run_until(self, t_b):
        """Every input edge before t_b, and every detector event before t_b."""
        band, sel, cp_rst, pd_rst = self.out
        if self._bands is None or self._bands[0] != (band, sel):
            self._bands = ((band, sel), self._band_plan(band, sel))
        dist, s0, n4, n8, nsel, b0 = self._bands[1]
        nd = len(dist)
        sched = self.sched
        en_target = not pd_rst
        v_hi, v_lo, t_vwin = self.v_hi, self.v_lo, self.t_vwin
        v_hi_off, v_lo_off = self.v_hi_off, self.v_lo_off
        tau_b, offset, t_q, t_h = self.tau_b, self.offset, self.t_q, self.t_h
        t_ret0 = self.t_path + self.tree
        theta = self.theta
        emit, push, level = self._emit, self._push, sched.level
        exp = math.exp
        err_max = self.err_max
        n = self.n
        while True:
            tn = sched.edge(n)
            if tn >= t_b:
                break
            if self.heap and self.heap[0][0] < tn:
                self._detector(tn)
            per = sched.period_at(n)
            if self.temp_ramp is not None or self._grid_temp is None:
                self._check_temp(tn)
            temp = self._grid_temp
            # bias: the line follows vctrl through the first-order lag
            v = self._v_to(tn) if cp_rst else self.v
            dt = tn - self.t_ve
            if dt > 0:
                self.ve += (v - self.ve) * (1.0 - exp(-dt / tau_b))
                self.t_ve = tn
            ve = self.ve
            # window comparators (on vctrl itself)
            if self.hi_state:
                if v < v_hi_off:
                    self.hi_state = 0
                    emit(tn + t_vwin, VC_HI, 0)
            elif v > v_hi:
                self.hi_state = 1
                emit(tn + t_vwin, VC_HI, 1)
            if self.lo_state:
                if v > v_lo_off:
                    self.lo_state = 0
                    emit(tn + t_vwin, VC_LO, 0)
            elif v < v_lo:
                self.lo_state = 1
                emit(tn + t_vwin, VC_LO, 1)
            # the line: cell delays of the bands in use, and the tap sums
            if nd == 1:
                c = self._cell(dist[0], temp)(ve)
                c0 = c
                d4 = n4[0] * c
                dl = n8[0] * c
                dsel = nsel[0] * c
            else:
                vals = [self._cell(b, temp)(ve) for b in dist]
                c0 = vals[s0]
                d4 = dl = dsel = 0.0
                for j in range(nd):
                    x = vals[j]
                    d4 += n4[j] * x
                    dl += n8[j] * x
                    dsel += nsel[j] * x
            g = self._tin(b0, temp)
            t_in = g(ve) if g is not None else self._tin_const * self.scale
            p0 = tn + t_in
            push(p0, _REF, n)
            push(p0 + dl + offset, _FB, n)
            if en_target != self.en:
                push(p0 + c0, _P1)
            self.last_p1 = p0 + c0
            # figures
            err = dl - per
            if self.edge_log is not None:
                self.edge_log.append((tn, err))
            if err > err_max:
                err_max = err
            elif -err > err_max:
                err_max = -err
            # hdet: clk_in's level at p4's falling edge + t_h
            ts = tn + 0.5 * per + t_in + d4 + t_h
            emit(ts + t_q, HDET, level(ts))
            # mux, tree, skew decision
            t_ret = p0 + dsel + t_ret0
            ts = t_ret - theta
            emit(ts + t_q, LATE, level(ts))
            n += 1
            self.n = n
            self.edges += 1
            self.err_last = err
            self.d_last = dl
            self.t_ret_last = t_ret - tn
        self.err_max = err_max
        if self.heap and self.heap[0][0] < t_b:
            self._detector(t_b)
        self._v_to(t_b)
        self.t_now = t_b

    def take_stats(self):
        """(last D - T, largest |D - T|, last D, last skew) since the previous call."""
        per = self.period()
        x = self.t_ret_last / per
        r = (self.err_last, self.err_max, self.d_last, (x - round(x)) * per)
        self.err_max = 0.0
        return r

    def period(self):
        return self.sched.period_at(max(0, self.n - 1))

    def line_delay(self, band, v, temp=None):
        """D at vctrl v for a band word, the scale included (a helper for case design)."""
        temp = self.temp if temp is None else temp
        tot = 0.0
        for k in range(8):
            tab = [self.scale * x for x in self._table_at(self._cell_tab, temp, (band >> 3 * k) & 7)]
            tot += Grid(self._vs, tab)(v)
        return tot


def band_word(code):
    """The controller's band decode of code L: cells 0..r-1 at band q+1, the others q."""
    q, r = divmod(int(code), 8)
    w = 0
    for k in range(8):
        w |= (q + 1 if k < r else q) << (3 * k)
    return w


def band_code(word):
    """The sum of the eight cells' band codes (L for a proper decode)."""
    return sum((word >> (3 * k)) & 7 for k in range(8))
