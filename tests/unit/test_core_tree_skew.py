"""Unit tests of model/core.py's tree ramps and skew thresholds, against their definitions
(docs/model.md, "The model in words"): no simulator, the line tables of
tests/cases/analog_tt.json with the decisions' constants set here."""
import json
import unittest
from pathlib import Path

from model import core

ROOT = Path(__file__).resolve().parent.parent.parent


def params(c_lo=0.5, c_hi=-1.0):
    p = json.loads((ROOT / "tests" / "cases" / "analog_tt.json").read_text())
    p["skew"] = dict(p.get("skew", {}), c_lo_ps=c_lo, c_hi_ps=c_hi)
    return p


class TreeRamp(unittest.TestCase):
    def test_profile(self):
        a = core.Analog(params(), fin=4.0, tree_ps=200.0,
                        tree_ramps=[(1000.0, 1000.0, 60.0), (2000.0, 1000.0, -60.0)])
        for t, want in ((0.0, 200.0), (1000.0, 200.0), (1500.0, 230.0), (2000.0, 260.0),
                        (2250.0, 245.0), (3000.0, 200.0), (9000.0, 200.0)):
            self.assertAlmostEqual(a.tree_at(t), want, places=9)

    def test_step_and_added(self):
        a = core.Analog(params(), fin=4.0, tree_ps=100.0)
        self.assertEqual(a.tree_at(5e6), 100.0)
        a.add_tree_ramp(500.0, 0.0, 7.0)
        self.assertEqual(a.tree_at(499.0), 100.0)
        self.assertEqual(a.tree_at(500.0), 107.0)
        with self.assertRaises(ValueError):
            a.add_tree_ramp(0.0, -1.0, 1.0)


class SkewThresholds(unittest.TestCase):
    def test_definition(self):
        a = core.Analog(params(0.5, -1.0), fin=4.0)
        # codes of the file's line (three bits a cell: 4, 12, 20, 35; five: four times those,
        # 141 in place of 140 so that cells 1 and 5 differ)
        codes = (4, 12, 20, 35) if a.bits == 3 else (16, 48, 80, 141)
        for code in codes:
            word = core.band_word(code, a.bits)
            bands = core.cell_bands(word, a.bits)
            for v in (0.3, 0.4, 0.5):
                lo, hi, h = a.skew_thresholds(word, v, v)
                c1 = a._cell(bands[1], a.temp)(v)
                c5 = a._cell(bands[5], a.temp)(v)
                self.assertAlmostEqual(h, 0.25 * (c1 + c5), places=9)
                self.assertAlmostEqual(lo, -(0.5 + h), places=9)
                self.assertAlmostEqual(hi, -1.0 + 1.5 * h, places=9)

    def test_flag_order(self):
        self.assertEqual(core.FLAG_NAMES[core.LATE + 1], "over")
        self.assertEqual(core.N_FLAGS, len(core.FLAG_NAMES))
        self.assertEqual(set(core.RISING_FLAGS), {core.LATE, core.OVER})

    def test_missing_constant(self):
        p = params()
        del p["skew"]["c_hi_ps"]
        with self.assertRaises(KeyError):
            core.Analog(p, fin=4.0)


if __name__ == "__main__":
    unittest.main()
