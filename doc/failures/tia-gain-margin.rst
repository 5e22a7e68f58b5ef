.. ===========================================================================
.. tia-gain-margin.rst    TIA open-loop gain below 46 dB at ss
.. ===========================================================================

TIA open-loop gain below 46 dB at ss
====================================

1. Failure
----------

With the wake-up circuits in place the open-loop gain at 1 MHz read 45.97 dB
at ss, against 46 dB (``blk_tia``, ``aol_db``, schematic). The first cut had
read 46.01 dB there.

2. Cause
--------

The first cut had no margin at ss, and the switches and clamps on the first
stage and outputs, together with the load gate buffer, moved the operating
point by a few millivolts.

3. Fix
------

The Miller capacitors drop from 9.8 pF to 9.3 pF. The differential loop keeps
at least 86 degrees of phase margin at every corner and temperature.

4. Evidence
-----------

``blk_tia`` gives ``aol_db`` of 47.6, 46.5 and 47.1 dB at tt, ss and ff
(schematic).
