.. ===========================================================================
.. bias-off-current.rst    Bias off current
.. ===========================================================================

Bias off current
================

1. Failure
----------

With EN low the bias first drew 22 uA at tt, and after that was fixed it still
drew 78 nA at ff (blk_bias and scratch runs, schematic), against a 100 nA
budget.

2. Cause
--------

The power-down switch pulled the DAC amplifier's output to VDD. With both
inputs at 0 V, the input pair then conducted from that output through the tail
into the NMOS load mirror. The 78 nA was the leakage of the minimum-length PMOS
header that switches the reference divider.

3. Fix
------

The load mirror of the DAC amplifier got an NMOS footer switched by EN, and the
divider header was lengthened to L = 0.5 um.

4. Evidence
-----------

From the schematic, blk_bias gives idd_off_na of 0.04, 0.03 and 0.51 nA at tt,
ss and ff.
