.. ===========================================================================
.. tia-latched-state.rst    TIA second stable state
.. ===========================================================================

TIA second stable state
=======================

1. Failure
----------

With the outputs and inputs near VDD the first cut has a second operating
point. The PMOS input pair is cut off, the first-stage loads pull ``first_p``
and ``first_n`` to VSS, the output stage is off and its current sources hold
the outputs high, which in turn hold the inputs high through RF. An operating
point started from that state stays there (outputs at 1.80 V, tail at 1.80 V,
first stage at 7 uV, tt, schematic).

2. Cause
--------

Every path around the loop reinforces the state. Nothing sources current into
the first stage while the pair is off.

3. Fix
------

Two NMOS devices (``XK1``, ``XK2``) run from VDD into ``first_p`` and
``first_n`` with their gates on the tail. In operation they see 0.3 to 0.45 V
of gate-source voltage with body effect and stay off. When the pair is cut off
the tail rises to VDD, they turn on and lift the first stage until the output
stage pulls the outputs down.

4. Evidence
-----------

An operating point started from the latched state now settles at 0.500 V on
both outputs (scratch deck with ``.nodeset``, tt, schematic). Every corner of
``blk_tia`` and ``stability_tia`` finds the normal operating point.
