#!/usr/bin/env python3
"""sta_tran_test.py -- unit tests of flow/liberty/sta_tran.py (the constraint tables it reads, the cases
it places, the step caps of sta_tran_spice.py) and of the damages of damage_lib.py (its refusals of bad
arguments are gate cases, flow/gate_cases.sh), on tests/cases/statran/tables.lib.

Usage: flow/liberty/sta_tran_test.py [-v]   (standard library unittest; no ngspice, no OpenSTA)
Exit 0 when every test passes."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import sta_tran as st  # noqa: E402
import sta_tran_spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
LIB = os.path.join(ROOT, "tests", "cases", "statran", "tables.lib")
PS = 1e-12


def ps(x):
    return round(x / PS, 6)


class Edited:
    """A copy of tables.lib with text replaced (old -> new, each exactly once), under a build/ folder."""

    def __init__(self, *edits):
        with open(LIB) as f:
            text = f.read()
        for old, new in edits:
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        self.dir = tempfile.TemporaryDirectory()    # removed with this object
        os.makedirs(os.path.join(self.dir.name, "build"))
        self.path = os.path.join(self.dir.name, "build", "t.lib")
        with open(self.path, "w") as f:
            f.write(text)

    def line_of(self, needle):
        with open(self.path) as f:
            for n, s in enumerate(f, 1):
                if needle in s:
                    return n
        raise AssertionError(needle)


def cells(path=LIB, names=()):
    return {c.name: c for c in st.read_cells(path, "tt", list(names))[1]}


class Tables(unittest.TestCase):
    def test_template_table(self):
        c = cells()["demo_dff"].cons[("D", "setup", "fall")]
        self.assertEqual([ps(x) for x in c.d_idx], [18.6, 174.0, 640.8])
        self.assertEqual([ps(x) for x in c.ck_idx], [18.6, 174.0, 640.8])
        # rows over the data transition, columns over the clock transition
        self.assertEqual([[ps(v) for v in r] for r in c.vals], [[76, 120, 200], [120, 160, 240], [200, 240, 280]])
        self.assertEqual([(ps(d), ps(k), ps(v)) for d, k, v in c.corners()],
                         [(18.6, 18.6, 76), (18.6, 640.8, 200), (640.8, 18.6, 200), (640.8, 640.8, 280)])

    def test_group_index_and_clock_first_template(self):
        m = cells()["demo_mux"].cons
        # index_2 in the group: two clock transitions (the clock pin's max_transition is 0.174)
        self.assertEqual([ps(x) for x in m[("D1", "setup", "rise")].ck_idx], [18.6, 174.0])
        # variable_1 the clock: the file's rows are over the clock transition, read as columns
        c = m[("D0", "setup", "fall")]
        self.assertEqual([ps(x) for x in c.d_idx], [18.6, 174.0, 640.8])
        self.assertEqual([[ps(v) for v in r] for r in c.vals], [[131, 171], [150, 190], [300, 340]])
        self.assertEqual([(ps(d), ps(k), ps(v)) for d, k, v in c.corners()],
                         [(18.6, 18.6, 131), (18.6, 174, 171), (640.8, 18.6, 300), (640.8, 174, 340)])

    def test_one_point_dimension(self):
        con = st.Constraint("D", "setup", "rise", [1e-11], [1e-11, 2e-11], [[1e-11, 2e-11]], 1, 1)
        self.assertEqual(len(con.corners()), 2)
        con = st.Constraint("D", "setup", "rise", [1e-11], [1e-11], [[1e-11]], 1, 1)
        self.assertEqual(len(con.corners()), 1)

    def assertError(self, lib, pattern, names=("demo_dff",)):
        with self.assertRaises(st.UserError) as cm:
            cells(lib.path, names)
        self.assertRegex(str(cm.exception), pattern)

    def test_scalar_is_an_error_naming_file_and_line(self):
        old = '''        rise_constraint (demo_constraint_3x3) {
          values ( \\
            "0.040000, 0.050000, 0.060000", \\
            "0.080000, 0.090000, 0.100000", \\
            "0.230000, 0.240000, 0.250000" \\
          );'''
        lib = Edited((old, '''        rise_constraint (scalar) {
          values ("0.040000");'''))
        n = lib.line_of("rise_constraint (scalar)")
        self.assertError(lib, re.escape(f"{lib.path}:{n}: ") + "cell demo_dff pin D setup_rising rise_constraint: a scalar")

    def test_unknown_template(self):
        lib = Edited(("fall_constraint (demo_constraint_3x3) {\n          values ( \\\n            \"0.076",
                      "fall_constraint (demo_other) {\n          values ( \\\n            \"0.076"))
        self.assertError(lib, r"t\.lib:\d+: .*no lu_table_template \(demo_other\)")

    def test_shape(self):
        lib = Edited(('"0.230000, 0.240000, 0.250000" \\', '"0.230000, 0.240000" \\'))
        self.assertError(lib, r"values has 3 rows of 3/3/2 entries; index_1 x index_2 is 3 x 3")

    def test_variables(self):
        lib = Edited(("    variable_2 : related_pin_transition;\n    index_1 (\"0.0186, 0.174, 0.6408\");",
                      "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.0186, 0.174, 0.6408\");"))
        self.assertError(lib, r"variables constrained_pin_transition, total_output_net_capacitance")

    def test_span_reaches_max_transition(self):
        # the clock pin allows more than the table spans: STA would read beyond the table
        lib = Edited(("      clock : true;\n      direction : \"input\";\n      max_transition : 0.174;",
                      "      clock : true;\n      direction : \"input\";\n      max_transition : 0.3;"))
        self.assertError(lib, r"largest clock transition 0\.174 is not the max_transition 0\.3 of pin CK", ("demo_mux",))

    def test_index_increasing(self):
        lib = Edited(('          index_2 ("0.0186, 0.174");\n          values ("0.020, 0.030"',
                      '          index_2 ("0.174, 0.0186");\n          values ("0.020, 0.030"'))
        self.assertError(lib, r"index_2 is not increasing", ("demo_mux",))


class Cases(unittest.TestCase):
    def test_copies(self):
        c = cells()["demo_mux"]
        refs, cases = st.build_copies(c)
        # 6 (pin, state) pairs; each: 4 constraints x 4 table corners x 3 sides; references per clock
        # transition of the tables' corners (2) and captured value (2)
        self.assertEqual(len(cases), 6 * 4 * 4 * 3)
        self.assertEqual(len(refs), 6 * 2 * 2)
        self.assertEqual({ps(r.cs) for r in refs}, {18.6, 174.0})
        # a reference at the smallest data transition serves every data transition
        self.assertEqual({ps(r.ds) for r in refs}, {18.6})
        x = [k for k in cases if k.pin == "D0" and k.ties == {"S": 0, "D1": 1} and k.case[:2] == ("setup", "fall")
             and ps(k.ds) == 640.8 and ps(k.cs) == 174.0]
        self.assertEqual(sorted((k.case[2], ps(k.case[3]), ps(k.case[4])) for k in x),
                         [("far", 340, 355), ("met", 340, 345), ("viol", 340, 335)])
        self.assertEqual({k.v for k in x}, {0})     # setup fall captures 0

    def test_placement_and_ramps(self):
        c = cells()["demo_dff"]
        refs, cases = st.build_copies(c)
        run = st.CellRun.__new__(st.CellRun)
        hold = [k for k in cases if k.case[:3] == ("hold", "rise", "met") and ps(k.ds) == 640.8 and ps(k.cs) == 18.6][0]
        setup = [k for k in cases if k.case[:3] == ("setup", "fall", "viol") and ps(k.ds) == 18.6][0]
        for k in (hold, setup):
            k.d50 = st.E2 - k.case[4] if k.case[0] == "setup" else st.E2 + k.case[4]
            k.tested = run.feasible(k)
            self.assertTrue(k.tested, k.note)
        # hold: D goes to the captured value EARLY before e2, back h after it (50 % points)
        init, ev = st.d_events(hold)
        self.assertEqual((init, [(ps(t), b) for t, b in ev]), (1, [(ps(st.E2 - st.EARLY), 0), (ps(st.E2) - 50 + 5, 1)]))
        self.assertEqual(st.d_events(setup)[1], [(st.E2 - (76 - 5) * PS, 0)])
        # the ideal source's 20-80 % time is the table's transition, its 50 % point the event
        vdd = 1.2
        pts = [float(x) for x in st.pwl(0, [(1e-9, 1)], 640.8 * PS, vdd)[4:-1].split()]
        (t0, v0), (t1, v1) = zip(pts[2::2], pts[3::2])
        lo, hi = st.SLEW_LO * vdd, st.SLEW_HI * vdd
        at = lambda v: t0 + (v - v0) / (v1 - v0) * (t1 - t0)
        self.assertAlmostEqual(ps(at(hi) - at(lo)), 640.8, places=3)
        self.assertAlmostEqual(ps(at(st.DELAY * vdd)), 1000.0, places=3)
        # a D ramp that would start before the bench's window is not placed
        far = [k for k in cases if k.case[:3] == ("setup", "rise", "met")][0]
        far.d50 = st.E1
        self.assertFalse(run.feasible(far))
        self.assertIn("not placed", far.note)

    def test_windows(self):
        c = cells()["demo_dff"]
        ks = [k for k in st.build_copies(c)[1] if ps(k.cs) == 640.8 and ps(k.ds) == 18.6][:3]
        for k in ks:
            k.d50, k.tested = st.E2 - k.case[4], True
        default, regs = st.Steps().regions(ks, lambda k: st.E2 + 300 * PS)
        self.assertEqual(default, st.QUIET)
        # the measured edge's window from e2 to q_end at the fine step; the clock ramp's window (its
        # 0-100 % ramp lasts 640.8 / 0.6 ps) at the fine step, or at `slow` x the ramp if larger
        self.assertIn((st.E2 - st.FINE_PRE, st.E2 + 300 * PS, st.FINE), regs)
        r = st.ramp(640.8 * PS)
        cap = max(st.FINE, st.Steps().slow * r)
        self.assertTrue(any(abs(a - (st.E2 - r / 2 - st.FINE_PRE)) < 1e-18 and abs(c - cap) < 1e-18 for a, b, c in regs))
        # coarse steps while the circuit settles after the window; ngspice's own before the first ramp
        self.assertIn((st.E2 + 300 * PS, st.E2 + 300 * PS + st.SETTLE, st.COARSE), regs)
        self.assertTrue(any(a == 0 and abs(b - (st.E1 - r / 2)) < 1e-18 and c == math.inf for a, b, c in regs))

    def test_deck_groups(self):
        c = cells()["demo_mux"]
        _, cases = st.build_copies(c)
        decks = st.deck_groups(cases, 8)
        self.assertTrue(all(len({(g.cs, g.ds, g.branches[0].case[0]) for g in d}) == 1 for d in decks))
        self.assertTrue(all(len(d) <= 8 for d in decks))
        # an instance holds the three sides of one case, the side whose edge comes last first
        self.assertEqual(sum(len(g.branches) for d in decks for g in d), len(cases))
        for g in (g for d in decks for g in d):
            c0 = g.branches[0]
            self.assertEqual([x.case[2] for x in g.branches], list(st.SIDE_ORDER[c0.case[0]]))
            self.assertEqual(len({(x.pin, st.state_name(x.ties), x.case[:2], x.ds, x.cs) for x in g.branches}), 1)
        # 12 setup and 12 hold instances per table corner: 2 decks of 6 each
        self.assertEqual(sorted(len(d) for d in decks), [6] * 16)

    def test_departure(self):
        a = [(0, 0), (1, 0), (2, 1)]
        self.assertEqual(st.departure(a, [(0, 0), (0.5, 0), (1.5, 1)]), 0.5)
        self.assertEqual(st.departure(a, [(0, 0)]), 1)
        self.assertIsNone(st.departure(a, list(a)))


class StepCaps(unittest.TestCase):
    def test_cap_step(self):
        regs = [(1.0, 2.0, 0.01), (0.0, 0.5, math.inf)]
        cap = lambda t, dl: sta_tran_spice.cap_step(t, dl, 0.1, regs)
        self.assertEqual(cap(0.1, 0.3), 0.3)            # ngspice's own step
        self.assertAlmostEqual(cap(0.1, 5.0), 0.9)      # but not into a window: to its start
        self.assertEqual(cap(0.6, 5.0), 0.1)            # the default
        self.assertAlmostEqual(cap(0.95, 0.1), 0.05)    # ends at the window
        self.assertEqual(cap(0.995, 0.1), 0.01)         # too close to the window: its cap
        self.assertEqual(cap(1.5, 0.1), 0.01)           # inside


class Damage(unittest.TestCase):
    def damage(self, *args):
        d = tempfile.TemporaryDirectory()
        self.addCleanup(d.cleanup)
        out = os.path.join(d.name, "build", "x.lib")
        catch = os.path.join(d.name, "catch.txt")
        r = subprocess.run([sys.executable, os.path.join(HERE, "damage_lib.py"), "--lib", LIB, "--out", out,
                            "--catch", catch, *args], capture_output=True, text=True)
        got = None
        if r.returncode == 0:
            got = (cells(out), open(catch).read().split("\n")[:-1])
        return r, got

    def test_swap_slew(self):
        r, (cs, catch) = self.damage("swap-slew", "--cell", "demo_dff", "--pin", "D", "--check", "setup", "--edge", "fall")
        self.assertEqual(r.returncode, 0, r.stderr)
        v = cs["demo_dff"].cons[("D", "setup", "fall")].vals
        self.assertEqual((ps(v[0][0]), ps(v[2][2]), ps(v[1][1])), (280, 76, 160))
        self.assertEqual(catch, ["D setup fall d=18.6 ck=18.6", "D setup fall d=640.8 ck=640.8"])

    def test_table_min_on_a_clock_first_table(self):
        r, (cs, catch) = self.damage("table-min", "--cell", "demo_mux", "--pin", "D0", "--check", "setup", "--edge", "fall")
        self.assertEqual(r.returncode, 0, r.stderr)
        c = cs["demo_mux"].cons[("D0", "setup", "fall")]
        self.assertEqual({ps(v) for row in c.vals for v in row}, {131})
        self.assertEqual((len(c.vals), len(c.vals[0])), (3, 2))
        self.assertEqual(catch, ["D0 setup fall"])

    def test_swap_hold_and_flip(self):
        r, (cs, catch) = self.damage("swap-hold", "--cell", "demo_dff", "--pin", "D")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(ps(cs["demo_dff"].cons[("D", "hold", "rise")].vals[2][0]), -120)
        self.assertEqual(catch, ["D hold"])
        r, (cs, catch) = self.damage("flip-hold", "--cell", "demo_dff", "--pin", "D", "--edge", "fall", "--at", "max,0.0186")
        self.assertEqual(r.returncode, 0, r.stderr)
        v = cs["demo_dff"].cons[("D", "hold", "fall")].vals
        self.assertEqual((ps(v[2][0]), ps(v[0][0])), (120, -45))
        self.assertEqual(catch, ["D hold fall d=640.8 ck=18.6"])

    def test_setup_min(self):
        with tempfile.TemporaryDirectory() as d:
            tsv = os.path.join(d, "constraint.tsv")
            with open(tsv, "w") as f:
                f.write("cell\tcorner\tpin\tstate\tarc\tvalues_ps\n"
                        "demo_mux\ttt\tD0\tS=0 D1=0\tsetup fall\t131,150,nan;1,1,1;1,1,1\n"
                        "demo_mux\ttt\tD0\tS=0 D1=1\tsetup fall\t171,190,nan;1,1,1;1,1,1\n"
                        "demo_mux\ttt\tD0\t*\tsetup fall\t171,190,nan;1,1,1;1,1,1\n")
            r, (cs, catch) = self.damage("setup-min", "--cell", "demo_mux", "--pin", "D0", "--edge", "fall",
                                            "--at", "min,max", "--constraint-tsv", tsv, "--corner", "tt")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(ps(cs["demo_mux"].cons[("D0", "setup", "fall")].vals[0][1]), 150)
        self.assertEqual(catch, ["D0 setup fall d=18.6 ck=174"])


if __name__ == "__main__":
    unittest.main(argv=sys.argv[:1] + sys.argv[1:])
