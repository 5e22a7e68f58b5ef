# ============================================================================
# test_wakeup.py    Known answers for the wake-up post script
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import wakeup  # noqa: E402

PERIOD = 1 / wakeup.FC
STEP = PERIOD / 20


def waveforms(settle_a, settle_b, end=600e-9, ripple=0.05, drift=0.0):
    """EN at 20 ns, line a (VSS-referred, settles to 1.0 V) and line b
    (VDD-referred, settles to 1.8 - 0.6 V) that enter their 2% bands at the
    given times after EN, LO ripple on line a, an optional slow drift of
    line a in V/s, and an output that settles to 0.5 V with a 10 ns time
    constant."""
    count = int(end / STEP)
    times = [index * STEP for index in range(count + 1)]
    enabled = 20e-9

    def approach(time, target, start, settle):
        if time < enabled:
            return start
        tau = settle / math.log(abs(target - start) / (0.02 * abs(target)))
        return target + (start - target) * math.exp(-(time - enabled) / tau)

    line_a = [approach(t, 1.0, 0.0, settle_a) + ripple * math.sin(2 * math.pi * wakeup.FC * t) + drift * t
              for t in times]
    line_b = [1.8 - approach(t, 0.6, 0.0, settle_b) for t in times]
    output = [0.5 - 0.5 * math.exp(-max(t - enabled, 0) / 10e-9) for t in times]
    en = [0.0 if t < enabled else 1.8 for t in times]
    return {"time": times, "v(en)": en, "a": line_a, "b": line_b, "o": output}


LINES = (("line_a", "a", "vss"), ("line_b", "b", "vdd"))
OUTPUTS = (("out", "o"),)


class Wakeup(unittest.TestCase):

    def test_period_mean_removes_ripple(self):
        times = [index * STEP for index in range(400)]
        values = [0.3 + 0.2 * math.sin(2 * math.pi * wakeup.FC * t) for t in times]
        means = wakeup.period_mean(times, values, PERIOD)
        self.assertIsNone(means[5])
        for value in means[40:]:
            self.assertAlmostEqual(value, 0.3, delta=1e-3)

    def test_worst_line_sets_wake_in_both_orders(self):
        for settle_a, settle_b in ((200e-9, 120e-9), (120e-9, 200e-9)):
            transient = waveforms(settle_a, settle_b)
            settles, wake, notes = wakeup.judge(transient, 1.8, LINES, OUTPUTS)
            self.assertAlmostEqual(settles["line_a"], settle_a * 1e9, delta=3.0)
            self.assertAlmostEqual(settles["line_b"], settle_b * 1e9, delta=3.0)
            self.assertAlmostEqual(wake, 200.0, delta=3.0)
            self.assertEqual(notes, [])
        # 10 mV of a 0.5 V step with a 10 ns time constant takes 39 ns
        self.assertAlmostEqual(settles["out"], 10e-9 * math.log(50) * 1e9, delta=1.0)

    def test_line_still_moving_gives_no_time(self):
        # 0.3% of the line in 100 ns, over a tenth of its 2% band
        transient = waveforms(150e-9, 150e-9, drift=0.03 / 1e-6)
        settles, wake, notes = wakeup.judge(transient, 1.8, LINES, OUTPUTS)
        self.assertIsNone(wake)
        self.assertIn("line_a", notes[0])

    def test_missing_column_and_garbled_file_fail(self):
        transient = waveforms(150e-9, 150e-9)
        del transient["b"]
        with self.assertRaises(wakeup.WakeError):
            wakeup.judge(transient, 1.8, LINES, OUTPUTS)
        with self.assertRaises(wakeup.WakeError):
            wakeup.judge(waveforms(150e-9, 150e-9, end=150e-9), 1.8, LINES, OUTPUTS)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "wake_tran.txt")
            path.write_text("time v(en)\n0 0\n1e-9 oops\n")
            with self.assertRaises(wakeup.WakeError):
                wakeup.read_table(path)
            path.write_text("")
            with self.assertRaises(wakeup.WakeError):
                wakeup.read_table(path)


if __name__ == "__main__":
    unittest.main()
