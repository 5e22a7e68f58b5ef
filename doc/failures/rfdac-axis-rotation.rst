.. ===========================================================================
.. rfdac-axis-rotation.rst    RF-DAC axes rotated against the comparator axes
.. ===========================================================================

RF-DAC axes rotated against the comparator axes
===============================================

1. Failure
----------

With the RF-DAC windows aligned to the mixer's LO phases, the DAC's I axis
landed 8 to 15 degrees away from the I output at tt (scratch transients of the
whole core, DAC codes of 8 LSB on each axis, schematic). A model of the search
with that rotation ends up to 5 LSB off at 9 degrees, which caps the
cancellation near 21 dB for the worst leakage phase.

2. Cause
--------

The DAC's current pulse reaches the mixer through the capacitance of node X
and the bottom plate at node Y, so part of each pulse is still flowing when the
next LO phase opens. The carrier passes the same network, but it has an
arbitrary phase anyway; the DAC's axes have to line up with the comparators.

3. Fix
------

The DAC's windows were moved ahead of the LO phases. LOD and LODB are taken one
stage after the decoders, two stages ahead of LO, and the DAC adds only its
pass-gate mux and one inverter. Moving the windows a further 26 ps ahead changed
the rotation by less than one degree, so the remaining rotation is not a plain
delay, and it stays open.

4. Evidence
-----------

After the fix the rotation was 3 to 4.3 degrees at tt (span runs of the core,
schematic). The cancel and system benches measure the search with the real
rotation at every corner.
