.. ===========================================================================
.. rfdac-bias-kick.rst    RF-DAC bias lines kicked by code changes
.. ===========================================================================

RF-DAC bias lines kicked by code changes
========================================

1. Failure
----------

When the code of one axis changed from 6 to 58 at ss, the NMOS gate line
rose by 47 mV and the array current overshot its final value by 13%. The
line settled with a time constant of about 20 ns, and the PMOS gate line,
whose sources at L = 2 um hold about 60 pF, with about 60 ns (scratch
transients of the RF-DAC with its LO generator, LNTA, bias and mixer,
schematic). A step measured 20 ns after such a change came out near zero,
and a search step or a probe segment that follows a large change reads the
DAC from the code before.

2. Cause
--------

A source whose bit is clear sits in triode with no drain voltage. When the
bit sets, its drain rises into saturation and its channel gives up about a
third of its charge, through the gate, to the shared gate line: 10 fC a unit
for the NMOS sources and 19 to 30 fC for the LVT PMOS sources. The MSB alone
moves the line by about 30 mV.

3. Fix
------

Each group has a charge dummy of the source type and length with its gate
on the same line, and its source and drain on the bit complement (NMOS) or
the bit (PMOS). The dummy's channel forms when the bit sets and takes back
the charge the sources release. Because the dummy's channel charge follows
the same overdrive, the ratio holds over the corners: a dummy of 1.34 to
1.37 um per NMOS unit and 5.8 to 6.2 um per PMOS unit cancels the kick at
ss, tt and ff (single-unit runs at each corner, schematic). The PMOS diode
was raised to four units for the line's own settling.

4. Evidence
-----------

With the dummies, the same change from 6 to 58 at ss moved the NMOS gate
line by less than 1 mV and the PMOS gate line by 1 mV (scratch transient,
schematic), and ``blk_rfdac`` measures its steps 6 ns after each change.
