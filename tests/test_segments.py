# ============================================================================
# test_segments.py    Known answers for the segment deck builder
# ============================================================================

import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
import segments  # noqa: E402


def plain(names, coarse=False):
    return [segments.Segment(name, None, None, 0, 0, coarse=coarse) for name in names]


class Timing(unittest.TestCase):

    def test_emf_of_minus_20_dbm(self):
        # 10 uW into 50 ohm is 31.6 mV peak at the load, twice that of EMF
        self.assertAlmostEqual(segments.emf_amplitude(-20), 0.0632456, places=6)
        self.assertAlmostEqual(segments.emf_amplitude(-30) * 10 ** 0.5, segments.emf_amplitude(-20))

    def test_boundaries_and_windows(self):
        chosen = plain("ab") + plain("c", coarse=True)
        spans = segments.boundaries(chosen)
        self.assertEqual(spans, [(0.0, 160.0), (160.0, 260.0), (260.0, 320.0)])
        window = segments.windows(chosen, spans)
        self.assertAlmostEqual(window[1][1], 255.0)
        self.assertAlmostEqual(window[1][1] - window[1][0], 16 / 915e6 * 1e9)

    def test_ramp_segment(self):
        chosen = plain("a") + [segments.Segment("r", None, None, 0, 0, ramp=True)] + plain("b")
        spans = segments.boundaries(chosen)
        self.assertEqual(spans, [(0.0, 160.0), (160.0, 270.0), (270.0, 370.0)])
        self.assertIsNone(segments.windows(chosen, spans)[1])
        edges = segments.strobe_times(160.0, 270.0)
        self.assertEqual(edges[0], 172.0)
        self.assertLessEqual(edges[-1] + segments.DECISION_NS, 266.0)
        self.assertEqual(len(edges), 23)
        # the forced output rises through zero inside the segment, and the
        # forcing is off outside it
        ramp = segments.ramp_pwl(chosen, spans)
        self.assertIn("168.0n -0.02", ramp)
        self.assertIn("266.0n 0.02", ramp)
        self.assertTrue(ramp.endswith("266.1n 0)"))
        self.assertEqual(segments.force_pwl(chosen, spans), "pwl(0 0 162.0n 0 162.1n 1 268.0n 1 268.1n 0)")

    def test_source_volts(self):
        volts = segments.source_volts(12.5, -3.5, 1.8)
        self.assertEqual(len(volts), 15)
        # I: 12 is 0b0001100, Q: sign and 3, HALF set
        self.assertEqual(volts[:7], [0, 0, 1.8, 1.8, 0, 0, 0])
        self.assertEqual(volts[7:14], [1.8, 1.8, 0, 0, 0, 0, 1.8])
        self.assertEqual(volts[14], 1.8)
        with self.assertRaises(measure.MeasureError):
            segments.source_volts(12.5, 3, 1.8)

    def test_emf_only_where_leakage(self):
        chosen = [segments.Segment("a", None, None, 0, 0), segments.Segment("b", -20, 240, 0, 0)]
        text = segments.emf_expression(chosen, segments.boundaries(chosen))
        self.assertIn("u(time-160.0n)", text)
        self.assertIn("4.188790", text)
        self.assertEqual(text.count("sin("), 1)


class Stages(unittest.TestCase):

    def setUp(self):
        os.environ.setdefault("SIGNOFF_HEADER", "header.spice")
        os.environ.setdefault("SIGNOFF_NETLIST", "netlist.spice")
        self.stages = [plain("ab"), [segments.Segment("c", -20, 30, None, None)]]

    def test_deck_stops_steps_and_alters(self):
        text = segments.deck(self.stages, ["python3 step"], "t", 1.8)
        self.assertEqual(text.count("stop when time ="), 2)
        self.assertIn("tran 25p 360.0n 0 25p", text)
        self.assertEqual(text.count("resume"), 2)
        self.assertIn("shell python3 step\nload stage0.raw\n", text)
        self.assertIn("alter vci0 dc = $c_ci0", text)
        self.assertIn("> stage0.txt", text)
        self.assertIn("> stage1.txt", text)
        # the step comes after the first stage's results are written
        self.assertLess(text.index("> stage0.txt"), text.index("shell python3 step"))

    def test_deck_needs_one_step_a_boundary_and_a_known_start(self):
        with self.assertRaises(ValueError):
            segments.deck(self.stages, [], "t", 1.8)
        with self.assertRaises(ValueError):
            segments.deck([[segments.Segment("c", -20, 30, None, None)]], [], "t", 1.8)

    def test_raw_file_of_codes(self):
        values = segments.open_codes([segments.Segment("c", -20, 30, -1, 2)], 1.8)
        text = segments.raw_file(values)
        self.assertIn("No. Variables: 15", text)
        self.assertIn("\t6\tc_ci6\tvoltage", text)
        values_part = text.split("Values:\n")[1].split()
        self.assertEqual(len(values_part), 16)
        self.assertAlmostEqual(float(values_part[1]), 1.8)   # c_ci0, magnitude 1
        self.assertAlmostEqual(float(values_part[7]), 1.8)   # c_ci6, negative

    def test_results_of_a_stage(self):
        chosen = plain("a") + [segments.Segment("r", None, None, 0, 0, ramp=True)]
        spans = segments.boundaries(chosen)
        lines = ["seg_a_i = 0.5", "seg_a_q = -0.25"]
        for index, _ in enumerate(segments.strobe_times(*spans[1])):
            volts = -0.02 + 0.002 * index
            lines += [f"cmp_r_vi{index} = {volts}", f"cmp_r_di{index} = {1.8 if volts > 0.001 else 0}",
                      f"cmp_r_vq{index} = {volts}", f"cmp_r_dq{index} = {1.8 if volts > -0.003 else 0}"]
        found = segments.results("\n".join(lines), chosen, spans, 1.8)
        self.assertEqual(found["a"], complex(0.5, -0.25))
        self.assertAlmostEqual(found["r"].real, 0.001)
        self.assertAlmostEqual(found["r"].imag, -0.003)
        with self.assertRaises(measure.MeasureError):
            segments.results("\n".join(lines[1:]), chosen, spans, 1.8)


if __name__ == "__main__":
    unittest.main()
