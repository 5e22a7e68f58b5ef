* ============================================================================
* lo_gen.spice    Quadrature 25% LO generator with reset
* ============================================================================

.subckt lo_gen VDD VSS EN LO2X LO0 LO90 LO180 LO270 LOD0 LOD90 LOD180 LOD270
+ LODB0 LODB90 LODB180 LODB270

* Every PMOS is drawn at L = 0.18 um. At L = 0.15 um the ff model leaks about
* 36 nA/um at 85 C, which alone would exceed the power-down budget.

* ----------------------------------------------------------------------------
* Enable and clock gate
* ----------------------------------------------------------------------------
* enable complement
XMN_en_b         en_b        EN         VSS         VSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ static, minimum
XMP_en_b         en_b        EN         VDD         VDD sky130_fd_pr__pfet_01v8  w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ static, minimum

* The latch is transparent while LO2X is low, so EN reaches the clock gate
* between LO2X pulses. An EN edge less than about 250 ps (tt) before an LO2X
* rising edge starts the clock one LO2X period later, and close to that
* boundary the first clock pulse can be up to 40 ps short.
XMP_latch1_en    latch_mid1  EN         VDD         VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ EN edges only
XMP_latch1_clk   latch_a     LO2X       latch_mid1  VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ small LO2X load
XMN_latch1_en    latch_a     EN         VSS         VSS sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ EN edges only
XMP_latch1_rst   latch_a     EN         VDD         VDD sky130_fd_pr__pfet_01v8  w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ holds latch_a high with LO2X stopped
XMP_latch2_a     latch_mid2  latch_a    VDD         VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ settles in half an LO2X period at ss
XMP_latch2_clk   en_sync     LO2X       latch_mid2  VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ small LO2X load
XMN_latch2_a     en_sync     latch_a    VSS         VSS sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ EN edges only
XMP_latch_keep   en_sync     en_sync_b  VDD         VDD sky130_fd_pr__pfet_01v8  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42              $ weak keeper, EN fall wins
XMN_en_sync_b    en_sync_b   en_sync    VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ drives keeper and q1 gate
XMP_en_sync_b    en_sync_b   en_sync    VDD         VDD sky130_fd_pr__pfet_01v8  w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58            $ drives keeper and q1 gate
XMN_en_gate      en_gate     en_sync_b  VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ drives clock gate, 4 um
XMP_en_gate      en_gate     en_sync_b  VDD         VDD sky130_fd_pr__pfet_01v8  w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ drives clock gate, 4 um

* clock gate
XMP_gate_clk     clk_gated   LO2X       VDD         VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ 2.7x n for equal rise and fall
XMP_gate_en      clk_gated   en_gate    VDD         VDD sky130_fd_pr__pfet_01v8  w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ static pull-up in power-down
XMN_gate_clk     clk_gated   LO2X       clk_mid     VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ stack of two, 12 fF LO2X load
XMN_gate_en      clk_mid     en_gate    VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ matches stack partner

* ----------------------------------------------------------------------------
* Clock split
* ----------------------------------------------------------------------------
* The pass gate stands in for the inverter delay, and the cross-coupled pair
* pulls clk and clk_b into line at every corner.
XMN_clk_buf      clk_buf     clk_gated  VSS         VSS sky130_fd_pr__nfet_01v8  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ fanout 4 into the split
XMP_clk_buf      clk_buf     clk_gated  VDD         VDD sky130_fd_pr__pfet_01v8  w=8.75 l=0.18 nf=2 ad=1.269 as=2.537 pd=9.33 ps=18.66     $ 2.9x n, equal edges
XMN_split_a      split_a     clk_buf    VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ delay equal to the pass gate
XMP_split_a      split_a     clk_buf    VDD         VDD sky130_fd_pr__pfet_01v8  w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16          $ clk and clk_b at 50% at ss
XMN_split_b      split_b     VDD        clk_buf     VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ pass gate, matched to split_a at tt
XMP_split_b      split_b     VSS        clk_buf     VDD sky130_fd_pr__pfet_01v8  w=3.75 l=0.18 ad=1.087 as=1.087 pd=8.08 ps=8.08           $ pass gate, matched to split_a at tt
XMN_clk          clk         split_a    VSS         VSS sky130_fd_pr__nfet_01v8  w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16          $ flip-flop and two decoders, 40 fF
XMP_clk          clk         split_a    VDD         VDD sky130_fd_pr__pfet_01v8  w=17.5 l=0.18 nf=4 ad=2.537 as=3.806 pd=18.66 ps=27.99    $ 2.9x n, equal edges
XMN_clk_b        clk_b       split_b    VSS         VSS sky130_fd_pr__nfet_01v8  w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16          $ same as clk
XMP_clk_b        clk_b       split_b    VDD         VDD sky130_fd_pr__pfet_01v8  w=17.5 l=0.18 nf=4 ad=2.537 as=3.806 pd=18.66 ps=27.99    $ same as clk
XMN_cross_a      clk_b       clk        VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ a third of the clock driver
XMP_cross_a      clk_b       clk        VDD         VDD sky130_fd_pr__pfet_01v8  w=5.5 l=0.18 nf=2 ad=0.797 as=1.595 pd=6.08 ps=12.16      $ a third of the clock driver
XMN_cross_b      clk         clk_b      VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ a third of the clock driver
XMP_cross_b      clk         clk_b      VDD         VDD sky130_fd_pr__pfet_01v8  w=5.5 l=0.18 nf=2 ad=0.797 as=1.595 pd=6.08 ps=12.16      $ a third of the clock driver
Cw_clk           clk         VSS        5f                                                                                                 $ 25 um of met1
Cw_clk_b         clk_b       VSS        5f                                                                                                 $ 25 um of met1

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* Resets hold q1 and q2 low with clk low and clk_b high, so the first clk
* rising edge after enable always opens LO0.
* flip-flop 1, rising clk
XMP_ff1_clk1     ff1_mid1    clk        VDD         VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ input stage settles in 200 ps at ss
XMP_ff1_d1       ff1_stage1  q2         ff1_mid1    VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ late input next to the output
XMN_ff1_d1       ff1_stage1  q2         VSS         VSS sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ single device against the stack
XMP_ff1_pre2     ff1_stage2  clk        VDD         VDD sky130_fd_pr__pfet_01v8  w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58            $ precharge in half a period
XMN_ff1_clk2     ff1_stage2  clk        ff1_mid2    VSS sky130_fd_pr__nfet_01v8  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ fast discharge at the clock edge
XMN_ff1_d2       ff1_mid2    ff1_stage1 VSS         VSS sky130_fd_pr__nfet_01v8  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ same as stack partner
XMP_ff1_out      q1          ff1_stage2 VDD         VDD sky130_fd_pr__pfet_01v8  w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16         $ rising output within 110 ps at ss
XMN_ff1_clk3     q1          clk        ff1_mid3    VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ falling output in one stage
XMN_ff1_d3       ff1_mid3    ff1_stage2 VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ same as stack partner
XMN_ff1_rst      q1          en_b       VSS         VSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ reset, no contention with clk low

* flip-flop 2, rising clk_b
XMP_ff2_clk1     ff2_mid1    clk_b      VDD         VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ input stage settles in 200 ps at ss
XMP_ff2_d1       ff2_stage1  q1_n       ff2_mid1    VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ late input next to the output
XMN_ff2_d1       ff2_stage1  q1_n       VSS         VSS sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ single device against the stack
XMP_ff2_pre2     ff2_stage2  clk_b      VDD         VDD sky130_fd_pr__pfet_01v8  w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58            $ precharge in half a period
XMN_ff2_clk2     ff2_stage2  clk_b      ff2_mid2    VSS sky130_fd_pr__nfet_01v8  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ fast discharge at the clock edge
XMN_ff2_d2       ff2_mid2    ff2_stage1 VSS         VSS sky130_fd_pr__nfet_01v8  w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ same as stack partner
XMP_ff2_out      q2          ff2_stage2 VDD         VDD sky130_fd_pr__pfet_01v8  w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16         $ rising output within 110 ps at ss
XMN_ff2_clk3     q2          clk_b      ff2_mid3    VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ falling output in one stage
XMN_ff2_d3       ff2_mid3    ff2_stage2 VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ same as stack partner
XMN_ff2_rst1     ff2_stage1  en_b       VSS         VSS sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ reset, no contention with clk_b high
XMP_ff2_rst2     ff2_stage2  EN         VDD         VDD sky130_fd_pr__pfet_01v8  w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ reset, no contention with clk_b high

* loop inversion
XMN_q1_n         q1_n        q1         VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ in the critical half period
XMP_q1_n         q1_n        q1         VDD         VDD sky130_fd_pr__pfet_01v8  w=5.5 l=0.18 nf=2 ad=0.797 as=1.595 pd=6.08 ps=12.16      $ in the critical half period

* Gated complement of q1 that holds LO270 low in power-down, where clk_b
* rests high.
XMP_q1_b_en      q1_b_mid    en_sync_b  VDD         VDD sky130_fd_pr__pfet_01v8  w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ stack of two, 2x single
XMP_q1_b         q1_b        q1         q1_b_mid    VDD sky130_fd_pr__pfet_01v8  w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ stack of two, 2x single
XMN_q1_b         q1_b        q1         VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ one decoder input
XMN_q1_b_en      q1_b        en_sync_b  VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ one decoder input

* q1 rebuilt from the gated q1_b, so the phase 270 NOR also rests off in
* power-down
XMN_q1_g         q1_g        q1_b       VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ one decoder input
XMP_q1_g         q1_g        q1_b       VDD         VDD sky130_fd_pr__pfet_01v8  w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58            $ one decoder input

* complement of q2
XMN_q2_b         q2_b        q2         VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ one decoder input
XMP_q2_b         q2_b        q2         VDD         VDD sky130_fd_pr__pfet_01v8  w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58            $ one decoder input

* ----------------------------------------------------------------------------
* Phase decoders and drivers
* ----------------------------------------------------------------------------
* Each phase is a clock window qualified by the divider, so both edges come
* from clk or clk_b and the flip-flops only have to settle within half a
* period. LOD is taken one stage after the NAND decoder and LODB, its
* complement, one stage after a NOR decoder of the same window, so the two
* stay in step. Both lead LO, because the RF-DAC adds a pass-gate mux and an
* inverter, and its current reaches the mixer through the RC of node X. The routes to
* the mixer and the RF-DAC are estimated at the top level.

* phase 0
XMP_nand0_clk    nand0       clk        VDD         VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ rise matched to stack fall
XMP_nand0_data   nand0       q2_b       VDD         VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ data settles early, not timed
XMN_nand0_clk    nand0       clk        nand0_mid   VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ 2.8 um puts the phases at 25% at ss and ff
XMN_nand0_data   nand0_mid   q2_b       VSS         VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ same as stack partner
XMN_buffer0      buffer0     nand0      VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ fanout 4
XMP_buffer0      buffer0     nand0      VDD         VDD sky130_fd_pr__pfet_01v8  w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ 2.5x n
XMN_drive0       drive0      buffer0    VSS         VSS sky130_fd_pr__nfet_01v8  w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ fanout 5
XMP_drive0       drive0      buffer0    VDD         VDD sky130_fd_pr__pfet_01v8  w=15 l=0.18 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16          $ 3x n, equal edges
XMN_lo0          LO0         drive0     VSS         VSS sky130_fd_pr__nfet_01v8  w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.827 ps=19.827    $ 0.14 pF with the route, 45 ps edges
XMP_lo0          LO0         drive0     VDD         VDD sky130_fd_pr__pfet_01v8  w=47.5 l=0.18 nf=10 ad=6.888 as=8.265 pd=50.4 ps=60.48    $ 3.4x n, equal edges
XMN_lod0       LOD0        nand0       VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16           $ 0.1 pF of DAC mux and driver, lighter on the NAND
XMP_lod0       LOD0        nand0       VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16     $ 3x n, equal edges
XMP_nor0_data  nor0_mid   q2         VDD         VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ data settles early
XMP_nor0_clk   nor0       clk_b      nor0_mid  VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ rise against the NAND fall
XMN_nor0_clk   nor0       clk_b      VSS         VSS sky130_fd_pr__nfet_01v8  w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18            $ fall against the NAND rise
XMN_nor0_data  nor0       q2         VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ data settles early
XMN_lodb0      LODB0      nor0      VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16               $ as the LOD driver
XMP_lodb0      LODB0      nor0      VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16          $ as the LOD driver

* phase 90
XMP_nand90_clk   nand90      clk_b      VDD         VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ rise matched to stack fall
XMP_nand90_data  nand90      q1         VDD         VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ data settles early, not timed
XMN_nand90_clk   nand90      clk_b      nand90_mid  VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ 2.8 um puts the phases at 25% at ss and ff
XMN_nand90_data  nand90_mid  q1         VSS         VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ same as stack partner
XMN_buffer90     buffer90    nand90     VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ fanout 4
XMP_buffer90     buffer90    nand90     VDD         VDD sky130_fd_pr__pfet_01v8  w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ 2.5x n
XMN_drive90      drive90     buffer90   VSS         VSS sky130_fd_pr__nfet_01v8  w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ fanout 5
XMP_drive90      drive90     buffer90   VDD         VDD sky130_fd_pr__pfet_01v8  w=15 l=0.18 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16          $ 3x n, equal edges
XMN_lo90         LO90        drive90    VSS         VSS sky130_fd_pr__nfet_01v8  w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.827 ps=19.827    $ 0.14 pF with the route, 45 ps edges
XMP_lo90         LO90        drive90    VDD         VDD sky130_fd_pr__pfet_01v8  w=47.5 l=0.18 nf=10 ad=6.888 as=8.265 pd=50.4 ps=60.48    $ 3.4x n, equal edges
XMN_lod90      LOD90       nand90      VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16           $ 0.1 pF of DAC mux and driver, lighter on the NAND
XMP_lod90      LOD90       nand90      VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16     $ 3x n, equal edges
XMP_nor90_data  nor90_mid   q1_n       VDD         VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ data settles early
XMP_nor90_clk   nor90       clk        nor90_mid  VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ rise against the NAND fall
XMN_nor90_clk   nor90       clk        VSS         VSS sky130_fd_pr__nfet_01v8  w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18            $ fall against the NAND rise
XMN_nor90_data  nor90       q1_n       VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ data settles early
XMN_lodb90      LODB90      nor90      VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16               $ as the LOD driver
XMP_lodb90      LODB90      nor90      VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16          $ as the LOD driver

* phase 180
XMP_nand180_clk  nand180     clk        VDD         VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ rise matched to stack fall
XMP_nand180_data nand180     q2         VDD         VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ data settles early, not timed
XMN_nand180_clk  nand180     clk        nand180_mid VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ 2.8 um puts the phases at 25% at ss and ff
XMN_nand180_data nand180_mid q2         VSS         VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ same as stack partner
XMN_buffer180    buffer180   nand180    VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ fanout 4
XMP_buffer180    buffer180   nand180    VDD         VDD sky130_fd_pr__pfet_01v8  w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ 2.5x n
XMN_drive180     drive180    buffer180  VSS         VSS sky130_fd_pr__nfet_01v8  w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ fanout 5
XMP_drive180     drive180    buffer180  VDD         VDD sky130_fd_pr__pfet_01v8  w=15 l=0.18 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16          $ 3x n, equal edges
XMN_lo180        LO180       drive180   VSS         VSS sky130_fd_pr__nfet_01v8  w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.827 ps=19.827    $ 0.14 pF with the route, 45 ps edges
XMP_lo180        LO180       drive180   VDD         VDD sky130_fd_pr__pfet_01v8  w=47.5 l=0.18 nf=10 ad=6.888 as=8.265 pd=50.4 ps=60.48    $ 3.4x n, equal edges
XMN_lod180     LOD180      nand180     VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16           $ 0.1 pF of DAC mux and driver, lighter on the NAND
XMP_lod180     LOD180      nand180     VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16     $ 3x n, equal edges
XMP_nor180_data  nor180_mid   q2_b       VDD         VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ data settles early
XMP_nor180_clk   nor180       clk_b      nor180_mid  VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ rise against the NAND fall
XMN_nor180_clk   nor180       clk_b      VSS         VSS sky130_fd_pr__nfet_01v8  w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18            $ fall against the NAND rise
XMN_nor180_data  nor180       q2_b       VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ data settles early
XMN_lodb180      LODB180      nor180      VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16               $ as the LOD driver
XMP_lodb180      LODB180      nor180      VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16          $ as the LOD driver

* phase 270
XMP_nand270_clk  nand270     clk_b      VDD         VDD sky130_fd_pr__pfet_01v8  w=6.25 l=0.18 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66     $ rise matched to stack fall
XMP_nand270_data nand270     q1_b       VDD         VDD sky130_fd_pr__pfet_01v8  w=1.25 l=0.18 ad=0.362 as=0.362 pd=3.08 ps=3.08           $ data settles early, not timed
XMN_nand270_clk  nand270     clk_b      nand270_mid VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ 2.8 um puts the phases at 25% at ss and ff
XMN_nand270_data nand270_mid q1_b       VSS         VSS sky130_fd_pr__nfet_01v8  w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18            $ same as stack partner
XMN_buffer270    buffer270   nand270    VSS         VSS sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ fanout 4
XMP_buffer270    buffer270   nand270    VDD         VDD sky130_fd_pr__pfet_01v8  w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ 2.5x n
XMN_drive270     drive270    buffer270  VSS         VSS sky130_fd_pr__nfet_01v8  w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ fanout 5
XMP_drive270     drive270    buffer270  VDD         VDD sky130_fd_pr__pfet_01v8  w=15 l=0.18 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16          $ 3x n, equal edges
XMN_lo270        LO270       drive270   VSS         VSS sky130_fd_pr__nfet_01v8  w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.827 ps=19.827    $ 0.14 pF with the route, 45 ps edges
XMP_lo270        LO270       drive270   VDD         VDD sky130_fd_pr__pfet_01v8  w=47.5 l=0.18 nf=10 ad=6.888 as=8.265 pd=50.4 ps=60.48    $ 3.4x n, equal edges
XMN_lod270     LOD270      nand270     VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16           $ 0.1 pF of DAC mux and driver, lighter on the NAND
XMP_lod270     LOD270      nand270     VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16     $ 3x n, equal edges
XMP_nor270_data  nor270_mid   q1_g       VDD         VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ data settles early
XMP_nor270_clk   nor270       clk        nor270_mid  VDD sky130_fd_pr__pfet_01v8  w=9.4 l=0.18 nf=3 ad=1.82 as=1.82 pd=13.33 ps=13.33     $ rise against the NAND fall
XMN_nor270_clk   nor270       clk        VSS         VSS sky130_fd_pr__nfet_01v8  w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18            $ fall against the NAND rise
XMN_nor270_data  nor270       q1_g       VSS         VSS sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ data settles early
XMN_lodb270      LODB270      nor270      VSS         VSS sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16               $ as the LOD driver
XMP_lodb270      LODB270      nor270      VDD         VDD sky130_fd_pr__pfet_01v8  w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16          $ as the LOD driver

.ends lo_gen
