.. ===========================================================================
.. core-cancel-corners.rst    Cancellation lost at ss, ff and in mismatch
.. ===========================================================================

Cancellation lost at ss, ff and in mismatch
===========================================

1. Failure
----------

The ``cancel`` bench of the sign-off run (schematic, code from the search
model) gives these cancellations of the -20 dBm carrier, against 25 dB:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Run
     - 30 deg (dB)
     - 240 deg (dB)
     - span 30 deg (LSB)
     - span 240 deg (LSB)
     - LSB I (mV)
     - LSB Q (mV)
   * - tt
     - 38.5
     - 28.2
     - 48.9
     - 45.6
     - 57.4
     - 37.1
   * - ss
     - 11.6
     - 31.7
     - 69.8
     - 73.3
     - 25.0
     - 24.4
   * - ff
     - 31.7
     - 24.9
     - 47.8
     - 47.3
     - 47.6
     - 46.2
   * - tt, sample 1
     - 36.7
     - 17.6
     - 31.7
     - 30.8
     - 54.8
     - 53.4

The LSB columns are the DAC's axis vectors measured around the pilot code
at -20 dBm. At code zero with no carrier the same bench measures 42.4 and
39.3 mV at tt and 34.7 and 28.9 mV at ss.

2. Cause
--------

Two causes are seen, and neither is proven by a run of its own yet.

At ss the DAC's step shrinks from about 32 mV at code zero to 25 mV at the
pilot codes near 60, so the DAC compresses at large codes. The carrier then
spans 70 LSB against a reach of 63.5, and at 30 degrees the search ends at
the edge of the range. The PMOS source arrays, shortened to L = 1 um with
half the width for speed, are the likely cause: their overdrive grows with
the code's current and eats the headroom at 1.71 V.

Between tt and its mismatch samples the carrier's own vector changes by up to
26% (1.72 V in sample 1 against 2.31 V), so the LNTA's current moves with
mismatch. Its reference device ``Xmr`` is 4 um by 0.15 um and sets a 36:1
mirror. The I and Q steps also differ by up to 35% at tt, more than the DAC's
matching can explain. Where the two axes differ and are skewed, the linear
model of the search model misplaces the 240 degree code.

3. Fix
------

None yet. The PMOS source arrays need their headroom back at ss, the LNTA
reference a larger and longer device, and the I/Q step difference its own
block run.

4. Evidence
-----------

``cancel`` rows of ``signoff run signoff/kowtap.toml`` on this revision; the
figures stand in ``signoff/pending``.
