"""Unit tests of model/response.py: the settling time, the loop transfer's -3 dB point, its
peaking and the envelope's decay on exact first- and second-order responses, each against
its closed-form value. No simulator: plain unittest (python3 -m unittest, make unit).

The settling time is the last edge k outside the band b plus the straight line's crossing
of b towards edge k + 1: (k + (|x_k| - b) / (|x_k| - |x_(k+1)|)) T, with k itself in closed
form for each response below.

The responses are those of the sampled loop, one value an input edge from the first shifted
edge (k = 0):
  first order   x_k = g s (1 - g)^k, the equations' loop after a phase step s
                ("The delay-locked loop's equations", one update a cycle)
  second order  the recurrence h_k = a1 h_(k-1) + a2 h_(k-2), h_0 = b0, h_(-1) = 0, whose
                transfer H(z) = b0 z^-1 / (1 - a1 z^-1 - a2 z^-2) has unit gain at f = 0
                when b0 = 1 - a1 - a2; for a1 = r, a2 = -r^2 it is b0 r^k sin((k + 1) w0) /
                sin(w0) with w0 = pi / 3 (a damped ring).
"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import response as rsp  # noqa: E402

T = 250.0          # ps, 4.0 GHz
FIN = 4.0e9
BAND = 0.02        # the settling tests' band, a share of the step (settling_time takes any band)


def first_order(g, s, n):
    return g * s * (1.0 - g) ** np.arange(n)


def second_order(a1, a2, s, n):
    b0 = 1.0 - a1 - a2
    h = np.zeros(n)
    h[0] = b0
    h[1] = a1 * b0
    for k in range(2, n):
        h[k] = a1 * h[k - 1] + a2 * h[k - 2]
    return s * h, b0


def last_above(a, r, band):
    """The largest integer k with a r^k > band (0 < r < 1): the closed form of the first
    order's settling edge."""
    return math.ceil(math.log(a / band) / math.log(1.0 / r)) - 1


def crossing(k, xk, xk1, band):
    """The settling time (in edges) from the last edge k outside the band, |x_k| = xk, and
    the next, |x_(k+1)| = xk1: the straight line's crossing of the band between them."""
    return k + (xk - band) / (xk - xk1)


def first_order_settle(a, r, band):
    """The first order's settling time (in edges): x_k = a r^k."""
    k = last_above(a, r, band)
    return crossing(k, a * r ** k, a * r ** (k + 1), band)


class Settling(unittest.TestCase):

    def test_first_order_decay(self):
        # (1 - g)^n decay: the last edge above the band (2 % of the step), k = ceil(ln(gs/b)/ln(1/(1-g))) - 1,
        # and the crossing of the band towards edge k + 1
        for g in (0.05, 0.1, 0.157, 0.3, 0.6):
            s = 60.0
            x = first_order(g, s, 2000)
            u = np.arange(len(x)) * T
            band = BAND * s
            k = last_above(g * s, 1.0 - g, band)
            self.assertGreater(g * s * (1 - g) ** k, band)
            self.assertLessEqual(g * s * (1 - g) ** (k + 1), band)
            # the crossing between edges k and k + 1: k + (a r^k - b) / (a r^k (1 - r))
            want = k + (g * s * (1 - g) ** k - band) / (g * s * (1 - g) ** k * g)
            self.assertAlmostEqual(first_order_settle(g * s, 1 - g, band), want, places=12)
            self.assertAlmostEqual(rsp.settling_time(u, x, band, 2000.0), want * T, places=7,
                                   msg=f"g = {g}")

    def test_first_order_sign(self):
        # a negative step: the same settling edge
        g, s = 0.157, -40.0
        x = first_order(g, s, 800)
        u = np.arange(len(x)) * T
        band = BAND * abs(s)
        self.assertAlmostEqual(rsp.settling_time(u, x, band, 2000.0),
                               first_order_settle(g * abs(s), 1.0 - g, band) * T, places=7)

    def test_second_order_ring(self):
        # x_k = A r^k cos(pi k / 3), from its recurrence x_k = r x_(k-1) - r^2 x_(k-2):
        # |cos| is 1 at k = 0 mod 3 and 1/2 elsewhere, so the last edge above the band is the
        # larger of the last multiple of 3 with A r^k > b and the last other k with
        # A r^k / 2 > b
        a, r, band = 10.0, 0.9, 1.2
        n = 400
        x = np.zeros(n)
        x[0], x[1] = a, a * r * 0.5
        for k in range(2, n):
            x[k] = r * x[k - 1] - r * r * x[k - 2]
        self.assertTrue(np.allclose(x, a * r ** np.arange(n) * np.cos(np.pi * np.arange(n) / 3), atol=1e-12))
        k1 = last_above(a, r, band)
        k1 -= k1 % 3
        k2 = last_above(a / 2.0, r, band)
        while k2 % 3 == 0:
            k2 -= 1
        k = max(k1, k2)
        # |x| at k and k + 1 from the closed form: a r^k |cos(pi k / 3)|
        mag = lambda j: a * r ** j * (1.0 if j % 3 == 0 else 0.5)
        u = np.arange(n) * T
        self.assertAlmostEqual(rsp.settling_time(u, x, band, 2000.0),
                               crossing(k, mag(k), mag(k + 1), band) * T, places=7)

    def test_second_order_loop(self):
        # the second-order loop's impulse response b0 r^k sin((k + 1) w0) / sin(w0), w0 = pi/3:
        # sin((k + 1) pi / 3) is +-sqrt(3)/2 except at k = 2 mod 3, where it is 0
        r = 0.85
        s = 60.0
        x, b0 = second_order(r, -r * r, s, 600)
        k = np.arange(600)
        w0 = math.pi / 3
        self.assertTrue(np.allclose(x, s * b0 * r ** k * np.sin((k + 1) * w0) / math.sin(w0), atol=1e-12))
        band = BAND * s
        kk = last_above(s * b0, r, band)      # |x_k| = s b0 r^k at k != 2 mod 3, 0 at k = 2 mod 3
        while kk % 3 == 2:
            kk -= 1
        mag = lambda j: 0.0 if j % 3 == 2 else s * b0 * r ** j
        u = k * T
        self.assertAlmostEqual(rsp.settling_time(u, x, band, 2000.0),
                               crossing(kk, mag(kk), mag(kk + 1), band) * T, places=7)

    def test_inside_band(self):
        u = np.arange(100) * T
        self.assertEqual(rsp.settling_time(u, 0.5 * np.ones(100), 1.0, 2000.0), 0.0)

    def test_unobserved(self):
        # the response still outside the band near the window's end: the measure fails
        x = first_order(0.05, 60.0, 20)
        u = np.arange(len(x)) * T
        with self.assertRaises(rsp.ResponseError):
            rsp.settling_time(u, x, 1.2, 2000.0)


class StepResponse(unittest.TestCase):

    def test_baseline_and_reference(self):
        # per-edge data with a static error before the step: the baseline is removed, the
        # first shifted edge is u = 0, the window is kept
        g, s, c = 0.157, 60.0, -3.25
        n_pre, n = 40, 120
        t = 1000.0 + np.arange(n_pre + n) * T
        e = np.concatenate([np.full(n_pre, c), c + first_order(g, s, n)])
        r = rsp.step_response(t, e, t[n_pre] + 10.0, 12, 14000.0)
        self.assertEqual(r["k0"], n_pre)
        self.assertAlmostEqual(r["base_ps"], c, places=12)
        self.assertEqual(r["u_ps"][0], 0.0)
        self.assertAlmostEqual(r["u_ps"][-1], 14000.0)
        self.assertTrue(np.allclose(r["x_ps"], first_order(g, s, len(r["x_ps"])), atol=1e-12))
        band = BAND * s
        self.assertAlmostEqual(rsp.settling_time(r["u_ps"], r["x_ps"], band, 2000.0),
                               first_order_settle(g * s, 1 - g, band) * T, places=7)

    def test_floor(self):
        # the baseline's edges wander by +-0.8 ps: floor 0.8 ps; a band under twice that fails
        g, s = 0.157, 60.0
        t = np.arange(140) * T
        e = np.concatenate([0.8 * np.cos(np.pi * np.arange(40) / 4), first_order(g, s, 100)])
        r = rsp.step_response(t, e, 40 * T, 16, 10000.0)
        self.assertAlmostEqual(r["floor_ps"], 0.8, places=12)    # the mean over 16 edges is 0
        f = rsp.figures(r["u_ps"], r["x_ps"], s, T, 2000.0, floor_ps=r["floor_ps"])
        self.assertGreater(f["settle_ns"], 0)
        with self.assertRaises(rsp.ResponseError):
            rsp.figures(r["u_ps"], r["x_ps"], s, T, 2000.0, share=0.02, floor_ps=r["floor_ps"])

    def test_edge_in_flight(self):
        # the edge before the first shifted one is in the line while the input moves: a
        # deviation on it enters neither the baseline nor the floor
        g, s, c = 0.157, 60.0, 2.0
        n_pre = 40
        t = np.arange(n_pre + 100) * T
        e = np.concatenate([np.full(n_pre, c), c + first_order(g, s, 100)])
        e[n_pre - 1] += 1.0
        r = rsp.step_response(t, e, n_pre * T, 12, 10000.0)
        self.assertAlmostEqual(r["base_ps"], c, places=12)
        self.assertEqual(r["floor_ps"], 0.0)
        self.assertTrue(np.allclose(r["x_ps"], first_order(g, s, len(r["x_ps"])), atol=1e-12))

    def test_window_rounding(self):
        # edge times a few fs off the period's multiples (interpolated crossings): the
        # window's last edge is kept, and a window longer than the edges fails
        t = np.arange(100) * T + 1e-5 * np.sin(np.arange(100))
        r = rsp.step_response(t, np.zeros(100), 50 * T, 12, 40 * T)
        self.assertEqual(len(r["u_ps"]), 41)
        with self.assertRaises(rsp.ResponseError):
            rsp.step_response(t, np.zeros(100), 50 * T, 12, 50 * T)

    def test_missing_edge_fails(self):
        t = np.arange(100) * T
        t = np.delete(t, 60)
        with self.assertRaises(rsp.ResponseError):
            rsp.step_response(t, np.zeros(len(t)), 50 * T, 12, 10000.0)

    def test_short_window_fails(self):
        t = np.arange(100) * T
        with self.assertRaises(rsp.ResponseError):
            rsp.step_response(t, np.zeros(100), 50 * T, 12, 20000.0)


class Bandwidth(unittest.TestCase):

    def test_first_order_closed_form(self):
        # |H|^2 = g^2 / (1 - 2 (1 - g) cos w + (1 - g)^2) = 1/2 at the -3 dB point
        for g in (0.02, 0.08, 0.157, 0.3, 0.6):
            x = first_order(g, 40.0, 4000)
            bw = rsp.bandwidth_3db(x, 40.0, T)
            c = (1 + (1 - g) ** 2 - 2 * g * g) / (2 * (1 - g))
            f3 = FIN * math.acos(c) / (2 * math.pi)
            self.assertAlmostEqual(bw["f3db_hz"] / f3, 1.0, places=7, msg=f"g = {g}")
            self.assertAlmostEqual(rsp.first_order_f3db(g, FIN) / f3, 1.0, places=12)
            self.assertAlmostEqual(bw["h0"], 1.0, places=9)
            self.assertAlmostEqual(bw["peaking"], 1.0, places=9)   # no peaking: max at f = 0
            self.assertEqual(bw["f_peak_hz"], 0.0)

    def test_first_order_small_g(self):
        # for g << 1 the -3 dB point is g f_in / (2 pi), the equations' bandwidth
        g = 0.01
        bw = rsp.bandwidth_3db(first_order(g, 40.0, 8000), 40.0, T)
        self.assertAlmostEqual(bw["f3db_hz"] / (g * FIN / (2 * math.pi)), 1.0, delta=0.01)

    def test_step_size_and_period(self):
        # the measure is per unit step, and scales with the input frequency
        g = 0.157
        a = rsp.bandwidth_3db(first_order(g, 40.0, 3000), 40.0, T)["f3db_hz"]
        b = rsp.bandwidth_3db(first_order(g, -7.0, 3000), -7.0, T)["f3db_hz"]
        c = rsp.bandwidth_3db(first_order(g, 40.0, 3000), 40.0, 2 * T)["f3db_hz"]
        self.assertAlmostEqual(a / b, 1.0, places=9)
        self.assertAlmostEqual(a / c, 2.0, places=9)

    def test_second_order_closed_form(self):
        # H(z) = b0 z^-1 / (1 - a1 z^-1 - a2 z^-2): with c = cos w,
        # |1 - a1 e^-jw - a2 e^-2jw|^2 = -4 a2 c^2 + 2 a1 (a2 - 1) c + (1 + a1^2 + a2^2 + 2 a2),
        # so |H|^2 = 1/2 is a quadratic in c, and the peaking is b0 / sqrt of the quadratic's
        # least value over [-1, 1]
        for r, w0 in ((0.9, 0.25), (0.8, 0.5), (0.85, math.pi / 3), (0.95, 0.1)):
            a1, a2 = 2 * r * math.cos(w0), -r * r
            x, b0 = second_order(a1, a2, 40.0, 6000)
            qa, qb, qc = -4 * a2, 2 * a1 * (a2 - 1), 1 + a1 * a1 + a2 * a2 + 2 * a2
            roots = np.roots([qa, qb, qc - 2 * b0 * b0])
            cs = sorted(float(z.real) for z in roots if abs(z.imag) < 1e-12 and -1 <= z.real <= 1)
            f3 = FIN * math.acos(cs[-1]) / (2 * math.pi)    # the largest c: the least w
            cmin = min(1.0, max(-1.0, -qb / (2 * qa)))
            peak = b0 / math.sqrt(qa * cmin ** 2 + qb * cmin + qc)
            bw = rsp.bandwidth_3db(x, 40.0, T)
            self.assertAlmostEqual(bw["f3db_hz"] / f3, 1.0, places=6, msg=f"r = {r}, w0 = {w0}")
            self.assertAlmostEqual(bw["peaking"] / peak, 1.0, delta=2e-4, msg=f"r = {r}, w0 = {w0}")
            self.assertAlmostEqual(bw["h0"], 1.0, places=9)

    def test_short_response_fails(self):
        # a response cut off before it has returned the step: H(0) < 1/sqrt(2), no -3 dB point
        x = first_order(0.05, 40.0, 20)
        self.assertLess(np.sum(x) / 40.0, 1 / math.sqrt(2))
        with self.assertRaises(rsp.ResponseError):
            rsp.bandwidth_3db(x, 40.0, T)
        # and figures() gives no transfer figures for a response that settles but returns
        # only half the step (H(0) = 0.5)
        y = 0.5 * first_order(0.5, 40.0, 40)
        f = rsp.figures(np.arange(40) * T, y, 40.0, T, 0.0)
        self.assertAlmostEqual(f["h0"], 0.5, places=9)
        self.assertIsNone(f["f3db_mhz"])
        self.assertGreater(f["settle_ns"], 0.0)

    def test_no_crossing_fails(self):
        # a pure delay of one edge passes every frequency: no -3 dB point
        x = np.zeros(50)
        x[0] = 40.0
        with self.assertRaises(rsp.ResponseError):
            rsp.bandwidth_3db(x, 40.0, T)


class Envelope(unittest.TestCase):

    def test_first_order(self):
        # x = A (1 - g)^k decays with tau = -T / ln(1 - g)
        for g in (0.05, 0.157, 0.3):
            x = first_order(g, 60.0, 400)
            u = np.arange(400) * T
            self.assertAlmostEqual(rsp.envelope_tau(u, x) / (-T / math.log(1 - g)), 1.0, places=9)

    def test_ring(self):
        # a damped ring's envelope r^k: tau = -T / ln(r), within the envelope's steps
        r = 0.93
        k = np.arange(600)
        x = 10.0 * r ** k * np.cos(0.4 * k)
        self.assertAlmostEqual(rsp.envelope_tau(k * T, x) / (-T / math.log(r)), 1.0, delta=0.05)


class Figures(unittest.TestCase):

    def test_first_order(self):
        g, s = 0.157, 60.0
        x = first_order(g, s, 200)
        u = np.arange(200) * T
        f = rsp.figures(u, x, s, T, 2000.0)
        # the band: SETTLE_SHARE of the peak, g s
        self.assertAlmostEqual(f["band_ps"], rsp.SETTLE_SHARE * g * s, places=12)
        self.assertAlmostEqual(f["settle_ns"], first_order_settle(g * s, 1 - g, rsp.SETTLE_SHARE * g * s) * T / 1000.0,
                               places=9)
        self.assertAlmostEqual(f["tau_env_ns"], -T / math.log(1 - g) / 1000.0, places=9)
        self.assertAlmostEqual(f["f3db_mhz"], rsp.first_order_f3db(g, FIN) / 1e6, places=4)
        self.assertAlmostEqual(f["peak_ps"], g * s)

    def test_shared_reference(self):
        # bench agreement's band: SETTLE_SHARE of one reference peak for both sides (the
        # transistors'), not of each response's own: for a first-order response of gain g2
        # measured against the peak g1 s of another, the band is SETTLE_SHARE g1 s and the
        # settling time that of the (1 - g2)^n decay to that band
        s = 60.0
        g1, g2 = 0.157, 0.2
        ref = g1 * s
        x = first_order(g2, s, 200)
        u = np.arange(200) * T
        f = rsp.figures(u, x, s, T, 2000.0, ref_peak_ps=ref)
        band = rsp.SETTLE_SHARE * ref
        self.assertAlmostEqual(f["band_ps"], band, places=12)
        self.assertAlmostEqual(f["settle_ns"], first_order_settle(g2 * s, 1 - g2, band) * T / 1000.0, places=9)
        # with its own peak it differs (a larger band: it settles sooner)
        own = rsp.figures(u, x, s, T, 2000.0)
        self.assertLess(own["settle_ns"], f["settle_ns"])
        # the reference itself gives the own-peak figure
        same = rsp.figures(u, x, s, T, 2000.0, ref_peak_ps=g2 * s)
        self.assertAlmostEqual(same["settle_ns"], own["settle_ns"], places=12)
        # the floor check applies to the shared band too, and a reference must be positive
        with self.assertRaises(rsp.ResponseError):
            rsp.figures(u, x, s, T, 2000.0, floor_ps=band, ref_peak_ps=ref)
        with self.assertRaises(rsp.ResponseError):
            rsp.figures(u, x, s, T, 2000.0, ref_peak_ps=0.0)



class RuleOfTheStep(unittest.TestCase):
    """first_held: the rule of bench agreement's step, for both sides."""

    def test_held_run(self):
        lk = [0, 0, 1, 1, 1, 1, 1, 1]
        w = [4, 4, 4, 4, 4, 4, 4, 4]
        s = [0, 0, 0, 0, 0, 0, 0, 0]
        # held from index 2 (locked, same as index 1): three in a row at index 4
        self.assertEqual(rsp.first_held(lk, w, s, 3), 4)
        self.assertIsNone(rsp.first_held(lk, w, s, 7))

    def test_change_restarts(self):
        lk = [1] * 10
        w = [4, 4, 4, 3, 3, 3, 3, 3, 3, 3]
        s = [5, 5, 5, 5, 5, 6, 6, 6, 6, 6]
        # the band word changes at 3 and sel at 5: sample 5 is not held, 6..9 are
        self.assertEqual(rsp.first_held(lk, w, s, 4), 9)
        self.assertIsNone(rsp.first_held(lk, w, s, 5))
        # the first sample is never held (it has no previous sample)
        self.assertEqual(rsp.first_held([1, 1], [0, 0], [0, 0], 1), 1)
        self.assertIsNone(rsp.first_held([1], [0], [0], 1))

    def test_unlocked_restarts(self):
        lk = [1, 1, 1, 0, 1, 1, 1]
        w = [0] * 7
        s = [0] * 7
        self.assertEqual(rsp.first_held(lk, w, s, 2), 2)
        self.assertEqual(rsp.first_held(lk, w, s, 3), 6)


if __name__ == "__main__":
    unittest.main()
