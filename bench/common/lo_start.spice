* ============================================================================
* lo_start.spice    Divider of the core held in its reset state at t = 0
* ============================================================================

* The benches start from the operating point with EN_CORE high. A divider's
* operating point is not trusted, so its nodes start in the state that the
* reset leaves (q1 and q2 low, clk low), and LO2X starts toggling at t = 0.
* LO2X sits at mid-rail in the operating point, which leaves the clock buffer
* with no defined state. With the RF-DAC's steering pairs on the decoders,
* ngspice then found no operating point and its transient fallback ran for
* over 20 minutes, so the clock nodes start low as well.
.ic v(xcore.xlo.clk_gated)={vdd} v(xcore.xlo.clk_buf)=0
+ v(xcore.xlo.split_a)={vdd} v(xcore.xlo.split_b)=0
+ v(xcore.xlo.clk)=0 v(xcore.xlo.clk_b)={vdd}
.ic v(xcore.xlo.q1)=0 v(xcore.xlo.q2)=0
+ v(xcore.xlo.ff1_stage1)={vdd} v(xcore.xlo.ff1_stage2)={vdd}
+ v(xcore.xlo.ff2_stage1)=0 v(xcore.xlo.ff2_stage2)={vdd}
