.. ===========================================================================
.. lo_gen-supply-readout.rst    Power-down current misread from the supply
.. ===========================================================================

Power-down current misread from the supply
==========================================

1. Failure
----------

The mean of i(Vdd) in the power-down transient at ff (schematic) read 378 nA
with a 20 ps maximum step and 1.07 uA with 100 ps. A trial clock gate even
gave a current of 210 nA flowing back into the supply. The static leakage
from an operating point with LO2X held was 37 nA.

2. Cause
--------

LO2X couples tens of fC per edge into the supply through the gates it drives.
At the default tolerances the trapezoidal mean over the sampled supply
current does not equal the charge the solver moved, so a few percent of the
coupled charge shows up as a false DC current. A clock source without
breakpoints reduced the error but did not remove it. A reltol of 1e-5 removes
it (37.8 nA) but makes the 2 us run take about 13 CPU-minutes.

3. Fix
------

The testbench integrates the supply current on a 1 nF capacitor through a
current-controlled source and reads the charge at 1 us and 2 us. The
capacitor is integrated by the same steps as the circuit, so the reading
agrees with the charge the solver moved at the default tolerances.

4. Evidence
-----------

From the schematic, blk_lo_gen at ff gives idd_off_na of 39 nA, close to the
37.8 nA that a reltol of 1e-5 gave on an earlier cut of the same circuit.
