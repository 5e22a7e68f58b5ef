.. ===========================================================================
.. core-powerdown-current.rst    Power-down current over 2 uA at ss and ff
.. ===========================================================================

Power-down current over 2 uA at ss and ff
=========================================

1. Failure
----------

With EN low and LO2X running, the ``powerdown`` bench of the first cut read
0.84 uA at tt, 9.77 uA at ss and 6.79 uA at ff (schematic), against 2 uA.
That bench started the divider's dynamic nodes, X and the TIA outputs at
mid-rail and took the mean supply current from 1 us to 2 us.

2. Cause
--------

The blocks were given their own supply sources in a copy of the top level
(scratch deck, same stimulus as the bench, 3 us, schematic of the first cut).
The table gives each block's mean current over three windows.

.. list-table::
   :header-rows: 1

   * - Block
     - ss, 0.5 to 1 us
     - ss, 1 to 2 us
     - ss, 2 to 3 us
     - ff, 1 to 2 us
     - ff, 2 to 3 us
   * - TIA I and TIA Q (each, uA)
     - 9.23
     - 4.88
     - 3.14
     - 0.37
     - 0.39
   * - RF-DAC (uA)
     - 0.02
     - 0.01
     - 0.01
     - 4.95
     - 4.95
   * - LNTA (uA)
     - 0.00
     - 0.00
     - 0.00
     - 0.87
     - 0.75
   * - comparators (each, uA)
     - 0.00
     - 0.00
     - 0.00
     - 0.09
     - 0.09
   * - LO generator and bias (uA)
     - 0.00
     - 0.00
     - 0.00
     - 0.04
     - 0.04

The two corners have different causes.

At ss and tt the current is a decay. The TIA's input pair tail is held by
nothing while EN is low. The latch-release devices XK1 and XK2 (80 um NMOS
from VDD to first_p and first_n, gates on the tail) then conduct with the
full supply across them into first_p and first_n, which the 1 um clamps
XQF1 and XQF2 hold near VSS. The tail drains only through the input pair,
whose gates are at VSS, and ever more slowly as it nears the pair's
threshold, so the current falls roughly as 1/t (the tail was at 0.56 V at
1 us and 0.53 V at 3 us at ss). A mid-rail start is not needed for this. A
TIA powered down from operation (scratch deck of the bias and both TIAs, EN
falling at 300 ns) leaves its tail at 1.29 V. At ss one TIA then draws
0.49 mA over the first 90 ns and 10.1, 5.8 and 4.0 uA over 0.5 to 1, 1 to 2
and 2 to 3 us after the edge, and at tt 1.1, 0.58 and 0.38 uA over the same
windows.

At ff the current is steady leakage. Most of it is the RF-DAC's logic, whose
PMOS devices are all 0.15 um long: the window drivers (1.02 uA and 0.59 uA
each), the thirteen bit buffers (0.12 uA each) and the sign inverters, each
off with the full supply across it. Each TIA leaks 0.40 uA from VDD through
its supply switch XSW and the tail source XTF into the tail and on through
the input pair into the XQF clamps. X floats in the LNTA and was still
charging at 0.2 V/us through the leakage of the LNTA's PMOS device, which
the LNTA's supply paid for.

The bench itself read the wrong state. Its mid-rail start also held the LO
generator's outputs off their rails during the operating point, which moved X
and the RF-DAC's nodes, and the core then spent microseconds draining that
charge. At ss and tt the second microsecond held no steady current.

3. Fix
------

The bench now starts from the operating point with EN low, which is the state
after a long power-down, with only the comparators' output latches set to
keep them off their metastable point. It takes the mean current over 100 to
400 ns in two halves whose edges fall on whole LO2X periods, and prints
idd_ua only when the halves agree within 5% or 50 nA. The divider's hold
from mid-rail is shown by ``blk_lo_gen``. The run costs about 120 s of
analysis per corner instead of 451 s at ss.

In the LNTA, the X loop amplifier's mirror node, which floated, is now held at
VSS while EN is low. X stays floating. Holding it at VDD was tried and made
the RF-DAC's PMOS steering switches leak 1.42 uA from X at ff (0.13 uA with
X floating at 1.74 V, operating point of the split copy), and it slowed the
LNTA's wake at ss. The bias block holds every node it owns.

The faults that remain lie in the TIA and the RF-DAC. The fixes proposed are
the following:

- In the TIA, an NMOS switch from the tail to VSS, on while EN is low, stops
  XK1 and XK2 and drains the tail at once. Drawing XSW and XTF at 0.18 um
  would also take most of the 0.40 uA that each TIA leaks at ff.
- In the RF-DAC, its logic PMOS devices can be drawn at 0.18 um, as in the LO
  generator, where the ff leakage of pfet_01v8 falls from 36 nA/um to
  0.13 nA/um. That should take the 4.95 uA at ff to well under 0.1 uA.

4. Evidence
-----------

``powerdown`` on this revision (schematic) gives idd_ua of 0.028 uA at tt,
0.0086 uA at ss and 6.11 uA at ff, with halves of 6.106 and 6.107 uA at ff.
The operating point of the split copy at ff on this revision gives RF-DAC
4.95 uA, each TIA 0.40 uA, each comparator 0.09 uA, LNTA 0.13 uA, LO
generator 0.045 uA and bias 0.0007 uA. So pd_current is met at tt and ss and
missed at ff until the RF-DAC's leakage is removed, and the TIA's decay after
each power-down is not counted by the row.
