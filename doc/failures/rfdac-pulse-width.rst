.. ===========================================================================
.. rfdac-pulse-width.rst    RF-DAC windows narrowed at ss
.. ===========================================================================

RF-DAC windows narrowed at ss
=============================

1. Failure
----------

A window split inside each DAC array (an inverter and a matched pass gate with a
cross-coupled pair) turned the 260 ps LO phase into a 107 ps window for the PMOS
arrays at ss, and the LSB at the output fell from 28 mV at tt to 12 mV at ss
(scratch transients of the core, schematic).

2. Cause
--------

The pass-gate side of the split was slower than the inverter side at -40 C, and
the cross-coupled pair could not pull the two into line before the heavy switch
drivers, so each edge lost a different amount of the window.

3. Fix
------

The complement is made in the LO generator instead, by a NOR decoder of the
same clocks, with series PMOS of 9.4 um so that it keeps pace at ss. The DAC
keeps only its muxes and one inverter per switch.

4. Evidence
-----------

The DAC windows are then 237 to 249 ps wide at tt, ss and ff against LO phases
of 245 to 257 ps (edge runs of the core at each corner, schematic).
