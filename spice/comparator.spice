* ============================================================================
* comparator.spice    StrongARM latch with SR output latch
* ============================================================================

.subckt comparator VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* drives the tail and four reset switches
XKP clkb     CLK      VDD      VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN clkb     CLK      VSS      VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Latch core
* ----------------------------------------------------------------------------

* tail, on while CLK is high
* Standard threshold and 0.35 um keep the reset leakage under 0.2 uA at ff and
* 85 C, where an LVT tail leaks about 4 uA.
XT  tail     clkb     VDD      VDD  sky130_fd_pr__pfet_01v8     w=24  l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* input pair, 20 um2 each for under 2 mV sigma
XM1 drain_n  INP      tail     VDD  sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 drain_p  INN      tail     VDD  sky130_fd_pr__pfet_01v8_lvt w=40  l=0.5  nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* regenerative pairs, a fifth of the input pair
XM3 latch_n  latch_p  drain_n  VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM4 latch_p  latch_n  drain_p  VDD  sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM5 latch_n  latch_p  VSS      VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.3  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM6 latch_p  latch_n  VSS      VSS  sky130_fd_pr__nfet_01v8     w=4   l=0.3  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* reset to VSS while CLK is low, minimum size
XR1 drain_n  clkb     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 drain_p  clkb     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 latch_n  clkb     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 latch_p  clkb     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------

* buffers, equal load on both latch nodes
* A latch that loads the latch nodes by its stored state gives the core
* hysteresis (about 1 mV at ff), so both nodes see one inverter each.
XIP set_b    latch_p  VDD      VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN set_b    latch_p  VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJP reset_b  latch_n  VDD      VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJN reset_b  latch_n  VSS      VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUT = NAND(set_b, qb), qb = NAND(reset_b, OUT), minimum size
XA1 OUT      set_b    VDD      VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 OUT      qb       VDD      VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3 OUT      set_b    stack_a  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA4 stack_a  qb       VSS      VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1 qb       reset_b  VDD      VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 qb       OUT      VDD      VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 qb       reset_b  stack_b  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 stack_b  OUT      VSS      VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
