.. ===========================================================================
.. lo_gen-divider-speed.rst    Divider divides by three at ss
.. ===========================================================================

Divider divides by three at ss
==============================

1. Failure
----------

In a scratch transient at ss, -40 C and 1.83 GHz (schematic), LO0 repeated
every 1.64 ns, three LO2X periods instead of two.

2. Cause
--------

The loop inversion between the flip-flops was the same NOR gate that gates
q1 for LO270, loaded by a decoder input. After q1 rose, the inverted value
reached the second flip-flop only 85 ps before clk_b rose. Its first stage,
two 1 um PMOS in series with the data device next to the supply, then had
to raise its node while clk_b was already turning its clock device off, and
the clock edges took about 150 ps at that corner. The flip-flop kept its old
state for one extra cycle.

3. Fix
------

A plain inverter now closes the loop, and the gated complement for LO270 is
a separate gate. The first-stage PMOS are 6.25 um with the data device next
to the output node, the output PMOS is 10 um, and a buffer now drives the
clock split, so the flip-flops see sharper clock edges.

4. Evidence
-----------

From the schematic, blk_lo_gen at ss gives divide_2g3 of 2.000 at 2.3 GHz.
Scratch transients at ss divide by two up to 2.45 GHz and fail at 2.6 GHz.
