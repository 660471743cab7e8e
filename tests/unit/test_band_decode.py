"""Unit tests of the band decode of model/core.py (band_word, band_code, cell_bands,
code_bands, code_max, line_bits, table_bits) and of model/measure.py's use of it (the line's
band nodes, the lock point of a code, the sub-bands that line_plan measures), on the line of
three bits a cell (24 band ports) and of five (40): no simulator. The decode's definition
(rtl/README.md, "Conventions"): band code L, s = L / 8, r = L % 8, cells 0..r-1 at sub-band
s + 1, the others at s; cell k takes band[bits*k + bits-1 : bits*k]."""
import tempfile
import unittest
from pathlib import Path


from model import core
from model import measure


def vcdl_text(bits):
    ports = " ".join(f"band{i}" for i in range(8 * bits))
    return (".subckt vcdl in p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp\n"
            f"+ {ports} vdd vss\n.ends vcdl\n")


class Decode(unittest.TestCase):
    def test_every_code(self):
        for bits, top in ((3, 56), (5, 248)):
            self.assertEqual(core.code_max(bits), top)
            for code in range(top + 1):
                word = core.band_word(code, bits)
                bands = core.cell_bands(word, bits)
                s, r = divmod(code, 8)
                self.assertEqual(bands, [s + 1 if k < r else s for k in range(8)])
                self.assertEqual(core.band_code(word, bits), code)
                self.assertEqual(sum(bands), code)
                self.assertLess(word, 1 << (8 * bits))
                self.assertEqual(core.used_bands(code, bits), sorted(set(bands)))
            with self.assertRaises(ValueError):
                core.band_word(top + 1, bits)
            with self.assertRaises(ValueError):
                core.band_word(-1, bits)

    def test_bit_positions_five(self):
        # L = 16: every cell at sub-band 2 (its b1 high); L = 21: cells 0..4 at 3 (b0, b1)
        w16 = core.band_word(16, 5)
        self.assertEqual(w16, sum(1 << (5 * k + 1) for k in range(8)))
        w21 = core.band_word(21, 5)
        self.assertEqual(w21, sum((3 if k < 5 else 2) << (5 * k) for k in range(8)))
        # the limit: all 40 bits high
        self.assertEqual(core.band_word(248, 5), (1 << 40) - 1)
        # one drift step up from 8s: cell 0's band bits only
        self.assertEqual(core.band_word(17, 5) ^ w16, 0b00001)

    def test_three_bits_as_before(self):
        # the decode of the line of three bits a cell is the one of 0570d0c
        for code in range(57):
            q, r = divmod(code, 8)
            w = 0
            for k in range(8):
                w |= (q + 1 if k < r else q) << (3 * k)
            self.assertEqual(core.band_word(code, 3), w)

    def test_line_bits(self):
        with tempfile.TemporaryDirectory() as d:
            for bits in (3, 5):
                f = Path(d) / f"vcdl{bits}.sp"
                f.write_text(vcdl_text(bits))
                self.assertEqual(core.line_bits(f), bits)
            bad = Path(d) / "bad.sp"
            bad.write_text(vcdl_text(5).replace(" band39", ""))
            with self.assertRaises(ValueError):
                core.line_bits(bad)

    def test_table_bits(self):
        row = [1.0, 2.0]
        self.assertEqual(core.table_bits([[row] * 8, [None] * 8]), 3)
        self.assertEqual(core.table_bits([[row] * 32]), 5)
        with self.assertRaises(ValueError):
            core.table_bits([[row] * 24])


def table(n_sub, measured=None):
    """A parameter file's line of n_sub sub-bands: cell delay (10 + 2 s) (2 - v / 0.7) ps,
    only the sub-bands `measured` (default all) given."""
    vs = [0.0, 0.14, 0.28, 0.35, 0.42, 0.49, 0.56, 0.7]
    measured = range(n_sub) if measured is None else measured
    cell = [[(10.0 + 2.0 * s) * (2.0 - v / 0.7) for v in vs] if s in measured else None
            for s in range(n_sub)]
    return vs, cell


class LockPoint(unittest.TestCase):
    def test_sum_of_cells(self):
        for bits in (3, 5):
            vs, cell = table(1 << bits)
            for code in (0, 5, 16, 17, 8 * ((1 << bits) - 1)):
                bands = core.code_bands(code, bits)
                # the delay at v: sum over the cells, linear in v here (PCHIP keeps a line)
                d = lambda v: sum((10.0 + 2.0 * b) * (2.0 - v / 0.7) for b in bands)
                target = d(0.4)
                v = measure.lock_vctrl(vs, cell, code, target)
                self.assertAlmostEqual(v, 0.4, places=3)

    def test_unmeasured_is_none(self):
        vs, cell = table(32, measured={2})
        self.assertIsNotNone(measure.lock_vctrl(vs, cell, 16, 8 * 10.0 * 1.4))
        self.assertIsNone(measure.lock_vctrl(vs, cell, 17, 8 * 10.0 * 1.4))   # sub-band 3
        self.assertIsNone(measure.lock_vctrl(vs, cell, 249, 100.0))           # beyond the limit


class Plan(unittest.TestCase):
    """line_plan's sub-bands on the line of five bits, with the controller's codes of w-C1
    (L_START 16, PROBE 144, BAND_FAST 48, BAND_LONG 80, ACQ_STEP 32) given here."""

    def setUp(self):
        self.saved = (measure.band_bits, measure.l_start, measure.scan_codes, measure.scan_step)
        measure.band_bits = lambda: 5
        measure.l_start = lambda path=None: 16
        measure.scan_codes = lambda path=None: [144, 48, 80]
        measure.scan_step = lambda path=None: 32

    def tearDown(self):
        (measure.band_bits, measure.l_start, measure.scan_codes, measure.scan_step) = self.saved

    def test_sets(self):
        self.assertEqual(measure.scan_family(), [48, 80, 112, 144, 176])
        self.assertEqual(measure.agree_bands(), [1, 2, 3])
        plan = measure.line_plan("model", {"temp": 25.0})
        self.assertEqual(plan[25.0], [1, 2, 3, 6, 10, 14, 18, 22])
        self.assertEqual(measure.ramp_candidates(), [2, 4, 6, 8, 10, 12, 14])
        self.assertEqual(plan[0.0], [1, 2, 3, 4, 6, 8, 10, 12, 14, 18, 22])
        self.assertEqual(plan[100.0], [1, 2, 3, 4, 6, 8, 10, 12, 14])
        self.assertEqual(measure.ramp_near_bands(48), [5, 6, 7])
        self.assertEqual(measure.ramp_near_bands(44), [4, 5, 6, 7])   # 36 .. 52: {4, 5} .. {6, 7}
        self.assertEqual(measure.line_plan("model", {"temp": 0.0})[0.0],
                         [1, 2, 3, 4, 6, 8, 10, 12, 14, 18, 22])
        self.assertEqual(measure.line_plan("agreement", {"temp": 100.0}), {100.0: [1, 2, 3]})
        full = measure.line_plan("full", {"temp": 25.0})
        self.assertEqual(sorted(full), [0.0, 25.0, 50.0, 100.0])
        self.assertTrue(all(v == list(range(32)) for v in full.values()))
        # every code that the plan's runs name has its sub-bands at the corner's temperature
        for code in [16] + measure.scan_family():
            self.assertTrue(set(core.used_bands(code, 5)) <= set(plan[25.0]))

    def test_near_lock(self):
        # a line of cells (5 + 2.5 s)(2 - v / 0.7) ps: inside 0.30 .. 0.80 vdd and outside
        # the interior 0.47 .. 0.63 vdd, code 48 (s = 6) locks 4.0 GHz (0.44 vdd), 112 (14)
        # and 144 (18) lock 2.0 GHz (0.44 and 0.75 vdd); 80 (10) and 176 (22) lock neither
        # there: the neighbours of 48, 112 and 144
        vdd = 0.7
        vs = [0.0, 0.14, 0.28, 0.35, 0.42, 0.49, 0.56, 0.7]
        cell = [None] * 32
        for s in (1, 2, 3, 6, 10, 14, 18, 22):
            cell[s] = [(5.0 + 2.5 * s) * (2.0 - v / 0.7) for v in vs]
        got = measure.near_lock_bands(vs, cell, vdd)
        v144 = measure.lock_vctrl(vs, cell, 144, 500.0)
        self.assertTrue(0.30 * vdd <= v144 <= 0.80 * vdd)
        self.assertEqual(got, [5, 6, 7, 13, 14, 15, 17, 18, 19])
        # a lock point in the interior adds nothing: the same line 1.08 times slower puts
        # 112's 2.0 GHz lock at 0.55 vdd
        slow = [None if c is None else [1.08 * x for x in c] for c in cell]
        v112 = measure.lock_vctrl(vs, slow, 112, 500.0)
        self.assertTrue(0.47 * vdd <= v112 <= 0.63 * vdd)
        self.assertNotIn(13, measure.near_lock_bands(vs, slow, vdd))


class AnalogTable(unittest.TestCase):
    def test_unmeasured_sub_band_raises(self):
        vs, cell = table(32, measured={1, 2, 3})
        ok = core.Analog.__new__(core.Analog)   # only the table part
        ok.temps = [25.0]
        ok._band_temps = [[0] if cell[b] is not None else [] for b in range(32)]
        ok.n_sub = 32
        self.assertEqual(ok._temp_weights(2, 25.0), [(0, 1.0)])
        with self.assertRaises(core.TableRange):
            ok._temp_weights(4, 25.0)
        with self.assertRaises(core.TableRange):
            ok._temp_weights(32, 25.0)


if __name__ == "__main__":
    unittest.main()
