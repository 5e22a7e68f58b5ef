.. ===========================================================================
.. lo_gen-decode-skew.rst    Phase widths set by flip-flop delay
.. ===========================================================================

Phase widths set by flip-flop delay
===================================

1. Failure
----------

The first decoder formed each 25% phase from the two divider outputs and their
complements alone. In a scratch transient of lo_gen at tt and 1.83 GHz
(schematic), LO90 was 192 ps wide and LO270 403 ps, against 273 ps, and
adjacent phases overlapped by 34 to 82 ps.

2. Cause
--------

A TSPC flip-flop raises its output through two stages after the clock edge
but lowers it through one, so its rising and falling delays differed by about
70 ps. With every phase edge taken from a flip-flop transition, that
difference went straight into the widths of LO90 and LO270. The complement
of each output also lagged the output by one gate.

3. Fix
------

Each phase is now a window of clk or clk_b qualified by the divider state
(LO0 = clk and not q2, LO90 = clk_b and q1, and so on). Both edges of every
phase come from the clock, and the flip-flops only have to settle within half
an LO2X period.

4. Evidence
-----------

From the schematic, blk_lo_gen at tt gives duty_pct_lo0 to duty_pct_lo270
between 25.1 and 25.7% and overlap_ps of 6.0 ps.
