.. ===========================================================================
.. rfdac-window-logic.rst    RF-DAC windows too slow to steer
.. ===========================================================================

RF-DAC windows too slow to steer
================================

1. Failure
----------

In the first cut of the RF-DAC a code of 16 LSB moved the I output by 1.2 mV
instead of several hundred mV (scratch transient of the whole core at tt,
schematic). The N array's X switch carried 4 uA on average while its dump
carried 656 uA.

2. Cause
--------

Each window was decoded by two levels of NAND gates sized 1.68 um, whose last
gate drove the 40 um X switch and the dump inverter. The 25% window is 273 ps
long at 915 MHz, and the gate's rise alone took longer, so the switch gate
peaked at 1.3 V after the LO phase had already ended. The sign inverters were
also named the wrong way round, which swapped the windows of a positive code.

3. Fix
------

The sign now selects the window with a static pass-gate mux, so no logic gate
sits in the window's path, and each switch is driven by one inverter. The LO
generator gives each window in both polarities (LOD from a NAND decoder, LODB
from a NOR decoder of the same clocks), so the X switch and the dump of every
array turn over together. The sign nets were renamed to what they carry.

4. Evidence
-----------

In the same transient the N array's X switch then carried 25% of the array
current (0.17 mA of 0.66 mA), and the DAC moved the outputs by about 30 mV per
LSB at tt.
