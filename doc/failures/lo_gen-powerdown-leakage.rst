.. ===========================================================================
.. lo_gen-powerdown-leakage.rst    Power-down leakage of the short PMOS
.. ===========================================================================

Power-down leakage of the short PMOS
====================================

1. Failure
----------

With EN low and LO2X running, a scratch transient of lo_gen at ff, 1.89 V and
85 C (schematic) drew 10 uA, against a budget of 200 nA.

2. Cause
--------

At L = 0.15 um the ff model of pfet_01v8 leaks 36 nA per um of width at
85 C, while pfet_01v8 at L = 0.18 um leaks 0.13 nA/um and nfet_01v8 at
L = 0.15 um 3 pA/um. About 300 um of PMOS is off in power-down, most of it in
the LO and LOD drivers.

A first repair with pfet_01v8_hvt at L = 0.15 um cut the leakage but moved
LO0 and LO180 to 18% duty at ff, because the HVT device loses more drive than
the NMOS at 85 C and the clock path is single-ended ahead of the split.

3. Fix
------

Every PMOS in lo_gen is pfet_01v8 at L = 0.18 um, with widths raised by about
25% to keep the edges. The power-down state also holds every PMOS gate at a
rail, so no node rests at mid-rail.

4. Evidence
-----------

From the schematic, blk_lo_gen gives idd_off_na of 39 nA at ff over the
second microsecond of a 2 us power-down that starts from mid-rail dynamic
nodes.
