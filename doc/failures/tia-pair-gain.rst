.. ===========================================================================
.. tia-pair-gain.rst    TIA open-loop gain short by 8 dB
.. ===========================================================================

TIA open-loop gain short by 8 dB
================================

1. Failure
----------

With a 0.35 um input pair the open-loop gain at 1 MHz was 38 dB and the
low-frequency gain 39 dB, against 46 dB at 1 MHz (tt, schematic).

2. Cause
--------

At 0.33 V of source-drain voltage the short LVT pair has an intrinsic gain of
only 9 (18.8 mS against 2.1 mS output conductance), so the first stage gave
about 9.

3. Fix
------

The pair is 1 um long and 6000 um wide, which keeps 18 mS at 1.2 mA and
raises the intrinsic gain to 44. The pair's bulk goes to VDD to keep its
source-drain voltage above 0.45 V. The output devices moved to 0.3 um for the
same reason.

4. Evidence
-----------

``blk_tia`` gives ``aol_db`` = 47.3 dB at tt, 46.1 dB at ss and 47.2 dB at ff
(schematic).
