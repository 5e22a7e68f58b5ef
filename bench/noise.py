#!/usr/bin/env python3
# ============================================================================
# noise.py    DSB noise figure from the two .noise parts
# ============================================================================

"""Post script of the noise bench: reads run.log in $SIGNOFF_DIR and prints
nf_dsb_db and the shares that make it up."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
MIXER_FACTOR = 0.45
DAC_WINDOW = 0.25
NAMES = ["nin_dac_914", "nin_dac_916", "nin_nodac_914", "nin_nodac_916",
         "gain_mix_914", "gain_mix_916", "bb_onoise", "zt_ohm"]


def noise_factor(values, celsius):
    """F = F_RF + S_BB / S_source at the TIA output, DSB.

    F_RF: the EMF-referred noise of source, match, LNTA and RF-DAC over the
    source's own, the DAC share weighted by its window. S_source: the source
    noise of both sidebands carried to the output through the mixer current
    gain, the four-path factor and the TIA transimpedance.
    """
    kelvin = celsius + 273.15
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    shares = []
    for band in ("914", "916"):
        with_dac = values[f"nin_dac_{band}"] ** 2
        without = values[f"nin_nodac_{band}"] ** 2
        if with_dac < without:
            raise measure.MeasureError(f"the DAC lowers the noise at {band} MHz, which no circuit does")
        shares.append((without + DAC_WINDOW * (with_dac - without)) / source)
    rf = sum(shares) / len(shares)
    carried = source * (values["gain_mix_914"] ** 2 + values["gain_mix_916"] ** 2) * MIXER_FACTOR ** 2 * values["zt_ohm"] ** 2
    if carried <= 0:
        raise measure.MeasureError("the source noise reaches the output with zero gain")
    baseband = values["bb_onoise"] ** 2 / carried
    return rf, baseband


def main(text, celsius):
    values = measure.read_values(text, NAMES)
    rf, baseband = noise_factor(values, celsius)
    return "\n".join([
        f"nf_rf_db = {10 * math.log10(rf):.4f}",
        f"f_baseband_share = {baseband:.4f}",
        f"nf_dsb_db = {10 * math.log10(rf + baseband):.4f}",
    ])


if __name__ == "__main__":
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        print(main(log.read_text(), float(os.environ["SIGNOFF_TEMP"])))
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
