lo_gen block testbench
* ============================================================================
* lo_gen.sp    LO generator testbench with real mixer load
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/lo_gen.spice
.include ../../spice/mixer.spice

.param vdd=1.8
.param flo2x=1.83e9
.param tperiod={1/flo2x}
.param ten=3.1n

Vdd   vdd   0  {vdd}
Vdd_b vdd_b 0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* bench clock, 50 ohm, 40 ps edges
Vclk   clk_src 0 pulse(0 {vdd} {0.3*tperiod} 40p 40p {tperiod/2-40p} {tperiod})
Rclk_a clk_src lo2x_a 50
Rclk_b clk_src lo2x_b 50

* enable from a logic gate, 1 kohm output
Ven   en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren_a en_src en_a 1k
Ren_b en_src en_b 1k

* ----------------------------------------------------------------------------
* Device under test and its second copy
* ----------------------------------------------------------------------------
* Copy a starts from mid-rail dynamic nodes and copy b from the opposite
* rails, so the first LO0 edge after enable shows that the reset sets the state.
Xlo_a vdd   0 en_a lo2x_a lo0 lo90 lo180 lo270 lod0 lod90 lod180 lod270
+ lodb0 lodb90 lodb180 lodb270 lo_gen
Xlo_b vdd_b 0 en_b lo2x_b b0  b90  b180  b270  bd0  bd90  bd180  bd270
+ bdb0 bdb90 bdb180 bdb270 lo_gen

.ic v(xlo_a.latch_a)={vdd/2}    v(xlo_a.en_sync)={vdd/2}
+   v(xlo_a.ff1_stage1)={vdd/2} v(xlo_a.ff1_stage2)={vdd/2} v(xlo_a.q1)={vdd/2}
+   v(xlo_a.ff2_stage1)={vdd/2} v(xlo_a.ff2_stage2)={vdd/2} v(xlo_a.q2)={vdd/2}
+   v(xlo_b.latch_a)=0          v(xlo_b.en_sync)={vdd}
+   v(xlo_b.ff1_stage1)=0       v(xlo_b.ff1_stage2)=0       v(xlo_b.q1)={vdd}
+   v(xlo_b.ff2_stage1)={vdd}   v(xlo_b.ff2_stage2)=0       v(xlo_b.q2)={vdd}

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* mixers, X held at mid-rail through 50 ohm as the LNTA stand-in
Xmix_a 0 x_a bbip_a bbin_a bbqp_a bbqn_a lo0 lo90 lo180 lo270 mixer
Xmix_b 0 x_b bbip_b bbin_b bbqp_b bbqn_b b0  b90  b180  b270  mixer
Rx_a x_a xmid 50
Rx_b x_b xmid 50
Vx   xmid 0 {vdd/2}

* TIA input stand-in: 10 pF and 10 ohm to the 0.5 V common mode
Vcm     cm 0 0.5
Rtia1_a bbip_a cm 10
Rtia2_a bbin_a cm 10
Rtia3_a bbqp_a cm 10
Rtia4_a bbqn_a cm 10
Ctia1_a bbip_a 0  10p
Ctia2_a bbin_a 0  10p
Ctia3_a bbqp_a 0  10p
Ctia4_a bbqn_a 0  10p
Rtia1_b bbip_b cm 10
Rtia2_b bbin_b cm 10
Rtia3_b bbqp_b cm 10
Rtia4_b bbqn_b cm 10
Ctia1_b bbip_b 0  10p
Ctia2_b bbin_b 0  10p
Ctia3_b bbqp_b 0  10p
Ctia4_b bbqn_b 0  10p

* routes as estimated at the top level, LO 200 um and LOD 150 um
Cw_lo0_a   lo0    0 35f
Cw_lo90_a  lo90   0 35f
Cw_lo180_a lo180  0 35f
Cw_lo270_a lo270  0 35f
Cw_lod0_a  lod0   0 25f
Cw_lod90_a lod90  0 25f
Cw_lod180_a lod180 0 25f
Cw_lod270_a lod270 0 25f
Cw_lo0_b   b0     0 35f
Cw_lo90_b  b90    0 35f
Cw_lo180_b b180   0 35f
Cw_lo270_b b270   0 35f
Cw_lod0_b  bd0    0 25f
Cw_lod90_b bd90   0 25f
Cw_lod180_b bd180 0 25f
Cw_lod270_b bd270 0 25f

* RF-DAC window logic stand-in, 60 fF each
Cdac0_a lod0   0 60f
Cdac1_a lod90  0 60f
Cdac2_a lod180 0 60f
Cdac3_a lod270 0 60f
Cdac0_b bd0    0 60f
Cdac1_b bd90   0 60f
Cdac2_b bd180  0 60f
Cdac3_b bd270  0 60f
Cdacb0_a lodb0   0 60f
Cdacb1_a lodb90  0 60f
Cdacb2_a lodb180 0 60f
Cdacb3_a lodb270 0 60f
Cdacb0_b bdb0    0 60f
Cdacb1_b bdb90   0 60f
Cdacb2_b bdb180  0 60f
Cdacb3_b bdb270  0 60f

* ----------------------------------------------------------------------------
* Supply charge meter
* ----------------------------------------------------------------------------
* The supply charge is integrated on a capacitor, because the mean of i(Vdd)
* misreads the charge that LO2X couples into the supply and shows a few
* hundred nA that are not there at the default tolerances.
Fmeter 0 charge Vdd 1
Cmeter charge 0 1n
.ic v(charge)=0

.csparam vdd={vdd}
.csparam ten={ten}

.control
set num_threads=1
save en_a lo2x_a lo0 lo90 lo180 lo270 lod0 lod90 lod180 lod270 b0 charge i(Vdd)
let half = vdd / 2

* ============================================================================
* Wake-up and steady state at 1.83 GHz
* ============================================================================
tran 20p 16n 0 20p

* first LO0 edge after enable, both start states
meas tran en_edge when v(en_a)=$&half rise=1
meas tran first_a when v(lo0)=$&half  rise=1 td=$&en_edge
meas tran first_b when v(b0)=$&half   rise=1 td=$&en_edge
let first_edge_a_ns    = (first_a - en_edge) * 1e9
let first_edge_b_ns    = (first_b - en_edge) * 1e9
let first_edge_diff_ps = (first_b - first_a) * 1e12
print first_edge_a_ns first_edge_b_ns first_edge_diff_ps

* edges of one LO period, 6 ns after enable
let window = ten + 6n
meas tran r0  when v(lo0)=$&half    rise=1 td=$&window
meas tran r0n when v(lo0)=$&half    rise=2 td=$&window
meas tran r6  when v(lo0)=$&half    rise=7 td=$&window
meas tran f0  when v(lo0)=$&half    fall=1 td=$&r0
meas tran r1  when v(lo90)=$&half   rise=1 td=$&r0
meas tran f1  when v(lo90)=$&half   fall=1 td=$&r1
meas tran r2  when v(lo180)=$&half  rise=1 td=$&r0
meas tran f2  when v(lo180)=$&half  fall=1 td=$&r2
meas tran r3  when v(lo270)=$&half  rise=1 td=$&r0
meas tran f3  when v(lo270)=$&half  fall=1 td=$&r3
meas tran d0r when v(lod0)=$&half   rise=1 td=$&window
meas tran d0f when v(lod0)=$&half   fall=1 td=$&r0
meas tran d1r when v(lod90)=$&half  rise=1 td=$&r0
meas tran d1f when v(lod90)=$&half  fall=1 td=$&r1
meas tran d2r when v(lod180)=$&half rise=1 td=$&r0
meas tran d2f when v(lod180)=$&half fall=1 td=$&r2
meas tran d3r when v(lod270)=$&half rise=1 td=$&r0
meas tran d3f when v(lod270)=$&half fall=1 td=$&r3

* pulse width
let period = r0n - r0
let duty_pct_lo0   = (f0 - r0) / period * 100
let duty_pct_lo90  = (f1 - r1) / period * 100
let duty_pct_lo180 = (f2 - r2) / period * 100
let duty_pct_lo270 = (f3 - r3) / period * 100
let duty = vector(4)
let duty[0] = duty_pct_lo0
let duty[1] = duty_pct_lo90
let duty[2] = duty_pct_lo180
let duty[3] = duty_pct_lo270
let duty_dev_pct = vecmax(abs(duty - 25))
print duty_pct_lo0 duty_pct_lo90 duty_pct_lo180 duty_pct_lo270 duty_dev_pct

* gap and overlap at the 50% crossings, each zero when absent
let space = vector(4)
let space[0] = r1 - f0
let space[1] = r2 - f1
let space[2] = r3 - f2
let space[3] = r0n - f3
let widest   = vecmax(space) * 1e12
let deepest  = -vecmin(space) * 1e12
let gap_ps     = (widest + abs(widest)) / 2
let overlap_ps = (deepest + abs(deepest)) / 2
print gap_ps overlap_ps

* LOD against LO
let skew = vector(8)
let skew[0] = d0r - r0
let skew[1] = d0f - f0
let skew[2] = d1r - r1
let skew[3] = d1f - f1
let skew[4] = d2r - r2
let skew[5] = d2f - f2
let skew[6] = d3r - r3
let skew[7] = d3f - f3
* LOD leads LO by design, to meet the RF-DAC's own delay
let lod_lead_ps = -mean(skew) * 1e12
let lod_spread_ps = (vecmax(skew) - vecmin(skew)) * 1e12
print lod_lead_ps lod_spread_ps

* supply over six LO periods
meas tran idd_avg avg i(Vdd) from=$&r0 to=$&r6
let idd_ma   = -idd_avg * 1e3
let power_mw = idd_ma * vdd
print idd_ma power_mw

* ============================================================================
* Power-down for 2 us from mid-rail dynamic nodes
* ============================================================================
alterparam ten=1
reset
tran 20p 2u 0 20p
meas tran charge_start find v(charge) at=1u
meas tran charge_end   find v(charge) at=2u
let idd_off_na = (charge_start - charge_end) * 1e-9 / 1e-6 * 1e9
meas tran lo_off_max max v(lo270) from=1u to=2u
let lo_off_max_mv = lo_off_max * 1e3
print idd_off_na lo_off_max_mv

* ============================================================================
* Toggling at 2.3 GHz
* ============================================================================
alterparam ten=3.1n
alterparam flo2x=2.3e9
reset
tran 20p 14n 0 20p
meas tran c0 when v(lo2x_a)=$&half rise=20
meas tran c1 when v(lo2x_a)=$&half rise=24
meas tran l0 when v(lo0)=$&half    rise=1 td=$&c0
meas tran l1 when v(lo0)=$&half    rise=2 td=$&c0
let divide_2g3 = (l1 - l0) / ((c1 - c0) / 4)
meas tran w0 when v(lo0)=$&half    fall=1 td=$&l0
let duty_2g3_pct = (w0 - l0) / (l1 - l0) * 100
print divide_2g3 duty_2g3_pct
.endc
.end
