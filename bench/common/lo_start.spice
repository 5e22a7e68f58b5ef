* ============================================================================
* lo_start.spice    Reset state of the core's divider
* ============================================================================

* These initial conditions are the state that the divider's reset leaves
* (q1, q2 and clk low). In the gain bench they do not act, because its
* operating point comes from optran, so its divider starts where the
* supply-ramped transient leaves it (q2 near mid-rail), which no enable
* leaves. Every bench that includes this file takes its operating point the
* same way (signoff/pending, gain_divider_start).
.ic v(xcore.xlo.clk_gated)={vdd} v(xcore.xlo.clk_buf)=0
+ v(xcore.xlo.split_a)={vdd} v(xcore.xlo.split_b)=0
+ v(xcore.xlo.clk)=0 v(xcore.xlo.clk_b)={vdd}
.ic v(xcore.xlo.q1)=0 v(xcore.xlo.q2)=0
+ v(xcore.xlo.ff1_stage1)={vdd} v(xcore.xlo.ff1_stage2)={vdd}
+ v(xcore.xlo.ff2_stage1)=0 v(xcore.xlo.ff2_stage2)={vdd}
