.. ===========================================================================
.. system-bench-timestep.rst    System bench slowed by XSPICE's timestep rule
.. ===========================================================================

System bench slowed by XSPICE's timestep rule
=============================================

1. Failure
----------

The ``system`` bench ran past its 100-minute time-out at every corner, while
benches of the same core without the logic cost about 1.1 CPU-seconds per
simulated nanosecond. A 40 ns start of the system transient took 6492
timepoints, 1787 of them rejected, where the same circuit with its logic
replaced by fixed sources took 2030 and none.

2. Cause
--------

ngspice lowers the truncation-error tolerance ``trtol`` to 1 for the whole
circuit as soon as it holds an XSPICE ``A`` device, here the bridges and the
d_cosim instance, and ignores ``.option trtol``. Its log says "Reducing trtol
to 1 for xspice 'A' devices". Removing the d_cosim instance and every bridge
but one left the count unchanged, and the fixed-source circuit with
``trtol`` = 1 gave exactly the same 6492 timepoints.

The same review of the bridges showed a second fault: an ``adc_bridge`` with
separate low and high thresholds gives an unknown state when a timepoint
lands inside the band, and Verilog counts 0 to x and x to 1 as two rising
edges of CLK.

3. Fix
------

The deck sets ``set xtrtol=20`` before the transient, the value of every
other bench, so the 20 ps maximum step holds the analog accuracy as it does
elsewhere. The bridge into the logic has one threshold at half the supply.
The probe segments after DONE were also shortened from five to four cycles
with 32-cycle means, which cut the transient from 2.1 to 1.98 us.

4. Evidence
-----------

The 40 ns start: 2022 timepoints and none rejected with the fix (ngspice
prints "Override trtol to 20"). The rows ``main_typ``, ``main`` and
``main_time`` of the sign-off run of ``make test`` come from the fixed bench.
