.. ===========================================================================
.. bias-core-settling.rst    Large beta multiplier too slow to wake
.. ===========================================================================

Large beta multiplier too slow to wake
======================================

1. Failure
----------

The first core sized for matching (17 by 5 um NMOS and 78 by 5 um PMOS
devices at 48 uA) brought IB_LNTA within 2% only 294 ns after EN rose at tt
(``blk_bias``, schematic), against 150 ns. With the core faster, the gate
line of the IB_LNTA mirror still took about 220 ns to fall at ss.

2. Cause
--------

A beta multiplier is a positive feedback loop with a gain of about 2/3 at
its operating point. Its slow mode therefore decays about three times more
slowly than the two node time constants added up, which were 19 ns on nb and
26 ns on pb with 5 and 8 pF of gate on them. The start-up device also drives
the core past its final current, so the slow mode starts with a large error.
The IB_LNTA mirror was fed with the core current alone (55 uA at ss) into
10 pF of gate.

3. Fix
------

The core runs at 96 uA at tt with its gate area halved (shorter devices of
the same overdrive), which buys a factor of four in speed for about 0.3% more
current sigma. The NMOS leg that feeds the IB_LNTA mirror carries twice the
core current, and the mirror is 1 um long instead of 1.5 um, so its gate line
holds 4.8 pF.

4. Evidence
-----------

``blk_bias`` wakes the block from power-down and reports each line's last
exit from its 2% band after EN rises (schematic).

.. list-table::
   :header-rows: 1

   * - Line
     - ss (ns)
     - tt (ns)
     - ff (ns)
   * - IB_LNTA
     - 110
     - 92
     - 29
   * - IB_TIAI, IB_TIAQ
     - 88
     - 77
     - 75
   * - IB_DAC
     - 71
     - 72
     - 73
   * - VCM
     - 72
     - 69
     - 66
   * - LNTA NMOS gate (gn_settle_ns)
     - 67
     - 94
     - 65

The TIA, DAC and VCM lines are set by the RC of the reference divider, not by
the core. The off current is 0.04, 0.07 and 0.72 nA at ss, tt and ff.
``startup`` gives start_ns of 0 at all three corners, and a 100 ns supply
ramp at ss (scratch copy of ``startup``) brings the lines within 2% 90 ns
after the ramp ends.
