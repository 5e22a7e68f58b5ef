* ============================================================================
* rfdac.spice    Signed I/Q current-mode RF-DAC at node X
* ============================================================================

* ----------------------------------------------------------------------------
* Logic cells
* ----------------------------------------------------------------------------

.subckt rfdac_inv VDD VSS A Y wn=0.84 wp=1.68
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rfdac_inv

* Window select: a pass-gate mux picks the plus or the minus window by the
* static sign, so the window reaches the switch drivers through no gate.
.subckt rfdac_mux VDD VSS PLUS MINUS POS NEG WIN
xpn WIN POS PLUS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpp WIN NEG PLUS VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmn WIN NEG MINUS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp WIN POS MINUS VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends rfdac_mux

* Bit buffer: B follows the code bit, BB is its complement
.subckt rfdac_bit VDD VSS BIT B BB
xi1 VDD VSS BIT BB rfdac_inv wn=1 wp=2
xi2 VDD VSS BB B rfdac_inv wn=2 wp=4
.ends rfdac_bit

* ----------------------------------------------------------------------------
* NMOS sink array
* ----------------------------------------------------------------------------

* Seven groups (0.5, 1, 2, 4, 8, 16, 32 units). Each group has its own bit
* switch and its own steering pair, scaled with it, so every group node sits
* at the same voltage and settles with the same time constant whatever the
* code. The current goes to X in the window and to the dump node D outside it.
.subckt rfdac_sink VDD VSS X D VB WB W B5 B4 B3 B2 B1 B0 BH K5 K4 K3 K2 K1 K0 KH

* sources, 5 um a unit
xs5    d5     VB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=160 l=2 nf=32 ad=23.93 as=23.93 pd=174.6 ps=174.6  $ L = 2 um for noise, 0.36 V overdrive at ss
xs4    d4     VB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=80 l=2 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
xs3    d3     VB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=40 l=2 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
xs2    d2     VB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xs1    d1     VB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=10 l=2 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xs0    d0     VB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsh    dh     VB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit switches
xb5    s5     B5     d5     VSS    sky130_fd_pr__nfet_01v8      w=64 l=0.15 nf=16 ad=9.86 as=9.86 pd=72.93 ps=72.93  $ 40 mV at ss
xb4    s4     B4     d4     VSS    sky130_fd_pr__nfet_01v8      w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xb3    s3     B3     d3     VSS    sky130_fd_pr__nfet_01v8      w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xb2    s2     B2     d2     VSS    sky130_fd_pr__nfet_01v8      w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xb1    s1     B1     d1     VSS    sky130_fd_pr__nfet_01v8      w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb0    s0     B0     d0     VSS    sky130_fd_pr__nfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbh    sh     BH     dh     VSS    sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Charge dummies. A source whose drain leaves triode gives its gate line
* about 10 fC a unit, which would move every unit for tens of ns after a code
* change. Each dummy's channel forms on the falling bit complement and takes
* the same charge back; its Vov tracks the source's at every corner.
xk5    K5     VB     K5     VSS    sky130_fd_pr__nfet_01v8      w=43.2 l=2 nf=9 ad=6.96 as=6.96 pd=50.9 ps=50.9      $ 0.27 of the unit's width, cancels to 2%
xk4    K4     VB     K4     VSS    sky130_fd_pr__nfet_01v8      w=21.6 l=2 nf=4 ad=3.915 as=3.915 pd=28.45 ps=28.45
xk3    K3     VB     K3     VSS    sky130_fd_pr__nfet_01v8      w=10.8 l=2 nf=2 ad=2.349 as=2.349 pd=17.07 ps=17.07
xk2    K2     VB     K2     VSS    sky130_fd_pr__nfet_01v8      w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38
xk1    K1     VB     K1     VSS    sky130_fd_pr__nfet_01v8      w=2.7 l=2 ad=0.783 as=0.783 pd=5.98 ps=5.98
xk0    K0     VB     K0     VSS    sky130_fd_pr__nfet_01v8      w=1.35 l=2 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xkh    KH     VB     KH     VSS    sky130_fd_pr__nfet_01v8      w=0.675 l=2 ad=0.1958 as=0.1958 pd=1.93 ps=1.93

* steering, X and D sides equal
xx5    X      win    s5     VSS    sky130_fd_pr__nfet_01v8_lvt  w=20.16 l=0.15 nf=5 ad=3.508 as=3.508 pd=25.93 ps=25.93 $ 0.2 V at 2.2 mA at ss
xd5    D      winb   s5     VSS    sky130_fd_pr__nfet_01v8_lvt  w=20.16 l=0.15 nf=5 ad=3.508 as=3.508 pd=25.93 ps=25.93
xx4    X      win    s4     VSS    sky130_fd_pr__nfet_01v8_lvt  w=10.08 l=0.15 nf=3 ad=1.949 as=1.949 pd=14.6 ps=14.6
xd4    D      winb   s4     VSS    sky130_fd_pr__nfet_01v8_lvt  w=10.08 l=0.15 nf=3 ad=1.949 as=1.949 pd=14.6 ps=14.6
xx3    X      win    s3     VSS    sky130_fd_pr__nfet_01v8_lvt  w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd3    D      winb   s3     VSS    sky130_fd_pr__nfet_01v8_lvt  w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xx2    X      win    s2     VSS    sky130_fd_pr__nfet_01v8_lvt  w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xd2    D      winb   s2     VSS    sky130_fd_pr__nfet_01v8_lvt  w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xx1    X      win    s1     VSS    sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xd1    D      winb   s1     VSS    sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx0    X      win    s0     VSS    sky130_fd_pr__nfet_01v8_lvt  w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xd0    D      winb   s0     VSS    sky130_fd_pr__nfet_01v8_lvt  w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xxh    X      win    sh     VSS    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdh    D      winb   sh     VSS    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Window drivers with strong pull-ups, so both switches of a group are on
* while the current changes over and the group node never collapses.
xdx VDD VSS WB win rfdac_inv wn=4 wp=32
xdd VDD VSS W winb rfdac_inv wn=4 wp=32
Cw_win  win  VSS 20f
Cw_winb winb VSS 20f

* The X switches' gate edges reach X through their overlap. The same charge
* from the dump gate's opposite edge cancels it, which removes a step of
* about 4 LSB at the sign change.
xft X winb sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4                                                          $ 13 fF
.ends rfdac_sink

* ----------------------------------------------------------------------------
* PMOS source array
* ----------------------------------------------------------------------------

* Mirror image of the sink array. There is no room for a cascode at ss,
* where a PMOS switch with its gate at VSS needs 0.4 V to pass the current
* into X at mid-rail.
.subckt rfdac_source VDD VSS X D VB WB W B5 B4 B3 B2 B1 B0 BH K5 K4 K3 K2 K1 K0 KH

* sources, 24 um a unit
xs5    d5     VB     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=768 l=2 nf=128 ad=112.2 as=112.2 pd=811.4 ps=811.4 $ LVT so that VB stays above the N leg's VDSAT at ss
xs4    d4     VB     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=384 l=2 nf=64 ad=56.55 as=56.55 pd=408.9 ps=408.9
xs3    d3     VB     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=192 l=2 nf=32 ad=28.71 as=28.71 pd=207.6 ps=207.6
xs2    d2     VB     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=96 l=2 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9
xs1    d1     VB     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=48 l=2 nf=8 ad=7.83 as=7.83 pd=56.61 ps=56.61
xs0    d0     VB     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=24 l=2 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45
xsh    dh     VB     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=12 l=2 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87

* bit switches, active low
xb5    s5     B5     d5     VDD    sky130_fd_pr__pfet_01v8      w=320 l=0.18 nf=64 ad=47.12 as=47.12 pd=343.9 ps=343.9 $ 70 mV at ss, L = 0.18 um for leakage at ff
xb4    s4     B4     d4     VDD    sky130_fd_pr__pfet_01v8      w=160 l=0.18 nf=32 ad=23.93 as=23.93 pd=174.6 ps=174.6
xb3    s3     B3     d3     VDD    sky130_fd_pr__pfet_01v8      w=80 l=0.18 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
xb2    s2     B2     d2     VDD    sky130_fd_pr__pfet_01v8      w=40 l=0.18 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
xb1    s1     B1     d1     VDD    sky130_fd_pr__pfet_01v8      w=20 l=0.18 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xb0    s0     B0     d0     VDD    sky130_fd_pr__pfet_01v8      w=10 l=0.18 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xbh    sh     BH     dh     VDD    sky130_fd_pr__pfet_01v8      w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* charge dummies, on the rising bit
xk5    K5     VB     K5     VDD    sky130_fd_pr__pfet_01v8_lvt  w=198.4 l=2 nf=33 ad=29.64 as=29.64 pd=214.3 ps=214.3 $ 0.26 of the unit's width, cancels to 2%
xk4    K4     VB     K4     VDD    sky130_fd_pr__pfet_01v8_lvt  w=99.2 l=2 nf=17 ad=15.23 as=15.23 pd=110.3 ps=110.3
xk3    K3     VB     K3     VDD    sky130_fd_pr__pfet_01v8_lvt  w=49.6 l=2 nf=8 ad=8.091 as=8.091 pd=58.41 ps=58.41
xk2    K2     VB     K2     VDD    sky130_fd_pr__pfet_01v8_lvt  w=24.8 l=2 nf=4 ad=4.495 as=4.495 pd=32.45 ps=32.45
xk1    K1     VB     K1     VDD    sky130_fd_pr__pfet_01v8_lvt  w=12.4 l=2 nf=2 ad=2.697 as=2.697 pd=19.47 ps=19.47
xk0    K0     VB     K0     VDD    sky130_fd_pr__pfet_01v8_lvt  w=6.2 l=2 ad=1.798 as=1.798 pd=12.98 ps=12.98
xkh    KH     VB     KH     VDD    sky130_fd_pr__pfet_01v8_lvt  w=3.1 l=2 ad=0.899 as=0.899 pd=6.78 ps=6.78

* steering, each group's well on its own node to drop the body effect
xx5    X      winb   s5     s5     sky130_fd_pr__pfet_01v8      w=68.48 l=0.15 nf=14 ad=10.64 as=10.64 pd=77.72 ps=77.72 $ group node 0.45 V above X at ss
xd5    D      win    s5     s5     sky130_fd_pr__pfet_01v8      w=68.48 l=0.15 nf=14 ad=10.64 as=10.64 pd=77.72 ps=77.72
xx4    X      winb   s4     s4     sky130_fd_pr__pfet_01v8      w=34.24 l=0.15 nf=7 ad=5.674 as=5.674 pd=41.45 ps=41.45
xd4    D      win    s4     s4     sky130_fd_pr__pfet_01v8      w=34.24 l=0.15 nf=7 ad=5.674 as=5.674 pd=41.45 ps=41.45
xx3    X      winb   s3     s3     sky130_fd_pr__pfet_01v8      w=17.12 l=0.15 nf=3 ad=3.31 as=3.31 pd=23.99 ps=23.99
xd3    D      win    s3     s3     sky130_fd_pr__pfet_01v8      w=17.12 l=0.15 nf=3 ad=3.31 as=3.31 pd=23.99 ps=23.99
xx2    X      winb   s2     s2     sky130_fd_pr__pfet_01v8      w=8.56 l=0.15 nf=2 ad=1.862 as=1.862 pd=13.71 ps=13.71
xd2    D      win    s2     s2     sky130_fd_pr__pfet_01v8      w=8.56 l=0.15 nf=2 ad=1.862 as=1.862 pd=13.71 ps=13.71
xx1    X      winb   s1     s1     sky130_fd_pr__pfet_01v8      w=4.28 l=0.15 ad=1.241 as=1.241 pd=9.14 ps=9.14
xd1    D      win    s1     s1     sky130_fd_pr__pfet_01v8      w=4.28 l=0.15 ad=1.241 as=1.241 pd=9.14 ps=9.14
xx0    X      winb   s0     s0     sky130_fd_pr__pfet_01v8      w=2.14 l=0.15 ad=0.6206 as=0.6206 pd=4.86 ps=4.86
xd0    D      win    s0     s0     sky130_fd_pr__pfet_01v8      w=2.14 l=0.15 ad=0.6206 as=0.6206 pd=4.86 ps=4.86
xxh    X      winb   sh     sh     sky130_fd_pr__pfet_01v8      w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xdh    D      win    sh     sh     sky130_fd_pr__pfet_01v8      w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72

* Window drivers with strong pull-downs, so both switches are on during the
* change-over.
xdx VDD VSS W  winb rfdac_inv wn=20 wp=16
xdd VDD VSS WB win  rfdac_inv wn=20 wp=16
Cw_win  win  VSS 20f
Cw_winb winb VSS 20f

* overlap charge cancel, as in the sink array
xft X win sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45                                                        $ 42 fF
.ends rfdac_source

* ----------------------------------------------------------------------------
* RF-DAC
* ----------------------------------------------------------------------------

.subckt rfdac VDD VSS EN X IB
+ CI6 CI5 CI4 CI3 CI2 CI1 CI0 CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 HALF
+ LOD0 LOD90 LOD180 LOD270 LODB0 LODB90 LODB180 LODB270

* enable
xenb VDD VSS EN enb rfdac_inv

* reference: IB into a diode of 1.856 units, which centres the -20 dBm
* carrier in the 38 to 56 LSB span over the corners
xref   IB     IB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=9.28 l=2 nf=2 ad=2.018 as=2.018 pd=14.79 ps=14.79  $ the N gate line holds about 14 pF
xroff IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS bias: an N leg into a four-unit PMOS diode. The P units sit 0.6 V
* lower in drain voltage than the diode, so the leg carries 4.5% more to
* balance the arrays; what is left flows into the LNTA through RDX.
xpl    vbp    IB     VSS    VSS    sky130_fd_pr__nfet_01v8      w=20.9 l=2 nf=4 ad=3.788 as=3.788 pd=27.57 ps=27.57  $ 4.18 units
xpd    vbp    vbp    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=96 l=2 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9   $ four units, 60 ns on the 60 pF P gate line
xpoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_vbp vbp VSS 100f

* Dump node. The N and P arrays of both axes dump into one node, so the
* current a P unit dumps is the current an N unit dumps and the DAC draws
* its current once. D carries the complement of the DAC current at X and
* sees about the same impedance, so a group node moves little when it
* changes sides. RDX holds D at X's level and returns the N/P imbalance.
xrdx dump X VSS sky130_fd_pr__res_high_po w=5.73 l=3.91                                                    $ 300 ohm
xcd1 dump VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55                                                         $ 6 pF
xcd2 dump VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55                                                         $ 6 pF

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
* X sees 0.61 to 1.01 pF of the DAC at code 0 and 0.73 to 1.00 pF at full
* scale (small signal at 915 MHz, tt, either window state), above the 0.4 pF
* that the architecture allows.
xni VDD VSS X dump IB  wnib wni bi5 bi4 bi3 bi2 bi1 bi0 bh
+ bi5b bi4b bi3b bi2b bi1b bi0b bhb rfdac_sink
xpi VDD VSS X dump vbp wpib wpi bi5b bi4b bi3b bi2b bi1b bi0b bhb
+ bi5 bi4 bi3 bi2 bi1 bi0 bh rfdac_source
xnq VDD VSS X dump IB  wnqb wnq bq5 bq4 bq3 bq2 bq1 bq0 bh
+ bq5b bq4b bq3b bq2b bq1b bq0b bhb rfdac_sink
xpq VDD VSS X dump vbp wpqb wpq bq5b bq4b bq3b bq2b bq1b bq0b bhb
+ bq5 bq4 bq3 bq2 bq1 bq0 bh rfdac_source
.ends rfdac
