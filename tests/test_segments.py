# ============================================================================
# test_segments.py    Known answers for the segment deck builder
# ============================================================================

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
import segments  # noqa: E402


class Timing(unittest.TestCase):

    def test_emf_of_minus_20_dbm(self):
        # 10 uW into 50 ohm is 31.6 mV peak at the load, twice that of EMF
        self.assertAlmostEqual(segments.emf_amplitude(-20), 0.0632456, places=6)
        self.assertAlmostEqual(segments.emf_amplitude(-30) * 10 ** 0.5, segments.emf_amplitude(-20))

    def test_boundaries_and_windows(self):
        plain = [segments.Segment(name, None, None, 0, 0) for name in "abc"]
        self.assertEqual(segments.boundaries(plain), [(0.0, 200.0), (200.0, 305.0), (305.0, 410.0)])
        window = segments.windows(plain)
        self.assertAlmostEqual(window[1][1], 295.0)
        self.assertAlmostEqual(window[1][1] - window[1][0], 32 / 915e6 * 1e9)
        self.assertEqual(segments.boundaries(plain[:1]), [(0.0, 200.0)])

    def test_ramp_segment(self):
        chosen = [segments.Segment("a", None, None, 0, 0), segments.Segment("r", None, None, 0, 0, ramp=True),
                  segments.Segment("b", None, None, 0, 0)]
        self.assertEqual(segments.boundaries(chosen), [(0.0, 200.0), (200.0, 310.0), (310.0, 415.0)])
        self.assertIsNone(segments.windows(chosen)[1])
        edges = segments.strobe_times(200.0, 310.0)
        self.assertEqual(edges[0], 212.0)
        self.assertLessEqual(edges[-1] + segments.DECISION_NS, 306.0)
        self.assertEqual(len(edges), 23)
        # the forced output rises through zero inside the segment, and the
        # forcing is off outside it
        ramp = segments.ramp_pwl(chosen, segments.boundaries(chosen))
        self.assertIn("208.0n -0.02", ramp)
        self.assertIn("306.0n 0.02", ramp)
        self.assertTrue(ramp.endswith("306.1n 0)"))
        force = segments.force_pwl(chosen, segments.boundaries(chosen))
        self.assertEqual(force, "pwl(0 0 202.0n 0 202.1n 1 308.0n 1 308.1n 0)")

    def test_pwl_edges_at_segment_starts(self):
        plain = [segments.Segment(name, None, None, 0, 0) for name in "abcd"]
        text = segments.pwl([0, 1, 1, 0], segments.boundaries(plain))
        self.assertEqual(text, "pwl(0 {0*vdd} 200.0n {0*vdd} 200.1n {1*vdd} 410.0n {1*vdd} 410.1n {0*vdd})")

    def test_codes_share_half(self):
        chosen = [segments.Segment("a", -20, 30, 12.5, -3.5), segments.Segment("b", -20, 30, -4, 0)]
        self.assertEqual(segments.codes_of(chosen), [(12, 64 | 3, True), (64 | 4, 0, False)])
        with self.assertRaises(measure.MeasureError):
            segments.codes_of([segments.Segment("c", -20, 30, 12.5, 3)])

    def test_emf_only_where_leakage(self):
        chosen = [segments.Segment("a", None, None, 0, 0), segments.Segment("b", -20, 240, 0, 0)]
        text = segments.emf_expression(chosen, segments.boundaries(chosen))
        self.assertIn("u(time-200.0n)", text)
        self.assertIn("4.188790", text)
        self.assertEqual(text.count("sin("), 1)


if __name__ == "__main__":
    unittest.main()
