* ============================================================================
* lo_start.spice    Divider of the core held in its reset state at t = 0
* ============================================================================

* The benches start from the operating point with EN_CORE high. A divider's
* operating point is not trusted, so its nodes start in the state that the
* reset leaves (q1 and q2 low, clk low), and LO2X starts toggling at t = 0.
.ic v(xcore.xlo.q1)=0 v(xcore.xlo.q2)=0
+ v(xcore.xlo.ff1_stage1)={vdd} v(xcore.xlo.ff1_stage2)={vdd}
+ v(xcore.xlo.ff2_stage1)=0 v(xcore.xlo.ff2_stage2)={vdd}
