#!/usr/bin/env python3
"""Unit tests of sim/divider/bench.py's waveform reading, counting, interpolation, Liberty reader and setup/hold
outcome, on made-up waveforms and text (no simulation): python3 sim/divider/bench_test.py"""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
import bench as B  # noqa: E402

VDD = 1.0


def wave(points, dt=1.0):
    """A piecewise-linear waveform sampled every dt from (time, level) corners."""
    t, v = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        n = max(1, int(round((t1 - t0) / dt)))
        for i in range(n):
            t.append(t0 + (t1 - t0) * i / n)
            v.append(v0 + (v1 - v0) * i / n)
    t.append(points[-1][0])
    v.append(points[-1][1])
    return t, v


class Crossings(unittest.TestCase):
    def test_interpolated_and_touch(self):
        # through a plateau on the level: one crossing, between the last point above and the first below
        t, v = [0, 1, 2, 3, 4], [0.0, 1.0, 0.5, 0.5, 0.0]
        self.assertEqual(B.crossings(t, v, 0.5), [(0.5, 1), (2.5, -1)])
        self.assertEqual(B.crossings(t, v, 2.0), [])
        # a touch of the level and back is no crossing
        self.assertEqual(B.crossings([0, 1, 2], [0.0, 0.5, 0.0], 0.5), [])


class Transitions(unittest.TestCase):
    def test_clean(self):
        t, v = wave([(0, 0), (10, 0), (12, 1), (30, 1), (32, 0), (50, 0)])
        tr, why = B.transitions(t, v, VDD, 0, 1e9)
        self.assertEqual(why, "")
        self.assertEqual([d for _, d in tr], [1, -1])
        self.assertAlmostEqual(tr[0][0], 11.0)
        self.assertAlmostEqual(tr[1][0], 31.0)

    def test_droop_is_no_transition(self):
        # high, droops to 80 % (below the 90 % level, above 50 %), back up, then falls
        t, v = wave([(0, 0), (10, 0), (12, 1), (20, 1), (21, 0.8), (22, 1), (30, 1), (32, 0), (50, 0)])
        tr, _ = B.transitions(t, v, VDD, 0, 1e9)
        self.assertEqual([d for _, d in tr], [1, -1])

    def test_runt_fails(self):
        # a pulse to 70 %: through 50 %, never 90 %
        t, v = wave([(0, 0), (10, 0), (11, 0.7), (12, 0), (20, 0), (22, 1), (40, 1)])
        tr, why = B.transitions(t, v, VDD, 0, 1e9)
        self.assertIsNone(tr)
        self.assertIn("runt", why)

    def test_levels_limits(self):
        # a rise to 91 % is a transition, to 89 % is not (Q stops between the levels); a fall to 9 % / 11 %
        for top, ok in ((0.91, True), (0.89, False)):
            t, v = wave([(0, 0), (10, 0), (12, top), (40, top)])
            tr, why = B.transitions(t, v, VDD, 0, 1e9)
            self.assertEqual(tr is not None, ok, why)
        for bottom, ok in ((0.09, True), (0.11, False)):
            t, v = wave([(0, 1), (10, 1), (12, bottom), (40, bottom)])
            tr, why = B.transitions(t, v, VDD, 0, 1e9)
            self.assertEqual(tr is not None, ok, why)

    def test_stop_between_levels(self):
        t, v = wave([(0, 0), (10, 0), (12, 0.6), (40, 0.6)])
        tr, why = B.transitions(t, v, VDD, 0, 30)
        self.assertIsNone(tr)
        self.assertIn("does not reach the other level", why)
        # the same cut at the end of the run, begun after t_tail: left out
        tr, why = B.transitions(t, v, VDD, 0, 5)
        self.assertEqual(tr, [])


class Count(unittest.TestCase):
    def setUp(self):
        self.n = B._B["fmax_cycles"]

    def rises(self, m, period=1.0, high=2, skip=None):
        tr, t = [], 0.5
        for k in range(self.n // m + 1):
            if k != skip:
                tr += [(t, 1), (t + high * period, -1)]
            t += m * period
        return tr

    def test_right_count(self):
        for m in B.MODULI:
            ok, why = B.count_pass(self.rises(m), "", 1.0, m, 0, self.n)
            self.assertTrue(ok, why)

    def test_missing_output_period(self):
        ok, why = B.count_pass(self.rises(4, skip=3), "", 1.0, 4, 0, self.n)
        self.assertFalse(ok)

    def test_wrong_high_time(self):
        ok, why = B.count_pass(self.rises(5, high=3), "", 1.0, 5, 0, self.n)
        self.assertFalse(ok)
        self.assertIn("Q high 3.00", why)

    def test_period_and_high_limits(self):
        # an output period or a high time half an input period off fails, just inside passes
        T = 1.0
        for m in B.MODULI:
            for dp, ok in ((0.49, True), (0.51, False), (-0.49, True), (-0.51, False)):
                tr = self.rises(m)
                k = 2 * 3                         # the fourth rise and the rest moved by dp: one period off
                tr = tr[:k] + [(t + dp, d) for t, d in tr[k:]]
                got, why = B.count_pass(tr, "", T, m, 0, self.n)
                self.assertEqual(got, ok, (m, dp, why))
            for dh, ok in ((0.49, True), (0.51, False), (-0.49, True), (-0.51, False)):
                got, why = B.count_pass(self.rises(m, high=2 + dh), "", T, m, 0, self.n)
                self.assertEqual(got, ok, (m, dh, why))

    def test_other_modulus(self):
        ok, _ = B.count_pass(self.rises(5), "", 1.0, 4, 0, self.n)
        self.assertFalse(ok)


class Verdict(unittest.TestCase):
    def test_farthest_pair_either_side(self):
        v, b = 4.0, 4.2
        # this bench higher: hi - value is the farther; lower: bound - lo
        self.assertEqual(B.fmax_verdict(v, b, 4.35, 4.39, 0.1), (True, (4.39 - v) / v))
        self.assertEqual(B.fmax_verdict(v, b, 3.81, 3.84, 0.1), (True, (b - 3.81) / v))
        self.assertFalse(B.fmax_verdict(v, b, 4.37, 4.41, 0.1)[0])
        self.assertFalse(B.fmax_verdict(v, b, 3.79, 3.82, 0.1)[0])


class Interp(unittest.TestCase):
    def test_bilinear(self):
        i1, i2, v = [0, 1], [0, 2, 4], [[0, 2, 4], [10, 12, 14]]
        self.assertEqual(B.bilinear(i1, i2, v, 0, 4), 4)
        self.assertEqual(B.bilinear(i1, i2, v, 1, 0), 10)
        self.assertAlmostEqual(B.bilinear(i1, i2, v, 0.5, 1), 6.0)
        self.assertAlmostEqual(B.bilinear(i1, i2, v, 0.25, 3), 5.5)
        with self.assertRaises(B.UserError):
            B.bilinear(i1, i2, v, 1.5, 1)


class Liberty(unittest.TestCase):
    def parse(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".lib", delete=False) as f:
            f.write(text)
        try:
            return B.parse_liberty(f.name), f.name
        finally:
            os.unlink(f.name)

    def test_errors_name_the_line(self):
        for text, want in (("library (x) {\n  a : 1;\n  b : ;\n}\n", ":3: attribute b has no value"),
                           ("library (x) {\n  cell (c) {\n    a : 1;\n", "is not closed"),
                           ("library (x) {\n  a : 1\n  b : 2;\n}\n", ":3: 'b' where ';' is expected")):
            with self.assertRaises(B.UserError) as e:
                self.parse(text)
            self.assertIn(want, str(e.exception))

    def test_groups_and_attributes(self):
        lib, _ = self.parse('library (x) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n'
                            '  cell (c) { pin (Q) { direction : "output"; } }\n}\n')
        self.assertEqual(B.lib_units(lib), (1e-9, 1e-12))
        self.assertEqual(lib.sub("cell", "c")[0].sub("pin", "Q")[0].attrs["direction"][0], "output")


class CommittedLiberty(unittest.TestCase):
    """The reader on the committed Liberty files, through a flop's entries (the divider's have the same form)."""

    def test_flop_tables(self):
        import glob
        files = sorted(glob.glob(os.path.join(B.ROOT, "views/lib/evalflop_*.lib")))
        self.assertTrue(files)
        for p in files:
            lib = B.parse_liberty(p)
            i1, i2, v = B.table(lib, "evf_tspc_1", "Q", "CK", "rising_edge", "cell_rise", B.DELAY_VARS)
            self.assertEqual((len(i1), len(i2), len(v), len(v[0])), (3, 4, 3, 4))
            # the interpolation at a grid point is the entry
            self.assertEqual(B.bilinear(i1, i2, v, i1[1], i2[2]), v[1][2])
            i1, i2, v = B.table(lib, "evf_tspc_1", "D", "CK", "hold_rising", "fall_constraint", B.CONSTRAINT_VARS)
            self.assertEqual((len(i1), len(i2)), (3, 3))
            with self.assertRaises(B.UserError):
                B.table(lib, "evf_tspc_1", "Q", "CK", "rising_edge", "cell_rise", B.CONSTRAINT_VARS)


class SetupHold(unittest.TestCase):
    # reference: Q falls at edge 5 (the decisive edge), rises at 7 under MC = 0 (period 4)
    REF = [(3, 1), (5, -1), (7, 1), (9, -1), (11, 1), (13, -1)]

    def test_taken(self):
        one = [(3, 1), (5, -1), (8, 1), (10, -1), (13, 1), (15, -1), (18, 1), (20, -1)]   # 1 taken, then 5s
        self.assertEqual(B.sh_outcome(one, self.REF, 5, 1, 1), (1, True, ""))
        zero = [(3, 1), (5, -1), (7, 1), (9, -1), (12, 1), (14, -1), (17, 1), (19, -1)]  # 0 taken, then 5s
        self.assertEqual(B.sh_outcome(zero, self.REF, 5, 1, 1), (0, False, ""))

    def test_not_placed(self):
        other = [(2, 1), (4, -1), (8, 1), (10, -1), (13, 1), (15, -1), (18, 1)]
        taken, ok, note = B.sh_outcome(other, self.REF, 5, 1, 1)
        self.assertFalse(ok)
        self.assertIn("not placed", note)

    def test_broken_period(self):
        bad = [(3, 1), (5, -1), (8, 1), (10, -1), (12, 1), (14, -1), (17, 1), (19, -1)]
        taken, ok, note = B.sh_outcome(bad, self.REF, 5, 1, 1)
        self.assertFalse(ok)
        self.assertIn("output period of 4", note)


if __name__ == "__main__":
    unittest.main(verbosity=1)
