* ============================================================================
* mixer.spice    Four-phase passive mixer with input coupling capacitor
* ============================================================================

.subckt mixer VSS X BBIP BBIN BBQP BBQN LO0 LO90 LO180 LO270

* ----------------------------------------------------------------------------
* Coupling capacitor
* ----------------------------------------------------------------------------
* The MIM is sized to 44 pF at typical, so the low cap corner (-11%) still
* keeps it under 5 ohm at 860 MHz. Its bottom plate (c1, metal 3) goes to Y,
* where the estimate costs 9% of conversion gain against 12% on X, and where
* it stays off the LNTA and RF-DAC node.
XC_couple1  X  y  sky130_fd_pr__cap_mim_m3_1  w=74 l=74  $ 11 pF, four for 44 pF
XC_couple2  X  y  sky130_fd_pr__cap_mim_m3_1  w=74 l=74  $ 11 pF
XC_couple3  X  y  sky130_fd_pr__cap_mim_m3_1  w=74 l=74  $ 11 pF
XC_couple4  X  y  sky130_fd_pr__cap_mim_m3_1  w=74 l=74  $ 11 pF
C_bottom    y  VSS  4.4p                                 $ bottom plate, 10% of the MIM

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Drains (five inner strips) face Y, sources (six strips) the baseband nodes,
* so Y carries the smaller junction of each switch.
XM_i_pos  y  LO0    BBIP  VSS  sky130_fd_pr__nfet_01v8_lvt  w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ 9.4 ohm at ss, 0.1 pF gate
XM_q_pos  y  LO90   BBQP  VSS  sky130_fd_pr__nfet_01v8_lvt  w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ as XM_i_pos
XM_i_neg  y  LO180  BBIN  VSS  sky130_fd_pr__nfet_01v8_lvt  w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ as XM_i_pos
XM_q_neg  y  LO270  BBQN  VSS  sky130_fd_pr__nfet_01v8_lvt  w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ as XM_i_pos

.ends mixer
