.. ===========================================================================
.. core-operating-point.rst    Core benches without an operating point
.. ===========================================================================

Core benches without an operating point
=======================================

1. Failure
----------

With the redesigned RF-DAC and the LNTA's wake-up in the core, the
``power`` bench at tt ran for more than 20 CPU-minutes without leaving its
operating point, and in the sign-off run two of the five mismatch samples of
``cancel`` (tt samples 2 and 4) stopped with "Transient op failed, timestep
too small", so those runs printed no figure.

2. Cause
--------

The benches that start with EN high solve the operating point with LO2X at
mid-rail, where the LO generator's clock buffer has no defined state, and
with the TIA's and LNTA's wake-up logic, the comparators' latches and the
divider in the circuit. Newton's method, gmin stepping and source stepping
all failed on it before this stage too, and ngspice's fallback, a transient
of 10 us in steps of up to 100 ns with the sources at their values at t = 0,
found the point on the former netlist. With the new blocks that fallback
either stalled or gave up.

3. Fix
------

Two changes. The clock buffer's nodes start low with the divider's
(``bench/common/lo_start.spice``), which is the state that reset leaves.
Every bench that starts from the operating point with EN high sets
``optran 1 0 0 100p 400n 100n``: after a first Newton attempt it goes
straight to a 400 ns transient in steps of at most 100 ps, with the supplies
ramped over the first 100 ns, which is a power-up of the core with EN high.

4. Evidence
-----------

On tt sample 2 of ``cancel`` the operating point is found in 60 s and gives
0.484 V on IOUTP (scratch copy of that run's deck, schematic); the clock
.ic alone brought the ``power`` bench's operating point at tt to 56 s. The
sign-off run of ``make test`` runs every sample from this operating point.
