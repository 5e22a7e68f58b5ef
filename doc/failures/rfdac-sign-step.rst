.. ===========================================================================
.. rfdac-sign-step.rst    RF-DAC step at the sign change
.. ===========================================================================

RF-DAC step at the sign change
==============================

1. Failure
----------

The step from code +2 to code -2 differs from four steps beside it by 0.66
and 1.63 LSB at ss, 0.74 and 1.14 LSB at tt and 1.45 and 1.38 LSB at ff (I
and Q axis, ``blk_rfdac``, schematic), against 0.5 LSB. At tt the step across
zero is short by about 0.6 LSB on I and 1.1 LSB on Q, and at ff it is long
by about 1.4 LSB on both.

2. Cause
--------

The error is a baseband offset that does not depend on the magnitude but
reverses with the sign bit. Codes +0 and -0 give the same vector as +2 and -2
to within 1 uA, with 6 ns or 16 ns after the change (scratch transients of the
RF-DAC with its LO generator, LNTA, bias and mixer, schematic), so it is not
slow settling. The sign moves each array's window by half an LO period, and
with it every charge that the window edges put into X. This charge is the
overlap and channel charge of the steering switches, less the charge of the
cancel capacitors on the opposite edges. It lands at the LO phase boundaries,
so its share in each mixer window depends on the few picoseconds by which the
DAC window leads the LO (2 ps at ss, 13 ps at tt, 15 ps at ff). At ff and 27 C
the I-axis offset was 18.9 uA against 23.9 uA at 85 C, so leakage is a minor
part.

3. Fix
------

Not found. The cancel capacitors cannot set it at every corner. Doubling the
area of the NMOS array's capacitor moved the I-axis offset by 26 uA at tt and
20 uA at ss, and doubling the PMOS array's by 33 uA at tt, all in nearly the
same direction, while the offset itself spreads over 34 uA between ss, tt and
ff. A fix must make the window-edge charge at X independent of the sign, for
example by driving equal dummy switches at X from the opposite window, whose
added capacitance at X must then be paid for within the 0.4 pF limit.

4. Evidence
-----------

With the full scale centred (see the note on the carrier span), the error
is 0.61 and 1.57 LSB at ss, 0.66 and 1.07 LSB at tt and 1.36 and 1.32 LSB at
ff (I and Q axis, ``blk_rfdac``, schematic), with the cancel capacitors of
13 fF on each NMOS array and 42 fF on each PMOS array. The point stays open.
