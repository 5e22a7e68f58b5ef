.. ===========================================================================
.. bias-mismatch.rst    Bias currents at the mercy of mismatch
.. ===========================================================================

Bias currents at the mercy of mismatch
======================================

1. Failure
----------

In ten fixed-seed mismatch samples at tt of the first cut (bias and LNTA with
the block stand-ins of ``blk_bias``, operating point, schematic) the LNTA
drain current spread from 1.55 to 4.78 mA, a sigma of 28%. IB_LNTA had a
sigma of 27%, IB_TIAI 5.5% and IB_DAC 4.0%. In the cancel bench the carrier
of one sample fell from 2.31 V to 1.72 V and another left the search range.

2. Cause
--------

The beta multiplier was built from 1 by 0.15 um devices, whose threshold
sigma is about 20 mV. The loop turns a threshold offset between its two
branches into about 1.8% of current per mV, on the NMOS side and on the
PMOS side alike. The LNTA replica was a single 4 by 0.15 um device under a
36 to 1 ratio, with a threshold sigma near 7 mV against a sensitivity of
about 1% per mV. The DAC reference amplifier had a 1 by 2 um LVT input pair
(11 mV of offset sigma on a 0.4 V reference).

3. Fix
------

The beta multiplier uses 17 by 2.5 um NMOS devices (K = 4 as four separate
copies) and 96 by 3.1 um PMOS devices at 96 uA, in strong inversion, with a
6 by 25 um sense resistor. IB_LNTA is copied from the core through a 2x NMOS
leg into a 1 um PMOS mirror, because a copy at the core's own length would
put about 30 pF on its gate line. The LNTA replica is eight of the 6 by
0.15 um fingers of the LNTA's NMOS device, in the same strip order, at 1.17
mA. The DAC reference amplifier has a 10 by 4 um LVT pair and 8 by 4 um
loads. The pass device, its IB_DAC copy and the TIA feed are 2 um long and
run at 0.3 V of overdrive, the pass device and the TIA feed at 41 uA. The
note on the DAC reference loop's phase margin gives the reason for their
shape.

The constant-gm loop still sets the LNTA current, so the LNTA's
transconductance tracks the poly resistor. The core is no longer a short
device at the LNTA's current density, and the tracking is as good or better
(section 4).

The matching costs supply current. At tt the bias block draws 1.80 mA
against 0.35 mA, of which the replica takes 1.17 mA against 0.085 mA. The
TIAs draw 0.24 mA less each, because they now get their design value of
64 uA from IB_TIAI, where the first cut delivered 70.0 uA into the real TIA
at tt. The ``power`` bench at tt reads 45.87 mW against 44.09 mW for the
first cut, over the 45 mW limit.

4. Evidence
-----------

The shares below are the kit's threshold sigma of each device, times the
sensitivity of the current to a 1 mV shift of that device's threshold, from
operating points of ``blk_bias``'s circuit at tt (schematic).

.. list-table::
   :header-rows: 1

   * - Line
     - Main shares (% sigma)
     - Sum (% sigma)
   * - IB_LNTA
     - core NMOS 0.93, core PMOS 0.93, sense resistor 0.32, NMOS leg 0.20,
       PMOS mirror 0.52
     - 1.46
   * - LNTA drain current
     - IB_LNTA 1.46, replica 1.57, LNTA NMOS device 0.96
     - 2.35
   * - IB_TIAI, IB_TIAQ
     - pass device 0.51, TIA feed 0.51, NMOS mirror 0.72, amplifier 0.70,
       resistors 0.45
     - 1.32
   * - IB_DAC
     - pass device 0.51, output device 0.28, amplifier 0.70, resistors 0.45
     - 1.02

Every reference, replica and mirror thus stays at 2% or less. The LNTA
current adds the LNTA's own input device, which is not a bias part, and
comes to 2.35%.

Thirty fixed-seed mismatch samples at tt (operating points of the same
circuit, seeds 1 to 30, schematic) give the sigmas below, next to the ten
samples of the first cut.

.. list-table::
   :header-rows: 1

   * - Line
     - First cut
     - Now
   * - LNTA drain current
     - 28.3%
     - 2.48%
   * - IB_LNTA
     - 26.9%
     - 1.41%
   * - IB_TIAI
     - 5.5%
     - 1.57%
   * - IB_DAC
     - 4.0%
     - 1.03%
   * - VCM
     - 0.46%
     - 0.40%

``blk_bias`` at tt with seeds 1 to 5 gives an LNTA drain current of 3.53 to
3.72 mA (sigma 2.0%), IB_LNTA of 1145 to 1170 uA, IB_TIAI of 63.7 to
64.9 uA and IB_DAC of 134.5 to 138.1 uA.

The nominal operating point at tt holds. ``blk_lnta`` gives an effective
transconductance of 37.5 mS (37.7 before), Rin of 116.8 ohm (116.5) and an
LNTA supply current of 3.74 mA (3.79). At ss the figures are 32.1 mS and
138.9 ohm as before. At ff the transconductance is 40.9 mS against 38.8 mS
and Rin 99.0 ohm against 101.7 ohm, because the long core gives 14% more LNTA
current there than the short one did. Taking IB_DAC, which is VDD over a
poly resistor, as the measure of 1/R, the product of effective
transconductance and R relative to tt is 0.94 at ss and 0.98 at ff, against
0.94 and 0.92 for the first cut. ``blk_bias`` gives IB_DAC of 116.9,
135.4 and 158.7 uA, IB_TIAI of 54.4, 64.1 and 76.0 uA and VCM of 0.469,
0.493 and 0.518 V at ss, tt and ff. The first cut gave 115.5, 133.2 and
154.8 uA and 62.1, 70.1 and 80.4 uA in the same bench. Its short TIA sinks
gained current from their drain voltage, while the long ones follow the
VDD over R reference, so IB_TIAI now moves 13% lower at ss.
