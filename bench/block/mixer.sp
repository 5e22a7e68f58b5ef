mixer block testbench
* ============================================================================
* mixer.sp    Passive mixer testbench, driven by lo_gen
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/lo_gen.spice
.include ../../spice/mixer.spice

.param vdd=1.8
.param flo2x=1.83e9
.param tperiod={1/flo2x}
.param frf=915.1e6
.param irf=200u
* RF phase that puts the current peak in the middle of the LO0 window at tt
.param phase=221

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Copy with LO0 held on through the driver output resistance and the other
* phases off, for on-resistance and overdrive.
Xmix_dc 0 x_dc bbip_dc bbin_dc bbqp_dc bbqn_dc lo0_dc lo90_dc lo180_dc lo270_dc mixer
Rx_dc     x_dc     xmid 50
Rg0_dc    lo0_dc   vdd  100
Rg90_dc   lo90_dc  0    100
Rg180_dc  lo180_dc 0    100
Rg270_dc  lo270_dc 0    100
Rbb1_dc   bbip_dc  cm   10
Rbb2_dc   bbin_dc  cm   10
Rbb3_dc   bbqp_dc  cm   10
Rbb4_dc   bbqn_dc  cm   10

* ----------------------------------------------------------------------------
* Gate load
* ----------------------------------------------------------------------------
* Copy with LO0 ramped once through 50 ohm, the gate charge over the swing
* gives the load per phase.
Xmix_g 0 x_g bbip_g bbin_g bbqp_g bbqn_g lo0_g lo90_g lo180_g lo270_g mixer
Rx_g      x_g      xmid 50
Vg0_g     gate_src 0 pwl(0 0 1n 0 1.1n {vdd})
Vgm_g     gate_src gate_meter 0
Rg0_g     gate_meter lo0_g 50
Rg90_g    lo90_g   0    100
Rg180_g   lo180_g  0    100
Rg270_g   lo270_g  0    100
Rbb1_g    bbip_g   cm   10
Rbb2_g    bbin_g   cm   10
Rbb3_g    bbqp_g   cm   10
Rbb4_g    bbqn_g   cm   10

* ----------------------------------------------------------------------------
* Conversion
* ----------------------------------------------------------------------------
* bench clock, 50 ohm, 40 ps edges
Vclk   clk_src 0 pulse(0 {vdd} {0.3*tperiod} 40p 40p {tperiod/2-40p} {tperiod})
Rclk   clk_src lo2x 50
Ven    en_src  0 pwl(0 0 3.1n 0 3.2n {vdd})
Ren    en_src  en 1k
Xlo vdd 0 en lo2x lo0 lo90 lo180 lo270 lod0 lod90 lod180 lod270
+ lodb0 lodb90 lodb180 lodb270 lo_gen
* routes as estimated at the top level, LO 200 um and LOD 150 um
Cw_lo0    lo0    0 35f
Cw_lo90   lo90   0 35f
Cw_lo180  lo180  0 35f
Cw_lo270  lo270  0 35f
Cw_lod0   lod0   0 25f
Cw_lod90  lod90  0 25f
Cw_lod180 lod180 0 25f
Cw_lod270 lod270 0 25f

* RF-DAC window logic stand-in, 60 fF each
Cdac0 lod0   0 60f
Cdac1 lod90  0 60f
Cdac2 lod180 0 60f
Cdac3 lod270 0 60f

* LNTA stand-in, Norton current with 50 ohm to mid-rail
Irf  0 x  sin(0 {irf} {frf} 0 0 {phase})
Rx   x xmid 50
Vx   xmid 0 {vdd/2}
Vmx  x xm 0
Xmix 0 xm bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 mixer

* TIA input stand-in: 10 pF and 10 ohm to the 0.5 V common mode
Vcm   cm 0 0.5
Vm1   bbip tia1 0
Vm2   bbin tia2 0
Vm3   bbqp tia3 0
Vm4   bbqn tia4 0
Rtia1 tia1 cm 10
Rtia2 tia2 cm 10
Rtia3 tia3 cm 10
Rtia4 tia4 cm 10
Ctia1 bbip 0  10p
Ctia2 bbin 0  10p
Ctia3 bbqp 0  10p
Ctia4 bbqn 0  10p

.csparam vdd={vdd}
.csparam irf={irf}
.csparam frf={frf}

.control
set num_threads=1

* ============================================================================
* On-resistance and overdrive
* ============================================================================
op
let ron_ohm = 1 / @m.xmix_dc.xm_i_pos.msky130_fd_pr__nfet_01v8_lvt[gds]
let vth_v = @m.xmix_dc.xm_i_pos.msky130_fd_pr__nfet_01v8_lvt[vth]
let overdrive_v = v(lo0_dc) - v(bbip_dc) - vth_v
let y_v  = v(xmix_dc.y)
let bb_v = v(bbip_dc)
print ron_ohm vth_v overdrive_v y_v bb_v

* ============================================================================
* Gate load and conversion
* ============================================================================
* The RF response is taken as half the difference of two runs with opposite
* RF phase, which removes the offset, the LO feedthrough at 915.0 MHz and the
* settling of the coupling capacitor that one run would read as signal.
* baseband over 18 LO periods and the mixer input over 18 RF periods
setplot const
let t_end   = 30n
let t_start = t_end - 18 * 2 / 1.83e9
let t_rf    = t_end - 18 / frf
save i(Vgm_g) i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vmx) lo0
tran 20p 30n 0 20p

meas tran gate_q integ i(Vgm_g) from=0.9n to=2n
let gate_pf = gate_q / vdd * 1e12
print gate_pf

let di   = i(Vm1) - i(Vm2)
let dq   = i(Vm3) - i(Vm4)
let in_c = i(Vmx) * cos(2 * pi * frf * time)
let in_s = i(Vmx) * sin(2 * pi * frf * time)
meas tran i_pos  avg di   from=$&t_start to=$&t_end
meas tran q_pos  avg dq   from=$&t_start to=$&t_end
meas tran c_pos  avg in_c from=$&t_rf    to=$&t_end
meas tran s_pos  avg in_s from=$&t_rf    to=$&t_end

* LO0 window centre, to check the RF phase
meas tran lo0_rise when v(lo0)=0.9 rise=10
meas tran lo0_fall when v(lo0)=0.9 fall=1 td=$&lo0_rise
let lo0_centre_ns = (lo0_rise + lo0_fall) / 2 * 1e9
print lo0_centre_ns

alterparam phase=41
reset
tran 20p 30n 0 20p
let di   = i(Vm1) - i(Vm2)
let dq   = i(Vm3) - i(Vm4)
let in_c = i(Vmx) * cos(2 * pi * frf * time)
let in_s = i(Vmx) * sin(2 * pi * frf * time)
meas tran i_neg  avg di   from=$&t_start to=$&t_end
meas tran q_neg  avg dq   from=$&t_start to=$&t_end
meas tran c_neg  avg in_c from=$&t_rf    to=$&t_end
meas tran s_neg  avg in_s from=$&t_rf    to=$&t_end

let conv_i   = (tran1.i_pos - i_neg) / 2 / irf
let conv_q   = (tran1.q_pos - q_neg) / 2 / irf
let conv_mag = sqrt(conv_i^2 + conv_q^2)
let in_share = sqrt((tran1.c_pos - c_neg)^2 + (tran1.s_pos - s_neg)^2) / irf
let conv_in  = conv_mag / in_share
print conv_i conv_q conv_mag in_share conv_in
.endc
.end
