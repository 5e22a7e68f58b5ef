.. ===========================================================================
.. bias-dac-loop-margin.rst    DAC reference loop short of phase margin
.. ===========================================================================

DAC reference loop short of phase margin
========================================

1. Failure
----------

Once its devices were enlarged for matching (a 20 by 2 um LVT pair, 8 by 4 um
loads and a 40 by 1 um pass device at 41 uA), the loop that forces dac_r to
dac_ref had 37, 43 and 38 degrees of phase margin at tt, ss and ff, against
82 degrees for the first cut. The loop gain was taken in a scratch copy of
the bias block, broken at the gate of Xma1 with an AC source, with the
stand-in loads of ``blk_bias`` (schematic).

2. Cause
--------

The pair ran in weak inversion, so its gm put the unity-gain frequency at
39 MHz. The pair's gate on dac_r made a pole near 45 MHz with the 9.45 k
resistor, and the larger loads put the mirror pole near 30 MHz.

3. Fix
------

The pair keeps its 40 um2 but is drawn 10 by 4 um, which lowers its gm. The
pass device and its copies (Xmps, Xmpo, Xmpt) are drawn at L = 2 um and a
quarter of the W/L, so they run at 0.3 V of overdrive. That halves the gain
of the pass stage, and with it the unity-gain frequency, and also halves
their current mismatch per mV of threshold.

4. Evidence
-----------

The same scratch loop-gain run gives the figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
   * - tt
     - 42.5
     - 14.8
     - 57.0
   * - ss
     - 43.0
     - 14.6
     - 57.1
   * - ff
     - 38.4
     - 15.7
     - 58.1

``blk_bias`` gives settle_dac_ns of 71, 72 and 73 ns at ss, tt and ff. The
loop has no sign-off bench yet, because it contains no series element at
which a bench could inject a test signal without a copy of the block.
