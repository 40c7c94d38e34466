#!/usr/bin/env python3
"""ser8div_tran_test.py -- unit tests of flow/designs/ser8div_tran.py: its check (judge) on synthetic output
waveforms just inside and just past each of its limits, and its deck builder (build_dut) on small block
netlists, good and garbled; the raw-file reader on a garbled file.

Usage: flow/designs/ser8div_tran_test.py [-v]   (standard library unittest; no ngspice)
Exit 0 when every test passes."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import ser8div_tran as st  # noqa: E402
import rawfile  # noqa: E402
import spec  # noqa: E402

# the bench's own input period, supply, counts and warm-up (spec/evalflop.toml)
T = spec.sec(spec.block_period_ns("ser8div", spec.load()), "ns")
VDD = spec.corner("tt")["vdd_v"]
N0, N1 = spec.get("bench.ser8div_tran.mc0_periods"), spec.get("bench.ser8div_tran.mc1_periods")
W = spec.get("bench.divider.warmup_cycles")


def wave(lengths, highs=None, lag=0.27, top=VDD, bottom=0.0, change_after=N0 + 1):
    """Q as a piecewise-linear waveform sampled every T/20: output periods of `lengths` input periods (high for
    `highs` of each, default 2), Q rising `lag` periods after a clk edge, beginning after the warm-up. The
    change of mc is placed half a period after the clk edge where period `change_after` (0-based) begins, so
    that period is the one in progress. Returns (t, v, edges, t_warm, t_change)."""
    highs = highs or [2] * len(lengths)
    k = W + 1
    rises, falls = [], []
    for n, h in zip(lengths, highs):
        rises.append(k)
        falls.append(k + h)
        k += n
    rises.append(k)
    nedge = k + 3
    edges = [T + i * T for i in range(nedge)]
    t_change = edges[rises[change_after]] + T / 2 if change_after < len(rises) else edges[-1] + T
    ramp = 0.05 * T
    pts = [(0.0, bottom)]
    for i, r in enumerate(rises):
        tr = edges[r] + lag * T
        pts += [(tr - ramp, bottom), (tr + ramp, top)]
        if i < len(falls):
            tf = edges[falls[i]] + lag * T
            pts += [(tf - ramp, top), (tf + ramp, bottom)]
    pts.append((edges[-1] + T, pts[-1][1]))
    t, v = [], []
    x, j = 0.0, 0
    while x <= pts[-1][0]:
        while pts[j + 1][0] < x:
            j += 1
        (a, va), (b, vb) = pts[j], pts[j + 1]
        t.append(x)
        v.append(va + (vb - va) * (x - a) / (b - a) if b > a else vb)
        x += T / 20
    return t, v, edges, edges[W], t_change


def judge(lengths, highs=None, **kw):
    n0, n1 = kw.pop("n0", N0), kw.pop("n1", N1)
    t, v, edges, tw, tc = wave(lengths, highs, **kw)
    return st.judge(t, v, edges, tw, tc, VDD, n0, n1)


GOOD = [4] * (N0 + 1) + [5] * (N1 + 2)     # N0 + 1 periods of mc = 0, the one in progress at the change, N1 + 1 of mc = 1


class Judge(unittest.TestCase):
    def test_the_bench_as_run_passes(self):
        ok, rows, n = judge(GOOD)
        self.assertTrue(ok, rows)
        self.assertGreaterEqual(n[0], N0)
        self.assertGreaterEqual(n[1], N1)

    def test_a_mc0_period_one_short_or_one_long_fails(self):
        for x in (3, 5):
            L = list(GOOD); L[3] = x
            self.assertFalse(judge(L)[0], x)

    def test_a_mc1_period_one_short_or_one_long_fails(self):
        for x in (4, 6):
            L = list(GOOD); L[-3] = x
            self.assertFalse(judge(L)[0], x)

    def test_the_period_in_progress_at_the_change_may_be_either_modulus_but_no_other(self):
        for x, want in ((4, True), (5, True), (3, False), (6, False)):
            L = list(GOOD); L[N0 + 1] = x
            self.assertEqual(judge(L)[0], want, x)

    def test_the_period_after_the_one_in_progress_must_have_the_new_length(self):
        L = list(GOOD); L[N0 + 2] = 4
        self.assertFalse(judge(L)[0])

    def test_high_for_one_or_three_periods_fails(self):
        for h in (1, 3):
            H = [2] * len(GOOD); H[5] = h
            self.assertFalse(judge(GOOD, H)[0], h)

    def test_the_swing_just_inside_passes_just_past_fails(self):
        self.assertTrue(judge(GOOD, top=0.91 * VDD, bottom=0.09 * VDD)[0])
        self.assertFalse(judge(GOOD, top=0.89 * VDD)[0])
        self.assertFalse(judge(GOOD, bottom=0.11 * VDD)[0])

    def test_one_judged_period_too_few_fails_of_each_modulus(self):
        self.assertTrue(judge(GOOD, n0=N0, n1=N1)[0])
        ok, rows, n = judge(GOOD)
        self.assertFalse(judge(GOOD, n0=n[0] + 1)[0])
        self.assertFalse(judge(GOOD, n1=n[1] + 1)[0])
        self.assertTrue(judge([4] * N0 + [5] * (N1 + 1), change_after=N0)[0])         # N0 and N1 whole periods
        self.assertFalse(judge([4] * (N0 - 1) + [5] * (N1 + 1), change_after=N0 - 1)[0])   # one of mc = 0 fewer
        self.assertFalse(judge([4] * N0 + [5] * N1, change_after=N0)[0])         # one of mc = 1 fewer

    def test_a_lag_longer_than_an_input_period_counts_the_same(self):
        self.assertTrue(judge(GOOD, lag=1.3)[0])

    def test_a_stuck_output_fails(self):
        t = [i * T / 20 for i in range(2000)]
        edges = [T + i * T for i in range(95)]
        for level in (0.0, VDD):
            ok, rows, n = st.judge(t, [level] * len(t), edges, edges[W], edges[40] + T / 2, VDD, N0, N1)
            self.assertFalse(ok)
            self.assertEqual(rows, [])


BLOCK = """* a routed block's extraction, reduced
.subckt sg13g2_buf_2 VSS VDD X A a_41_304#
X0 X a_41_304# VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 a_41_304# A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 A X 0.1f
.ends
.subckt evf_tspcdiv45_1 VSS VDD CK MC Q a_1_1#
X0 Q CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt evf_tspc_1 VSS VDD D CK Q
X0 Q CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt ser8div clk mc VDD VSS
Xevf_tspcdiv45_1_0 VSS VDD clk mcb bq evf_tspcdiv45_1_0/a_1_1# evf_tspcdiv45_1
Xsg13g2_buf_2_0 VSS VDD bq2 bq sg13g2_buf_2_0/a_41_304# sg13g2_buf_2
Xevf_tspc_1_0 VSS VDD din bq2 qq evf_tspc_1
C0 VSS bq 1.5f
C1 bq clk 0.2f
C2 bq bq2 0.3f
C3 bq other 0.4f
C4 bq evf_tspcdiv45_1_0/a_1_1# 0.05f
C5 VDD clk 0.7f
C6 other VSS 9f
.ends
"""
DIV = """.subckt evf_tspcdiv45_1 VSS VDD CK MC Q
X0 Q CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=1
C0 Q VSS 0.2f
.ends
"""


class Deck(unittest.TestCase):
    def test_the_first_stage_and_its_capacitors(self):
        dut, insts, caps, info = st.build_dut(BLOCK, DIV)
        self.assertEqual((info["ck"], info["mc"], info["q"]), ("clk", "mcb", "bq"))
        self.assertEqual(len(insts), 1)      # the buffer on bq; the flop is on its output, the second stage
        self.assertTrue(insts[0].startswith("XXsg13g2_buf_2_0_1st 0 vdut "), insts)
        self.assertIn(" q ", insts[0])
        self.assertEqual(sorted(caps), sorted(["Cpar0 0 q 1.5f", "Cpar1 q ck 0.2f", "Cpar2 q l1_X 0.3f", "Cpar3 q 0 0.4f",
                                               "Cpar4 q 0 0.05f", "Cpar5 vdut ck 0.7f"]))
        f = info["cap_f"]
        self.assertAlmostEqual(f["between ck and q"], 0.2e-15)
        self.assertAlmostEqual(f["to the supply"], 2.2e-15)
        self.assertAlmostEqual(f["to a first-stage pin or mc"], 0.3e-15)
        self.assertAlmostEqual(f["to another net (grounded)"], 0.4e-15)
        self.assertAlmostEqual(f["inside the divider (grounded)"], 0.05e-15)
        text = "\n".join(dut)
        self.assertIn(".subckt evf_tspcdiv45_1_pex VSS VDD CK MC Q", text)
        self.assertIn(".subckt sg13g2_buf_2_blk VSS VDD X A a_41_304#", text)
        self.assertNotIn("pre_layout=1", text)
        self.assertEqual(sum(l.startswith("X") and l.endswith(" pre_layout=0") for l in dut), 3)

    def test_a_block_without_the_divider_or_with_two_is_refused(self):
        with self.assertRaisesRegex(st.DeckError, "0 instances of evf_tspcdiv45_1"):
            st.build_dut(BLOCK.replace("Xevf_tspcdiv45_1_0 VSS", "* "), DIV)
        two = BLOCK.replace("Xsg13g2_buf_2_0 ", "Xevf_tspcdiv45_1_1 VSS VDD clk mcb bq evf_tspcdiv45_1_0/a_1_1# evf_tspcdiv45_1\nXsg13g2_buf_2_0 ")
        with self.assertRaisesRegex(st.DeckError, "2 instances of evf_tspcdiv45_1"):
            st.build_dut(two, DIV)

    def test_garbled_inputs_are_refused(self):
        with self.assertRaisesRegex(st.DeckError, "no subcircuit ser8div"):
            st.build_dut(BLOCK.replace(".subckt ser8div", ".subckt other"), DIV)
        with self.assertRaisesRegex(st.DeckError, "ports"):
            st.build_dut(BLOCK, DIV.replace("CK MC Q", "CK MC"))
        with self.assertRaisesRegex(st.DeckError, "no capacitor"):
            st.build_dut("\n".join(l for l in BLOCK.splitlines() if not l.startswith("C")), DIV)
        with self.assertRaisesRegex(st.DeckError, "capacitor value"):
            st.build_dut(BLOCK.replace("1.5f", "1.5zz"), DIV)

    def test_a_garbled_raw_file_is_an_error(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "x.raw")
            with open(p, "w") as f:
                f.write("Title: x\nNo. Points: 3\nVariables:\n")
            with self.assertRaises((ValueError, IndexError)):
                rawfile.read(p)

    def test_a_missing_netlist_fails_the_run(self):
        with tempfile.TemporaryDirectory() as d:
            rc = st.main([os.path.join(d, "none.spice"), os.path.join(d, "none2.spice"), d])
            self.assertEqual(rc, 1)
            self.assertIn("FAIL", open(os.path.join(d, "report.txt")).read())
            self.assertTrue(open(os.path.join(d, "summary.tsv")).read().rstrip().endswith("fail"))


if __name__ == "__main__":
    unittest.main(verbosity=2 if "-v" in sys.argv else 1, argv=[sys.argv[0]])
