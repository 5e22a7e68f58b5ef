* lnta wake-up testbench
* ============================================================================
* lnta_wake.sp    LNTA wake-up from power-down with the real bias block
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/lnta.spice
.include ../../spice/bias.spice
.include ../common/antenna.spice

.param vdd=1.8
.csparam vdd = {vdd}

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Vsl   vdd   vddl  0
Vsb   vdd   vddb  0

* EN from the search logic, low for 200 ns, then a 100 ps edge
Ven   en_s  0     pwl(0 0 200n 0 200.1n {vdd})
Ren   en_s  en    500

* ----------------------------------------------------------------------------
* Bias block and its other loads
* ----------------------------------------------------------------------------

Xbia  vddb  0     en ib ib_i ib_q ib_dac vcm bias

* TIA reference diodes, with the gates that hang on each TIA's IB line
Xti   ib_i  ib_i  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xgi   vdd   ib_i  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1296 l=1 nf=270 ad=187.9 as=189.3 pd=1374 ps=1384
Xtq   ib_q  ib_q  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xgq   vdd   ib_q  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1296 l=1 nf=270 ad=187.9 as=189.3 pd=1374 ps=1384

* RF-DAC reference diode and the source gates of its two sink arrays
Xdd   ib_dac ib_dac 0   0    sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
Xgd   0     ib_dac 0    0    sky130_fd_pr__nfet_01v8 w=660 l=2 nf=132 ad=95.7 as=97.15 pd=698.3 ps=708.9

* common-mode loop gates of both TIAs
Cvc   vcm   0     0.35p

* top-level wire estimates
Cw_l  ib    0     60f
Cw_i  ib_i  0     60f
Cw_q  ib_q  0     60f
Cw_d  ib_dac 0    60f
Cw_v  vcm   0     80f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Vemf  emf   0     0
Xant  emf   rfin  antenna
Xlna  vddl  0     en rfin x ib lnta

* RF-DAC steering switches and their summing nodes, and the X wire
Cdac  x     0     0.4p
Cw_x  x     0     60f

* RF-DAC dump node, which follows X through 300 ohm
Xrdx  dump  x     0     sky130_fd_pr__res_high_po w=5.73 l=3.91
Xcd1  dump  0     sky130_fd_pr__cap_mim_m3_1 w=55 l=55
Xcd2  dump  0     sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* ----------------------------------------------------------------------------
* Mixer and TIA inputs
* ----------------------------------------------------------------------------

* the mixer's coupling capacitor, four 11 pF MIM with 10% bottom plate on Y
Xcc1  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Xcc2  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Xcc3  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Xcc4  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Cyb   y     0     4.4p

* With the LO running, Y meets each TIA input through a 10 ohm switch for a
* quarter of every cycle, which averages to 40 ohm per input.
Rip   y     bbip  40
Rin   y     bbin  40
Rqp   y     bbqp  40
Rqn   y     bbqn  40
Cw_ip bbip  0     25f
Cw_in bbin  0     25f
Cw_qp bbqp  0     25f
Cw_qn bbqn  0     25f

* Each TIA holds its inputs during its own wake on a 150 ohm divider at the
* VCM ratio, through a 50 ohm switch per input. The common-mode capacitance
* of an input, 11 pF, is the TIA's own at 10 to 100 MHz.
Vhold hold  0     {vdd*5/18}
Rhi   hold  cm_i  150
Rhq   hold  cm_q  150
Rsip  cm_i  bbip  50
Rsin  cm_i  bbin  50
Rsqp  cm_q  bbqp  50
Rsqn  cm_q  bbqn  50
Cip   bbip  0     11p
Cin   bbin  0     11p
Cqp   bbqp  0     11p
Cqn   bbqn  0     11p

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* X is judged against its mean over the last 100 ns of the run, which must
* agree with its mean 200 ns earlier within a quarter of the band. X settles
* at the last time it lies outside 2% of that mean.

.control
set num_threads=1
let ten = 200.05e-9
let tstop = 800e-9

save v(x) v(en) i(vsl) v(xlna.diode) v(xlna.wake)
tran 0.1n 800n 0 0.5n
rusage all

let from = tstop - 100e-9
let early_from = tstop - 300e-9
let early_to = tstop - 200e-9

* power-down current of the LNTA, then its supply current awake
meas tran ioff avg i(vsl) from=100n to=195n
meas tran ion  avg i(vsl) from=$&from to=$&tstop
let lnta_off_na = ioff*1e9
let idd_ma = ion*1e3
print lnta_off_na idd_ma

* mean supply current over the first 150 ns of the wake
let wake_to = ten + 150e-9
meas tran iwake avg i(vsl) from=$&ten to=$&wake_to
let wake_ma = iwake*1e3
print wake_ma

* the two wake-up phases as the LNTA times them
let half = vdd/2
meas tran t_diode when v(xlna.diode)=$&half fall=1
meas tran t_wake  when v(xlna.wake)=$&half fall=1
let diode_end_ns = (t_diode - ten)*1e9
let wake_end_ns = (t_wake - ten)*1e9
print diode_end_ns wake_end_ns

* X at the end of the wake, before the loop returns to it
let trim_from = t_wake - 6e-9
let trim_to = t_wake - 1e-9
meas tran x_wake avg v(x) from=$&trim_from to=$&trim_to

meas tran x_final avg v(x) from=$&from to=$&tstop
meas tran x_early avg v(x) from=$&early_from to=$&early_to
let band = 0.02*x_final
let after = time gt ten
let outside = abs(v(x) - x_final) gt band
let last = vecmax(time * outside * after)
if last < ten
  let last = ten
end
let x_settle_ns = (last - ten)*1e9

* largest excursion of X once the pair has its bias, from the end of the
* diode phase on
let biased = time gt t_diode
let x_dev_mv = vecmax(abs(v(x) - x_final)*biased)*1e3

if abs(x_final - x_early) gt band/4
  echo "note: X still moves at the end of the run, so no settling time is printed"
  print x_final
else
  let x_trim_mv = (x_wake - x_final)*1e3
  print x_final x_settle_ns x_dev_mv x_trim_mv
end
.endc

.end
