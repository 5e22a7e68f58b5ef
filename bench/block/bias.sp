* ============================================================================
* bias.sp    bias outputs, wake-up settling and off current
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/bias.spice
.include ../../spice/lnta.spice
.include ../common/antenna.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Vsb   vdd   vddb  0
Vsl   vdd   vddl  0

* EN stays low for 200 ns, then rises with a 100 ps edge
Ven   en_s  0     pwl(0 0 200n 0 200.1n {vdd})
Ren   en_s  en    100

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------

Xbia  vddb  0     en ibl ti tq dac vcm bias

* the LNTA is the real IB_LNTA load
Vml   ibl   ib    0
Vemf  emf   0     0
Xant  emf   rfin  antenna
Xlna  vddl  0     en rfin x ib lnta
Cmx   x     m     40p
Rmx   m     0     25
Cdac  x     0     0.4p

* top-level wire estimates
Cw_x  x     0     60f
Cw_l  ib    0     60f
Cw_i  ti    0     60f
Cw_q  tq    0     60f
Cw_d  dac   0     60f
Cw_v  vcm   0     80f

* TIA reference diodes, with the gates that hang on each TIA's IB line
Vmi   ti1   ti    0
Xti   ti1   ti1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xgi   vdd   ti1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1296 l=1 nf=270 ad=187.9 as=189.3 pd=1374 ps=1384
Vmq   tq1   tq    0
Xtq   tq1   tq1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=38.4 l=1 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
Xgq   vdd   tq1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1296 l=1 nf=270 ad=187.9 as=189.3 pd=1374 ps=1384

* RF-DAC reference diode and the source gates of its two sink arrays
Vmd   dac   dac1  0
Xdd   dac1  dac1  0     0    sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
Xgd   0     dac1  0     0    sky130_fd_pr__nfet_01v8 w=660 l=2 nf=132 ad=95.7 as=97.15 pd=698.3 ps=708.9

* common-mode loop gates of both TIAs
Cvc   vcm   0     0.35p

.control
set num_threads=1

* Output currents are read through 0 V sources, which drift by a few percent
* for hundreds of ns at the default reltol.
option reltol=1e-5

save i(vsb) i(vsl) i(vml) i(vmi) i(vmq) i(vmd) v(vcm) v(x) v(xlna.gn) v(xbia.dac_gate)
tran 0.1n 800n 0 0.5n

* ----------------------------------------------------------------------------
* Off current
* ----------------------------------------------------------------------------

meas tran ioff_b  avg i(vsb) from=100n to=200n
meas tran ioff_l  avg i(vsl) from=100n to=200n
let idd_off_na  = ioff_b*1e9
let lnta_off_na = ioff_l*1e9
print idd_off_na lnta_off_na

* ----------------------------------------------------------------------------
* Settled outputs
* ----------------------------------------------------------------------------

meas tran il   avg i(vml) from=700n to=800n
meas tran iti  avg i(vmi) from=700n to=800n
meas tran itq  avg i(vmq) from=700n to=800n
meas tran id   avg i(vmd) from=700n to=800n
meas tran vcm_v avg v(vcm) from=700n to=800n
meas tran xf   avg v(x)   from=700n to=800n
meas tran ion  avg i(vsb) from=700n to=800n
let ib_lnta_ua = il*1e6
let ib_tiai_ua = iti*1e6
let ib_tiaq_ua = itq*1e6
let ib_dac_ua  = id*1e6
let idd_ua     = ion*1e6
print ib_lnta_ua ib_tiai_ua ib_tiaq_ua ib_dac_ua vcm_v idd_ua

* ----------------------------------------------------------------------------
* Settling from EN
* ----------------------------------------------------------------------------

* last time each output leaves its 2% band, from the EN edge
let el = abs(i(vml)/il - 1)
let ei = abs(i(vmi)/iti - 1)
let eq = abs(i(vmq)/itq - 1)
let ed = abs(i(vmd)/id - 1)
let ev = abs(v(vcm)/vcm_v - 1)
meas tran tl when el=0.02 cross=last
meas tran ti when ei=0.02 cross=last
meas tran tq when eq=0.02 cross=last
meas tran td when ed=0.02 cross=last
meas tran tv when ev=0.02 cross=last
let settle_lnta_ns = (tl - 200.05n)*1e9
let settle_tiai_ns = (ti - 200.05n)*1e9
let settle_tiaq_ns = (tq - 200.05n)*1e9
let settle_dac_ns  = (td - 200.05n)*1e9
let settle_vcm_ns  = (tv - 200.05n)*1e9
print settle_lnta_ns settle_tiai_ns settle_tiaq_ns settle_dac_ns settle_vcm_ns
let settle_ns = max(max(max(settle_lnta_ns, settle_tiai_ns), max(settle_tiaq_ns, settle_dac_ns)), settle_vcm_ns)
print settle_ns

* ----------------------------------------------------------------------------
* LNTA wake-up
* ----------------------------------------------------------------------------

* NMOS gate within 2%, X within 10 mV, and the overshoot of X
meas tran gnf  avg v(xlna.gn) from=700n to=800n
let eg = abs(v(xlna.gn)/gnf - 1)
meas tran tg when eg=0.02 cross=last
let gn_settle_ns = (tg - 200.05n)*1e9

let ex = abs(v(x) - xf)
meas tran tx when ex=0.01 cross=last
let x_settle_ns = (tx - 200.05n)*1e9
* X may float high while off, so the peak is taken after it first rises through its level
meas tran tr when v(x)=xf rise=1
meas tran xpk max v(x) from=tr to=800n
let x_overshoot_mv = (xpk - xf)*1e3
print gn_settle_ns x_settle_ns x_overshoot_mv

meas tran dac_gate_v avg v(xbia.dac_gate) from=700n to=800n
.endc

.end
