.. ===========================================================================
.. comparator-hysteresis.rst    Comparator hysteresis at ff
.. ===========================================================================

Comparator hysteresis at ff
===========================

1. Failure
----------

At ff two of five mismatch samples decided high on a -1 mV input that
followed a +1 mV decision (``blk_comparator``, ``out_ok`` missing, ff,
schematic).

2. Cause
--------

The first cut fed the latch nodes straight into a NOR latch. The gate load
that each latch node sees depends on the state held by the NOR latch, so the
regeneration favoured the previous decision by about 1 mV.

3. Fix
------

Each latch node now drives one inverter, and the inverters set and reset a
NAND latch. Both latch nodes see the same load whatever OUT holds.

4. Evidence
-----------

``blk_comparator`` with five samples gives ``out_ok`` = 1 in every sample at
tt, ss and ff (schematic).
