.. ===========================================================================
.. rfdac-zero-readout.rst    Zero-crossing error misread by the RF-DAC testbench
.. ===========================================================================

Zero-crossing error misread by the RF-DAC testbench
===================================================

1. Failure
----------

``blk_rfdac`` printed a zero-crossing step error of 8.39 LSB at ss, 7.39 LSB
at tt and 1.45 LSB at ff (schematic), although the outputs at codes +2 and -2
lay about 4 LSB apart at every corner.

2. Cause
--------

The testbench took the step across zero as the output at +2 less the output
at -2, while the steps beside it are taken as the output at the smaller code
less the output at the larger one. The two vectors pointed in opposite
directions, so the error read about 8 LSB wherever the true error was small.
Only the I axis was checked.

3. Fix
------

The step across zero is the output at -2 less the output at +2, and the Q
axis is checked in the same way. The figure is the worse of the two axes.

4. Evidence
-----------

From the outputs of the same runs, the corrected error is 0.66 and 1.63 LSB
at ss, 0.74 and 1.14 LSB at tt, and 1.45 and 1.38 LSB at ff (I and Q axis,
``blk_rfdac``, schematic). These figures are the subject of the note on the
RF-DAC step at the sign change.
