# ============================================================================
# test_measure.py    Known answers for the measurement arithmetic
# ============================================================================

import cmath
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402


class Values(unittest.TestCase):

    def test_reads_last_value(self):
        text = "noise\nvres_i = 1.5e-3\nother = 2\nvres_i = -2.5e-03\n"
        self.assertEqual(measure.read_values(text, ["vres_i"]), {"vres_i": -2.5e-3})

    def test_missing_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_values("vres_i = 1\n", ["vres_i", "vres_q"])

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_values("vres_i = 1.2.3\n", ["vres_i"])
        with self.assertRaises(measure.MeasureError):
            measure.read_values("vres_i = failed\n", ["vres_i"])

    def test_empty_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_values("", ["vres_i"])


class Codes(unittest.TestCase):

    def test_levels(self):
        self.assertEqual(measure.level_of(0b0001100, False), 12)
        self.assertEqual(measure.level_of(0b1001100, False), -12)
        self.assertEqual(measure.level_of(0b1001100, True), -12.5)
        self.assertEqual(measure.level_of(0b1000000, True), -0.5)
        self.assertEqual(measure.level_of(0b0111111, True), 63.5)

    def test_round_trip(self):
        for twice in range(-127, 128):
            level = twice / 2
            code, half = measure.code_of(level)
            self.assertEqual(measure.level_of(code, half), level)

    def test_not_a_level(self):
        for level in (0.25, 64.5, -64):
            with self.assertRaises(measure.MeasureError):
                measure.code_of(level)

    def test_bits_msb_first(self):
        self.assertEqual(measure.bits_of(0b1000001), [1, 0, 0, 0, 0, 0, 1])

    def test_signed_code_range(self):
        self.assertEqual(measure.signed_code("-63"), -63)
        for text in ("64", "-64", "1.5", "x"):
            with self.assertRaises(measure.MeasureError):
                measure.signed_code(text)


class Vectors(unittest.TestCase):

    def test_cancellation_known_answer(self):
        # 1 V against 10 mV is 40 dB; a factor of 2 is 6.02 dB
        self.assertAlmostEqual(measure.cancellation_db(1 + 0j, 0.01j), 40.0, places=9)
        self.assertAlmostEqual(measure.cancellation_db(0.6 + 0.8j, -0.005 + 0j), 46.0206, places=3)
        self.assertAlmostEqual(measure.cancellation_db(2.0, 1.0), 6.0206, places=3)

    def test_cancellation_is_not_symmetric(self):
        self.assertLess(measure.cancellation_db(0.01, 1.0), 0)

    def test_cancellation_rejects_zero_and_nan(self):
        for pair in ((0, 1), (1, 0), (complex(math.nan, 0), 1)):
            with self.assertRaises(measure.MeasureError):
                measure.cancellation_db(*pair)

    def test_axis_vectors_sign_and_scale(self):
        axis_i, axis_q = measure.axis_vectors(0.2 + 0.01j, -0.2 - 0.01j, -0.02 + 0.4j, 0.02 - 0.4j, 4)
        self.assertAlmostEqual(axis_i, 0.05 + 0.0025j)
        self.assertAlmostEqual(axis_q, -0.005 + 0.1j)
        swapped_i, _ = measure.axis_vectors(-0.2 - 0.01j, 0.2 + 0.01j, 0, 0, 4)
        self.assertAlmostEqual(swapped_i, -axis_i)

    def test_leakage_removes_dac(self):
        axis_i, axis_q = -0.055 + 0.002j, 0.003 - 0.054j
        leak = 1.4 * cmath.exp(1j * math.radians(30))
        at_pilot = leak + 25 * axis_i + 13 * axis_q
        self.assertAlmostEqual(measure.leakage_vector(at_pilot, 25, 13, axis_i, axis_q), leak)

    def test_cancelling_levels_skewed_axes(self):
        axis_i = -0.05 * cmath.exp(1j * math.radians(3))
        axis_q = -0.05j
        target = 20.3 * 0.05 * cmath.exp(1j * math.radians(3)) + 11.6 * 0.05j
        level_i, level_q = measure.cancelling_levels(target, axis_i, axis_q, whole=False)
        self.assertAlmostEqual(level_i, 20.3)
        self.assertAlmostEqual(level_q, 11.6)
        self.assertEqual(measure.cancelling_levels(target, axis_i, axis_q), (20, 12))

    def test_cancelling_levels_clamp(self):
        self.assertEqual(measure.cancelling_levels(10 + 0j, -0.05 + 0j, -0.05j), (63, 0))

    def test_parallel_axes_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.cancelling_levels(1 + 0j, 0.05 + 0j, 0.1 + 0j)

    def test_span(self):
        self.assertAlmostEqual(measure.span_lsb(2.35, 0.05j, -0.05 + 0j), 47.0)


class Worst(unittest.TestCase):

    def test_worst_both_orders(self):
        self.assertEqual(measure.worst({"a": -9.0, "b": -12.0}), ("a", -9.0))
        self.assertEqual(measure.worst({"b": -12.0, "a": -9.0}), ("a", -9.0))
        self.assertEqual(measure.worst({"a": 31.0, "b": 26.0}, larger_is_worse=False), ("b", 26.0))
        self.assertEqual(measure.worst({"b": 26.0, "a": 31.0}, larger_is_worse=False), ("b", 26.0))

    def test_worst_rejects_empty_and_nan(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst({})
        with self.assertRaises(measure.MeasureError):
            measure.worst({"a": math.nan, "b": 1.0})


class WorstScript(unittest.TestCase):

    def setUp(self):
        import worst
        self.worst = worst

    def test_picks_largest_s11(self):
        text = "s11_860e6 = -12.5\ns11_915e6 = -21.0\ns11_960e6 = -9.25\n"
        self.assertEqual(self.worst.main(["s11_db", "max", "s11_860e6", "s11_915e6", "s11_960e6"], text),
                         "s11_db = -9.25\ns11_db_at = 2")

    def test_order_does_not_matter(self):
        text = "a = -9.25\nb = -12.5\n"
        self.assertEqual(self.worst.main(["w", "max", "a", "b"], text), "w = -9.25\nw_at = 0")
        self.assertEqual(self.worst.main(["w", "max", "b", "a"], text), "w = -9.25\nw_at = 1")
        self.assertEqual(self.worst.main(["w", "min", "b", "a"], text), "w = -12.5\nw_at = 0")

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.worst.main(["w", "max", "a", "b"], "a = 1\n")

    def test_bad_sense_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.worst.main(["w", "largest", "a"], "a = 1\n")



class Threshold(unittest.TestCase):

    def test_known_threshold_in_both_orders(self):
        samples = [(-0.010 + 0.002 * index, -0.010 + 0.002 * index > 0.0031) for index in range(11)]
        self.assertAlmostEqual(measure.comparator_threshold(samples), 0.003)
        self.assertAlmostEqual(measure.comparator_threshold(list(reversed(samples))), 0.003)

    def test_inverted_decisions_fail(self):
        samples = [(-0.010 + 0.002 * index, -0.010 + 0.002 * index < 0.0031) for index in range(11)]
        with self.assertRaises(measure.MeasureError):
            measure.comparator_threshold(samples)

    def test_one_sided_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.comparator_threshold([(0.001, True), (0.002, True)])
        with self.assertRaises(measure.MeasureError):
            measure.comparator_threshold([])

    def test_slow_decision_inside_band(self):
        samples = [(-0.004, False), (-0.001, True), (0.0005, False), (0.004, True)]
        self.assertAlmostEqual(measure.comparator_threshold(samples), -0.00025)

if __name__ == "__main__":
    unittest.main()
