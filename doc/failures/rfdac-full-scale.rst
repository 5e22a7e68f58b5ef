.. ===========================================================================
.. rfdac-full-scale.rst    Carrier span at the edge of its range at ss
.. ===========================================================================

Carrier span at the edge of its range at ss
===========================================

1. Failure
----------

With the steering arrays and a reference diode of two units, the -20 dBm
carrier at code zero spanned 56.1 LSB of the mean axis at ss, 50.3 LSB at tt
and 44.0 LSB at ff, against 38 to 56 LSB (carrier from scratch transients of
the RF-DAC with its LO generator, LNTA, bias and mixer, steps from
``blk_rfdac``, schematic).

2. Cause
--------

The step per LSB follows IB_DAC, which is a fraction of VDD over a poly
resistor, and so grows by a factor of 1.41 from ss to ff. The carrier's
baseband current grows by only 1.10 (655 uA at ss, 739 uA at tt, 723 uA at
ff), because the LNTA delivers gm less the conductance of its fixed source.
The span therefore moves by 1.27 over the corners, against the 1.47 that the
range allows, and the two-unit diode put the whole spread at the top of the
range.

3. Fix
------

The reference diode was narrowed to 1.856 units, which raises every unit's
current by 7.8% and centres the spread in the range. This leaves about 4 LSB
at each end for mismatch. A reference that tracks the carrier would give
more.

4. Evidence
-----------

After the fix ``blk_rfdac`` (schematic) prints span_lsb of 51.8 at ss, 47.0
at tt and 41.0 at ff, with the step at code 60 within 7.8% of the step near
code 0 on both axes and both polarities at every corner.

5. Slow, hot crossing
---------------------

The same spread runs past the range at ss, 1.71 V and 85 C, which the
specification's ranges allow but the locked corners do not hold. There
``blk_rfdac`` (schematic, crossed-corner runs) prints a span of 65.5 LSB
against the reach of 63.5, so the core fails 25 dB of cancellation for a
carrier along an RF-DAC axis. Narrowing the diode again would push ff,
1.89 V and -40 C, where the span is 38.2 LSB, below its target of 38, so no
fix is in the design yet. A reference that tracks the LNTA's
transconductance is the one in view. The failure stands in
``signoff/pending`` under ``crossed_corners``.
