.. ===========================================================================
.. logic-search-sign.rst    Search lost on a wrong first sign
.. ===========================================================================

Search lost on a wrong first sign
=================================

1. Failure
----------

The search model gave 23.7 dB for the 30 degree carrier at ss and 22.6 dB
for the 240 degree carrier at tt (``cancel``, sign-off run of commit
b0e468c, schematic), and 21.3 to 22.8 dB for the 240 degree carrier in all
five mismatch samples. Run again on the vectors that the ss run measured,
the search model left 265 mV of residual on its own linear model, so the
search and not the model's accuracy was short.

2. Cause
--------

In the core the DAC's axes are turned by 8 to 18 degrees against the output
axes (``cancel``, ``axis_i_p30_deg``), because the DAC current reaches the
mixer through the RC of node X. A carrier that lies near one output axis,
as both failing cases do, needs a small code on the other axis, and the Q
code's pull on the I output is as large as that small code. The first
decision is taken at code zero, before the Q code exists, so it picks the
wrong sign. The first cut then ran a plain halving search on sign and
magnitude, which can never leave the half of the range that the first
decision chose, and its four one-LSB steps could not cover the distance.
Swept over the leakage phase in 15 degree steps on the vectors of each
``cancel`` run of that sign-off run (scratch runs of the search model),
every corner and sample fell to 12 to 21 dB near 0 and 270 degrees.

3. Fix
------

The eleven decisions now move each axis by 32, 20, 12, 8, 5, 3, 2, 1, 1
and 1 LSB against its comparator, and the last by half an LSB with HALF
raised. Each step is less than the sum of the steps after it, so a decision
that the other axis misled is repaired by the later ones. The schedule,
the strobes and DONE keep their cycles. The worked case of the logic's
testbench with the axes turned by 15 degrees (target 8.0 and 55.0 LSB)
ends 4.5 LSB off with the first cut's search and within 0.5 LSB with this
one.

4. Evidence
-----------

On the vectors of the b0e468c ``cancel`` run at ss, the search model now
leaves 13 mV against 265 mV at 30 degrees. The same phase sweep gives
34 dB or more at tt, ff and in every mismatch sample. At ss the 0 and 15
degree cases give 25.3 and 23.9 dB, because the short I step at ss puts
that carrier beyond full scale (note on the carrier span).

On transistors the system bench with this search reaches 37.2 dB at ss,
against 22.7 dB with the first cut's, and 39.4 dB at tt (``signoff sim``
of ``system`` on commit 00b5e07, schematic).
