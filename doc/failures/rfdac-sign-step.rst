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

The error is a baseband offset that reverses with the sign bit. Codes +0 and
-0 give the same vector as +2 and -2 to within 1 uA, with 6 ns or 16 ns after
the change (scratch transients of the RF-DAC with its LO generator, LNTA, bias
and mixer, schematic), so it is not slow settling. The sign moves each
array's window by half an LO period, and with it every charge that the window
edges put into X. This charge is the overlap and channel charge of the
steering switches, less the charge of the cancel capacitors on the opposite
edges. It lands at the LO phase boundaries, so its share in each mixer window
depends on the few picoseconds by which the DAC window leads the LO (2 ps at
ss, 13 ps at tt, 15 ps at ff). At ff and 27 C the I-axis offset was 18.9 uA
against 23.9 uA at 85 C, so leakage is a minor part.

The cancelling charge must also arrive close to the switch charge. The
window drivers are deliberately asymmetric, so that both switches of a group
are on during the change-over, and an array's dump line crosses mid-rail away
from its X line. On the sink array it falls 66 ps after the window line rises
and rises 38 ps before it falls, and on the source array the two lines are 88
to 93 ps apart (scratch transient of the RF-DAC with its LO generator, LNTA,
bias and mixer, tt, schematic of attempt 1).

3. Fix
------

Not found. Two attempts replaced the cancel capacitors by dummy switches of
the steering type with source and drain on X, so that the cancelling charge
follows the switch's overdrive. Both tracked worse over the corners than the
capacitors, and the schematic keeps the capacitors of 13 fF on each NMOS
array and 42 fF on each PMOS array.

Attempt 1 placed on each array a dummy of half the X switches' width (20 um
NMOS LVT, 68 um PMOS with its well on X) with its gate on the array's own
dump line. The step came within 0.5 LSB at tt only, and grew to 3.6 LSB at
ff.

Attempt 2 moved each dummy's gate to the dump line of the other array of the
same axis (20 um NMOS LVT, 44 um PMOS). That line switches at the other
array's window edges, half an LO period from the switch's own. The switch and
dummy charges then form a pattern that repeats every half period, which the
sign flip leaves in place, so only their difference remains. The step met the
limit at tt, but the dummy's overdrive is set by X while the switch's is set
by its group node, 0.45 V above X at ss, and the balance did not hold. A 48 um
PMOS dummy lowered the error at ss to 0.74 and 1.41 LSB and raised it at tt
to 0.57 LSB on I (scratch transients of the first 163 ns of the stimulus of
``blk_rfdac``, schematic).

A fix that holds at every corner needs a cancelling charge that follows the
switch's channel charge at the group node's potential and arrives with the
switch's own edge.

4. Evidence
-----------

The zero step error of each schematic is given below in LSB, I and Q axis
(``blk_rfdac``, schematic, at each corner).

=====================================  ============  ============  ============
Schematic                              ss            tt            ff
=====================================  ============  ============  ============
cancel capacitors (kept)               0.60 / 1.57   0.66 / 1.07   1.37 / 1.34
attempt 1, own dump line               0.89 / 1.99   0.41 / 0.50   3.58 / 3.59
attempt 2, other array's dump line     0.90 / 1.85   0.15 / 0.26   2.58 / 2.55
=====================================  ============  ============  ============

In both attempts the other figures of ``blk_rfdac`` stayed in their limits,
as listed below.

=====================================  ========================================
Schematic, corner                      ratio_worst, skew small / large, span
=====================================  ========================================
attempt 1, ss                          1.071, 90.9 / 88.6 deg, 51.3 LSB
attempt 1, tt                          0.966, 89.4 / 88.6 deg, 46.9 LSB
attempt 1, ff                          0.967, 89.4 / 89.7 deg, 44.4 LSB
attempt 2, ss                          0.923, 90.9 / 88.4 deg, 50.9 LSB
attempt 2, tt                          0.954, 89.7 / 87.9 deg, 46.2 LSB
attempt 2, ff                          0.973, 89.5 / 90.0 deg, 43.6 LSB
=====================================  ========================================

The dummies add load to the window lines. The RF-DAC supply current at I
code 6 is listed below in uA (``blk_rfdac``, schematic).

=====================================  ============  ============  ============
Schematic                              ss            tt            ff
=====================================  ============  ============  ============
cancel capacitors (kept)               1882          2349          2747
attempt 1                              1884          2372          2825
attempt 2                              1893          2391          2794
=====================================  ============  ============  ============

The capacitance at X was taken from a small-signal scratch deck of the RF-DAC
with its bias, EN high, X held at 0.903 V, the LO lines held in either window
state, at 915 MHz and tt (schematic). It is given below in pF for the two
window states.

=====================================  ============  ============
Schematic                              code 0        full scale
=====================================  ============  ============
cancel capacitors (kept)               0.61 / 1.01   0.73 / 1.00
attempt 1                              0.73 / 1.12   0.85 / 1.12
attempt 2, 42 um PMOS dummy            0.67 / 1.09   0.79 / 1.08
=====================================  ============  ============

The figure with the capacitors already exceeds 0.4 pF. The deck includes the
group nodes, which X sees through the steering switches that are on.
