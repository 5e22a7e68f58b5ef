.. ===========================================================================
.. lo_gen-clock-split.rst    Clock split balanced at one corner only
.. ===========================================================================

Clock split balanced at one corner only
=======================================

1. Failure
----------

The first split fed clk from an inverter and clk_b from a pass gate, both
straight off the gated clock, and was balanced at tt. In a scratch transient
at ss, -40 C and 2.3 GHz (schematic), clk_b fell 28 ps before clk rose, so
LO0 and LO180 were 234 ps wide and LO90 and LO270 163 ps, with gaps of up to
25 ps. A cross-coupled inverter pair placed on clk and clk_b then stopped the
divider at ss.

2. Cause
--------

The inverter's rise depends on a PMOS, which loses more drive than the NMOS
at -40 C and 1.71 V, while the pass gate's fall is carried by its NMOS. The
cross-coupled pair drove back through the pass gate into its source node and
slowed both clock phases.

3. Fix
------

The inverter and the pass gate now split a buffered clock one stage earlier,
and clk and clk_b each come from an inverter of the same size. A
cross-coupled pair at a third of the driver strength sits between those two
outputs, where nothing drives back.

4. Evidence
-----------

From the schematic, blk_lo_gen gives overlap_ps of 6.0 ps at tt, 5.6 ps
at ss and gap_ps of 3.3 ps at ff.
