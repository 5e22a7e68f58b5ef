# ============================================================================
# test_noise.py    Known answers for the noise figure combination
# ============================================================================

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
import noise  # noqa: E402

KT50 = 4 * 1.380649e-23 * 300.0 * 50.0


def case(rf_factor=2.0, dac_factor=3.0, baseband_factor=0.5, gain=0.04, zt=7800.0):
    """Values whose answer is known: F_RF = rf + 0.25 (dac - rf), and the
    baseband output noise set to baseband_factor times the carried source."""
    nodac = math.sqrt(rf_factor * KT50)
    dac = math.sqrt(dac_factor * KT50)
    carried = KT50 * 2 * gain ** 2 * 0.45 ** 2 * zt ** 2
    return {
        "nin_dac_914": dac, "nin_dac_916": dac, "nin_nodac_914": nodac, "nin_nodac_916": nodac,
        "gain_mix_914": gain, "gain_mix_916": gain, "bb_onoise": math.sqrt(baseband_factor * carried), "zt_ohm": zt,
    }


def text_of(values):
    return "".join(f"{name} = {value:.9e}\n" for name, value in values.items())


class Combination(unittest.TestCase):

    def test_known_answer(self):
        rf, baseband = noise.noise_factor(case(), 300.0 - 273.15)
        self.assertAlmostEqual(rf, 2.25, places=6)
        self.assertAlmostEqual(baseband, 0.5, places=6)
        output = noise.main(text_of(case()), 300.0 - 273.15)
        self.assertIn(f"nf_dsb_db = {10 * math.log10(2.75):.4f}", output)

    def test_source_alone_is_0_db(self):
        rf, baseband = noise.noise_factor(case(1.0, 1.0, 0.0), 300.0 - 273.15)
        self.assertAlmostEqual(10 * math.log10(rf + baseband), 0.0, places=6)

    def test_doubled_gain_quarters_baseband_share(self):
        fixed = case(gain=0.04)
        doubled = dict(fixed, gain_mix_914=0.08, gain_mix_916=0.08)
        _, once = noise.noise_factor(fixed, 26.85)
        _, twice = noise.noise_factor(doubled, 26.85)
        self.assertAlmostEqual(once / twice, 4.0, places=6)

    def test_temperature_scales_source(self):
        rf_cold, _ = noise.noise_factor(case(), 300.0 - 273.15)
        rf_hot, _ = noise.noise_factor(case(), 600.0 - 273.15)
        self.assertAlmostEqual(rf_cold / rf_hot, 2.0, places=6)

    def test_dac_below_no_dac_fails(self):
        values = case(rf_factor=3.0, dac_factor=2.0)
        with self.assertRaises(measure.MeasureError):
            noise.noise_factor(values, 27.0)

    def test_missing_value_fails(self):
        values = case()
        del values["zt_ohm"]
        with self.assertRaises(measure.MeasureError):
            noise.main(text_of(values), 27.0)


if __name__ == "__main__":
    unittest.main()
