.. ===========================================================================
.. tia-latched-core.rst    TIA latched in the core at ss
.. ===========================================================================

TIA latched in the core at ss
=============================

1. Failure
----------

In the whole core at ss the operating point put both TIA outputs at 1.60 V and
the tail at VDD, the second stable state that the release devices were meant to
remove. The core's transients at ss then showed no baseband signal (scratch
runs of the core, schematic).

2. Cause
--------

The release devices lifted the first stage to only 0.64 V at -40 C, which left
the LVT output devices too weak to pull the outputs down against their current
sources.

3. Fix
------

The release devices were widened from 20 um to 80 um. LVT release devices also
cleared the latch, but they conducted in normal operation at ff and cut the
open-loop gain to 45.4 dB.

4. Evidence
-----------

The core's operating point at ss then has the outputs at 0.49 V. blk_tia gives
aol_db of 47.1, 46.1 and 47.0 and in_noise_nv of 1.37, 1.20 and 1.49 at tt, ss
and ff.
