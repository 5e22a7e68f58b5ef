.. ===========================================================================
.. tia-wakeup-latch.rst    TIAs wake latched with their outputs at ground
.. ===========================================================================

TIAs wake latched with their outputs at ground
==============================================

1. Failure
----------

When EN rises on a powered-down core, the four TIA outputs settle near
ground and stay there: 6.2 mV at tt, 4.6 mV at ss and 8.0 mV at ff, while
VCM settles at 0.49, 0.47 and 0.52 V (``wakeup`` bench of the sign-off run,
schematic, means over the last 64 LO cycles of 720 ns). The bias currents and
VCM settle within 232 ns at every corner, so the wake-up time alone looked
met until the output levels were checked. In the ``system`` bench the same
state leaves the differential outputs within 2 mV of zero at every strobe
of the search (a 1 us run of that bench at tt with the outputs saved), so
the comparators decide on their own offsets and the search runs to full
scale.

The benches that start from the operating point with EN high (``cancel``,
``gain``, ``noise``, ``s11``, ``power``, ``oppoint``) find the TIAs at their
working point, with outputs near 0.5 V.

2. Cause
--------

Not proven yet. The TIA has a second stable state with both outputs at
ground, which the first cut met as a latched operating point at ss (see the
note on the TIA's latched core), and the release devices that were widened
then act at the operating point, not during a wake-up from power-down, where
the outputs start at ground.

3. Fix
------

None yet. The ``wakeup`` bench now prints no wake-up time when a TIA output
settles more than 150 mV from VCM, so the row stays open instead of passing
on the wrong state.

4. Evidence
-----------

``wakeup`` and ``system`` rows of the sign-off run of ``make test``; both
stand in ``signoff/pending``.
