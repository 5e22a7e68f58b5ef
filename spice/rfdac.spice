* ============================================================================
* rfdac.spice    Signed I/Q current-mode RF-DAC at node X
* ============================================================================

* ----------------------------------------------------------------------------
* Logic cells
* ----------------------------------------------------------------------------

.subckt rfdac_inv VDD VSS A Y wn=0.84 wp=1.68
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rfdac_inv

* Window select: a pass-gate mux picks the plus or the minus window by the
* static sign, so the window reaches the switch drivers through no gate.
.subckt rfdac_mux VDD VSS PLUS MINUS POS NEG WIN
xpn WIN POS PLUS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpp WIN NEG PLUS VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmn WIN NEG MINUS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp WIN POS MINUS VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends rfdac_mux

* Bit buffer: B follows the code bit, BB is its complement
.subckt rfdac_bit VDD VSS BIT B BB
xi1 VDD VSS BIT BB rfdac_inv wn=1 wp=2
xi2 VDD VSS BB B rfdac_inv wn=2 wp=4
.ends rfdac_bit

* ----------------------------------------------------------------------------
* NMOS sink array
* ----------------------------------------------------------------------------

* Seven groups (0.5, 1, 2, 4, 8, 16, 32 units) of L = 2 um sources, each
* with a bit switch and an L = 0.5 um cascode. Switch widths scale with the
* group, so every group sees the same drop. The summed current goes to X in
* the window and to VDD outside it.
.subckt rfdac_sink VDD VSS X VB VC WB W B5 B4 B3 B2 B1 B0 BH

* sources, 68 uA a unit
xs5 d5 VB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=32 ad=23.9 as=23.9 pd=175 ps=175
xs4 d4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=12.3 as=12.3 pd=89.9 ps=89.9
xs3 d3 VB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=6.52 as=6.52 pd=47.6 ps=47.6
xs2 d2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4
xs1 d1 VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
xs0 d0 VB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsh dh VB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit switches, 40 mV at group current
xb5 e5 B5 d5 VSS sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=4.71 as=4.71 pd=34 ps=34
xb4 e4 B4 d4 VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=2.83 as=2.83 pd=20.4 ps=20.4
xb3 e3 B3 d3 VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=13.6 ps=13.6
xb2 e2 B2 d2 VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xb1 e1 B1 d1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xb0 e0 B0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xbh eh BH dh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascodes, width ratio as the sources
xc5 sum VC e5 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=12.3 as=12.3 pd=89.9 ps=89.9
xc4 sum VC e4 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=6.52 as=6.52 pd=47.6 ps=47.6
xc3 sum VC e3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.62 as=3.62 pd=26.4 ps=26.4
xc2 sum VC e2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
xc1 sum VC e1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xc0 sum VC e0 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xch sum VC eh VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 nf=1 ad=0.363 as=0.363 pd=3.08 ps=3.08

* window drivers, one stage from the window and its complement
xdx VDD VSS WB win rfdac_inv wn=12 wp=30
xdd VDD VSS W winb rfdac_inv wn=12 wp=30

* steering, 4.3 mA full scale at 0.2 V drop
xsx X win sum VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.52 as=6.52 pd=47.6 ps=47.6
xsd VDD winb sum VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.52 as=6.52 pd=47.6 ps=47.6
Cw_sum sum VSS 30f
.ends rfdac_sink

* ----------------------------------------------------------------------------
* PMOS source array
* ----------------------------------------------------------------------------

* Mirror image of the sink array. The cascodes are LVT, because at ss and
* -40 C a standard PMOS cascode would need its gate below VSS.
.subckt rfdac_source VDD VSS X VB VC WB W B5 B4 B3 B2 B1 B0 BH

* sources, 68 uA a unit, L = 1 um so the bias line settles in the wake-up
xs5 d5 VB VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=1 nf=64 ad=56.5 as=56.5 pd=409 ps=409
xs4 d4 VB VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=32 ad=28.7 as=28.7 pd=208 ps=208
xs3 d3 VB VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=16 ad=14.8 as=14.8 pd=107 ps=107
xs2 d2 VB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=7.83 as=7.83 pd=56.6 ps=56.6
xs1 d1 VB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4
xs0 d0 VB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=2.61 as=2.61 pd=18.9 ps=18.9
xsh dh VB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* bit switches, active low, 40 mV at group current
xb5 e5 B5 d5 VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=13 as=13 pd=92.6 ps=92.6
xb4 e4 B4 d4 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4
xb3 e3 B3 d3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
xb2 e2 B2 d2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xb1 e1 B1 d1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xb0 e0 B0 d0 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbh eh BH dh VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08

* cascodes
xc5 sum VC e5 VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=32 ad=28.7 as=28.7 pd=208 ps=208
xc4 sum VC e4 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=16 ad=14.8 as=14.8 pd=107 ps=107
xc3 sum VC e3 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=7.83 as=7.83 pd=56.6 ps=56.6
xc2 sum VC e2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4
xc1 sum VC e1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=2.61 as=2.61 pd=18.9 ps=18.9
xc0 sum VC e0 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xch sum VC eh VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* window drivers, in step with the sink arrays
xdx VDD VSS W winb rfdac_inv wn=14 wp=35
xdd VDD VSS WB win rfdac_inv wn=7 wp=17

* steering, active low, 4.3 mA full scale at 0.3 V drop
xsx X winb sum VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=10.4 as=10.4 pd=72.6 ps=72.6
xsd VSS win sum VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
Cw_sum sum VSS 30f
.ends rfdac_source

* ----------------------------------------------------------------------------
* RF-DAC
* ----------------------------------------------------------------------------

.subckt rfdac VDD VSS EN X IB
+ CI6 CI5 CI4 CI3 CI2 CI1 CI0 CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 HALF
+ LOD0 LOD90 LOD180 LOD270 LODB0 LODB90 LODB180 LODB270

* enable
xenb VDD VSS EN enb rfdac_inv

* reference: IB into a two-unit diode, so a unit carries half of IB. The
* source gates hold about 11 pF, and 136 uA charges them within the wake-up.
xref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
xroff IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS bias: a two-unit NMOS leg into a two-unit PMOS diode
xmp1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
xpd vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=4.35 as=4.35 pd=31.4 ps=31.4
xpoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_vbp vbp VSS 100f

* NMOS cascode bias: 34 uA into a weak diode gives about 1.4 V
xmp2 vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcnoff vcn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS cascode bias: 34 uA from a weak LVT diode
xmn3 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpoff vcp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* code bits
xbi5 VDD VSS CI5 bi5 bi5b rfdac_bit
xbi4 VDD VSS CI4 bi4 bi4b rfdac_bit
xbi3 VDD VSS CI3 bi3 bi3b rfdac_bit
xbi2 VDD VSS CI2 bi2 bi2b rfdac_bit
xbi1 VDD VSS CI1 bi1 bi1b rfdac_bit
xbi0 VDD VSS CI0 bi0 bi0b rfdac_bit
xbq5 VDD VSS CQ5 bq5 bq5b rfdac_bit
xbq4 VDD VSS CQ4 bq4 bq4b rfdac_bit
xbq3 VDD VSS CQ3 bq3 bq3b rfdac_bit
xbq2 VDD VSS CQ2 bq2 bq2b rfdac_bit
xbq1 VDD VSS CQ1 bq1 bq1b rfdac_bit
xbq0 VDD VSS CQ0 bq0 bq0b rfdac_bit
xbh VDD VSS HALF bh bhb rfdac_bit

* signs: bit 6 set is negative
xsi VDD VSS CI6 posi rfdac_inv
xsi2 VDD VSS posi negi rfdac_inv
xsq VDD VSS CQ6 posq rfdac_inv
xsq2 VDD VSS posq negq rfdac_inv

* windows: a positive code sinks in the plus window and sources in the
* minus window, which drives the output negative. Each array takes its
* window (W) and its complement (WB) through static pass-gate muxes.
xmnid VDD VSS LOD0 LOD180 posi negi wni rfdac_mux
xmnix VDD VSS LODB0 LODB180 posi negi wnib rfdac_mux
xmpid VDD VSS LOD180 LOD0 posi negi wpi rfdac_mux
xmpix VDD VSS LODB180 LODB0 posi negi wpib rfdac_mux
xmnqd VDD VSS LOD90 LOD270 posq negq wnq rfdac_mux
xmnqx VDD VSS LODB90 LODB270 posq negq wnqb rfdac_mux
xmpqd VDD VSS LOD270 LOD90 posq negq wpq rfdac_mux
xmpqx VDD VSS LODB270 LODB90 posq negq wpqb rfdac_mux

* arrays
xni VDD VSS X IB vcn wnib wni bi5 bi4 bi3 bi2 bi1 bi0 bh rfdac_sink
xpi VDD VSS X vbp vcp wpib wpi bi5b bi4b bi3b bi2b bi1b bi0b bhb rfdac_source
xnq VDD VSS X IB vcn wnqb wnq bq5 bq4 bq3 bq2 bq1 bq0 bh rfdac_sink
xpq VDD VSS X vbp vcp wpqb wpq bq5b bq4b bq3b bq2b bq1b bq0b bhb rfdac_source
.ends rfdac
