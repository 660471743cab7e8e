"""Unit tests of model/core.py's clk_out as mux8 makes it (core.mux8_output), against the
retiming that cells/mux8.sp's header states: the select taken at the falling edge of tap
k + 1 (k the tap in the tree), the tree switched d_sw later between the two taps of the
step. On ideal taps (tap k rises at n T + k T/8 and falls T/2 later) a -1 step narrows one
low pulse to 3T/8 = T/2 - T/8 (to T/8 + d_sw, and the next high pulse to 3T/4 - d_sw, when
the switch comes after the new tap's rise, T/4 after the clocking edge), a +1 step (7 -> 0 included) stretches one period by T/8 and
narrows no pulse, and neither makes a runt, for every d_sw below 3T/8 and every phase of the
logic's change; a +1 step whose switch comes later than 3T/8 after the clocking edge cuts a
pulse (the hazard that the header's margin is about). No simulator."""
import math
import unittest
from types import SimpleNamespace

from model import core

T = 250.0                # 4.0 GHz
N_PER = 40               # input periods in each case


def ideal_taps(n=N_PER, per=T, t0=1000.0):
    """Tap k rises at t0 + i per + k per/8 and falls per/2 later, i = 0 .. n-1."""
    return [[(t0 + i * per + k * per / 8 + x, v) for i in range(n)
             for x, v in ((0.0, 1), (per / 2, 0))] for k in range(8)]


def widths(tr):
    """(high pulses, low pulses, periods between rising edges) of a transition list."""
    hi = [t1 - t0 for (t0, v0), (t1, _) in zip(tr, tr[1:]) if v0 == 1]
    lo = [t1 - t0 for (t0, v0), (t1, _) in zip(tr, tr[1:]) if v0 == 0]
    rises = [t for t, v in tr if v == 1]
    return hi, lo, [b - a for a, b in zip(rises, rises[1:])]


def run(old, new, t_change, d_sw):
    taps = ideal_taps()
    tr, sw = core.mux8_output(taps, [(0.0, old), (t_change, new)], d_sw)
    return tr, sw


class Mux8Retime(unittest.TestCase):
    # the logic's change at many phases against the taps, d_sw across [0, 3T/8)
    PHASES = [i * T / 16 + 3.7 for i in range(16)]
    D_SW = [0.0, 20.0, 59.0, 66.55, 80.0, 93.0]

    def check_clean(self, old, new):
        """Every phase and d_sw: the output alternates, no pulse under 3T/8, and the step's
        own signature (-1: one low pulse of 3T/8 and one period of T - T/8; +1: one period
        of T + T/8, no pulse under T/2)."""
        up = (new - old) % 8 == 1
        for d in self.D_SW:
            for ph in self.PHASES:
                t_c = 1000.0 + 10 * T + ph
                tr, sw = run(old, new, t_c, d)
                with self.subTest(d_sw=d, phase=ph):
                    self.assertEqual(len(sw), 1)
                    t_ch, t_ck, t_sw, a, b = sw[0]
                    self.assertEqual((a, b), (old, new))
                    # the clocking edge: the first fall of tap old + 1 after the change
                    k1 = (old + 1) % 8
                    self.assertGreater(t_ck, t_c)
                    self.assertLessEqual(t_ck - t_c, T + 1e-9)
                    self.assertAlmostEqual(((t_ck - 1000.0 - k1 * T / 8 - T / 2) / T) % 1.0, 0.0, places=9)
                    self.assertAlmostEqual(t_sw, t_ck + d, places=9)
                    # the transitions alternate
                    self.assertTrue(all(v1 != v0 for (_, v0), (_, v1) in zip(tr, tr[1:])))
                    hi, lo, per = widths(tr)
                    least = min(hi + lo)
                    if up:
                        self.assertAlmostEqual(least, T / 2, places=9)
                        self.assertEqual(sum(1 for p in per if abs(p - (T + T / 8)) < 1e-6), 1)
                        self.assertTrue(all(abs(p - T) < 1e-6 or abs(p - (T + T / 8)) < 1e-6 for p in per))
                        self.assertEqual(sum(1 for w in lo if abs(w - 5 * T / 8) < 1e-6), 1)
                    else:
                        # tap new rises T/4 after the clocking edge: a switch before it
                        # narrows the low pulse to 3T/8, one after it rises at the switch
                        # (the low pulse T/8 + d_sw, the high one after it 3T/4 - d_sw)
                        w_lo = max(3 * T / 8, T / 8 + d)
                        want = 3 * T / 8 if d <= T / 4 else min(w_lo, 3 * T / 4 - d)
                        self.assertGreaterEqual(want, T / 2 - T / 8)
                        self.assertAlmostEqual(least, want, places=9)
                        self.assertEqual(sum(1 for w in lo if abs(w - w_lo) < 1e-6), 1)
                        self.assertEqual(sum(1 for p in per if abs(p - T) > 1e-6), 2 if d > T / 4 else 1)
                        self.assertAlmostEqual(sum(per), (len(per) - 1) * T + (T - T / 8), places=6)
                    # after the switch the output follows the new tap's edges
                    after = [(t, v) for t, v in tr if t > t_sw + T]
                    for t, v in after:
                        self.assertAlmostEqual(((t - 1000.0 - new * T / 8) / (T / 2)) % 1.0, 0.0, places=6)

    def test_plus_one(self):
        self.check_clean(3, 4)

    def test_minus_one(self):
        self.check_clean(4, 3)

    def test_seven_to_zero(self):
        self.check_clean(7, 0)

    def test_zero_to_seven(self):
        self.check_clean(0, 7)

    def test_minus_one_safe_at_any_moment(self):
        """A -1 step narrows no pulse under 3T/8 whenever the tree switches (d_sw from 0 to
        T, beyond the figures: the slow resolutions of cells/mux8.sp's known weakness)."""
        for d in [i * 7.3 for i in range(35)]:
            for ph in self.PHASES:
                tr, sw = run(4, 3, 1000.0 + 10 * T + ph, d)
                hi, lo, _ = widths(tr)
                with self.subTest(d_sw=d, phase=ph):
                    self.assertEqual(len(sw), 1)
                    self.assertGreaterEqual(min(hi + lo), 3 * T / 8 - 1e-9)

    def test_late_switch_cuts_a_plus_one_pulse(self):
        """A +1 step switched 10 ps after p<k>'s next rise (d_sw = 3T/8 + 10) leaves a 10 ps
        high runt: the equations carry the hazard that the retiming avoids."""
        tr, sw = run(7, 0, 1000.0 + 10 * T + 5.0, 3 * T / 8 + 10.0)
        hi, lo, _ = widths(tr)
        self.assertAlmostEqual(min(hi), 10.0, places=9)

    def test_immediate_switch_would_cut(self):
        """The model before switched the select at clk_lg's edge, at once, and so left a
        2.78 ps high runt at a 7 -> 0 step taken 2.78 ps after tap 7 rose (ff_cold, run
        /work/runs/B/gen_ff_cold/bench); with the retimed switch that change cuts nothing."""
        t_c = 1000.0 + 10 * T + 7 * T / 8 + 2.78      # 2.78 ps after tap 7's rise
        tr, _ = run(7, 0, t_c, 59.0)
        self.assertGreaterEqual(min(widths(tr)[0] + widths(tr)[1]), T / 2 - 1e-9)

    def test_two_changes_before_a_clock(self):
        """A select that changes twice before the clocking edge is taken at its later value;
        one that returns to the tap in the tree makes no switch."""
        taps = ideal_taps()
        t_c = 1000.0 + 10 * T + 1.0
        tr, sw = core.mux8_output(taps, [(0.0, 3), (t_c, 4), (t_c + 1.0, 5)], 50.0)
        self.assertEqual([(a, b) for *_, a, b in sw], [(3, 5)])
        tr, sw = core.mux8_output(taps, [(0.0, 3), (t_c, 4), (t_c + 1.0, 3)], 50.0)
        self.assertEqual(sw, [])
        self.assertEqual(tr, taps[3])

    def test_no_clocking_edge_left(self):
        """A change after the last clocking edge: the tree keeps its tap."""
        taps = ideal_taps()
        tr, sw = core.mux8_output(taps, [(0.0, 2), (1e9, 3)], 50.0)
        self.assertEqual(sw, [])
        self.assertEqual(tr, taps[2])


class Mux8Measured(unittest.TestCase):
    """d_sw comes from the parameter file's measured figure (model/measure.py, scope model),
    and a file without it fails rather than taking a default."""
    def test_from_file(self):
        self.assertEqual(core.mux8_d_sw({"corner": "tt", "mux8": {"d_sw_ps": 53.4}}), 53.4)

    def test_missing(self):
        for p in ({"corner": "tt"}, {"corner": "tt", "mux8": {}}, {"corner": "tt", "mux8": {"d_sw_ps": None}}):
            with self.assertRaises(KeyError):
                core.mux8_d_sw(p)


class TrackPulses(unittest.TestCase):
    """model/tb_loop.py's track_pulses on an analog part's tap log of ideal taps (the log's
    format: t_n, period, p_0..p_8, sel, the taps' falling edges' excess delays)."""

    def test_record(self):
        try:
            from model import tb_loop
        except ImportError as e:           # a check that can't run fails
            self.fail("model.tb_loop does not import: %s" % e)
        log = [(1000.0 + i * T, T, [1000.0 + i * T + k * T / 8 for k in range(9)], 0, [0.0] * 8)
               for i in range(N_PER)]
        a = SimpleNamespace(tap_log=log, p={"corner": "ff_cold", "mux8": {"d_sw_ps": 41.88}})
        # the logic: sel 6 -> 7 -> 0 -> 7 on clk_lg's edges (every 8 periods, 2.78 ps after
        # an edge of the taps' pattern)
        t_lg = [1000.0 + 8 * m * T + 7 * T / 8 + 2.78 for m in range(5)]
        r = {"t": t_lg, "sel": [6, 7, 0, 0, 7]}
        out = tb_loop.track_pulses(a, r, 1000.0 + T)
        self.assertEqual(out["track_switches"], 3)
        self.assertEqual(out["track_sel_changes"], 3)
        self.assertAlmostEqual(out["track_min_pulse_ps"], T / 2 - T / 8, places=6)
        self.assertEqual(out["track_min_pulse_level"], 0)
        self.assertEqual(out["track_min_pulse_step"]["sel_from"], 0)
        self.assertEqual(out["track_min_pulse_step"]["sel_to"], 7)
        self.assertFalse(math.isinf(out["track_min_high_ps"]))
        # the -1 step shortens its low pulse by exactly one tap step (T/8), no more
        self.assertAlmostEqual(out["track_cut"]["shortened_ps"], T / 8, places=6)
        self.assertAlmostEqual(out["track_cut"]["tap_step_ps"], T / 8, places=6)
        self.assertAlmostEqual(out["track_cut_beyond_step_ps"], 0.0, places=6)
        # the +1 switches come 3T/8 - d_sw before the old tap's next rise
        self.assertAlmostEqual(out["track_up_margin_ps"], 3 * T / 8 - core.mux8_d_sw(a.p), places=6)


if __name__ == "__main__":
    unittest.main()
