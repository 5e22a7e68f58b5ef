.. ===========================================================================
.. tia-load-noise.rst    TIA input noise at 1.84 nV/rtHz
.. ===========================================================================

TIA input noise at 1.84 nV/rtHz
===============================

1. Failure
----------

The input-referred noise at 1 MHz was 1.84 nV/rtHz against 1.5 (tt,
schematic, inputs held).

2. Cause
--------

The first-stage loads contributed 1.0 nV/rtHz each, more than the input pair
(0.83 each). Their 6.3 mS of transconductance against the pair's 18.6 mS and
their flicker noise at 4 um both count.

3. Fix
------

Each load carries 215 ohm of poly degeneration, which cuts its noise current
by about half (0.33 nV/rtHz from the device, 0.30 from the resistor). The
loads widen to 600 um to keep their saturation voltage inside the 0.63 V that
the output stage's LVT gate leaves.

4. Evidence
-----------

``blk_tia`` gives ``in_noise_nv`` = 1.36 at tt, 1.20 at ss and 1.48 at ff
(schematic). The ff figure leans on the bias stand-in, which delivers about
25 uA there.
