* tia wake-up testbench
* ============================================================================
* tia_wake.sp    TIA wake-up from power-down with the real bias block
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/bias.spice
.include ../../spice/tia.spice
.include ../../spice/comparator.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
* each block on its own ammeter
Vsi   vdd   vddi  0
Vsq   vdd   vddq  0
Vsb   vdd   vddb  0
Vsc   vdd   vddc  0

* EN from the search logic, low for the power-down, then a 100 ps edge
Ven   en_src 0    pwl(0 0 100n 0 100.1n {vdd})
Ren   en_src en   500

* ----------------------------------------------------------------------------
* Bias block and its other loads
* ----------------------------------------------------------------------------

Xbias vddb  0     en ib_lnta ib_i ib_q ib_dac vcm bias

* LNTA replica diode with its decoupling, RF-DAC reference diode
Xlr   ib_lnta ib_lnta 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlc   ib_lnta 0   sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xdr   ib_dac ib_dac 0 0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top-level wire estimates
Cw_ibl ib_lnta 0  60f
Cw_ibi ib_i   0   60f
Cw_ibq ib_q   0   60f
Cw_ibd ib_dac 0   60f
Cw_vcm vcm    0   80f

* ----------------------------------------------------------------------------
* Mixer stand-in
* ----------------------------------------------------------------------------

* The LNTA holds X at mid-rail through about 40 ohm. The coupling capacitor is
* the mixer's own, four 11 pF MIM with 10% bottom plate on Y. Each switch is
* its switched source impedance, 300 ohm, with its junction and overlap
* capacitances (about 50 fF a side). Y therefore charges through the TIA
* inputs during the wake, as in the core.
Vx    x_src 0     {vdd/2}
Rx    x_src x     40
Cw_x  x     0     60f
Xcc1  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Xcc2  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Xcc3  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Xcc4  x     y     sky130_fd_pr__cap_mim_m3_1 w=74 l=74
Cyb   y     0     4.4p
Cys   y     0     0.2p

Rip   y     bbip  300
Rin   y     bbin  300
Rqp   y     bbqp  300
Rqn   y     bbqn  300
Cip   bbip  0     75f
Cin   bbin  0     75f
Cqp   bbqp  0     75f
Cqn   bbqn  0     75f

* ----------------------------------------------------------------------------
* Devices under test and their comparators
* ----------------------------------------------------------------------------

Xtiai vddi  0     en bbip bbin ioutp ioutn vcm ib_i tia
Xtiaq vddq  0     en bbqp bbqn qoutp qoutn vcm ib_q tia

Cw_ip ioutp 0     35f
Cw_in ioutn 0     35f
Cw_qp qoutp 0     35f
Cw_qn qoutn 0     35f

* STROBE stays low, as the search logic holds it until its first step
Vstb  stb   0     0
Xcmpi vddc  0     ioutp ioutn stb cmp_i comparator
Xcmpq vddc  0     qoutp qoutn stb cmp_q comparator
Ccmpi cmp_i 0     10f
Ccmpq cmp_q 0     10f
* The comparators' output latches start from a defined state, as the operating
* point would otherwise leave them metastable.
.nodeset v(xcmpi.out)=0 v(xcmpi.qb)={vdd} v(xcmpq.out)=0 v(xcmpq.qb)={vdd}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Every line is judged against its own mean over the last 100 ns of a 2 us
* run, which must agree with its mean 500 ns earlier within a quarter of its
* band. A bias line settles at the last time it lies outside 2% of that value,
* an output or input at the last time it lies outside 10 mV.

.control
set num_threads=1
let ten = 100.05e-9
let tstop = 2e-6

save v(en) v(ib_i) v(vcm) i(vsi)
+ v(xtiai.nbias) v(xtiai.nbias_ref) v(xtiai.tail) v(xtiai.ctl)
+ v(xtiai.cmd_s) v(xtiai.cmd_r) v(xtiai.cmtail) v(xtiai.clamp_bias)
+ v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(bbip) v(bbin) v(bbqp) v(bbqn)
tran 0.2n 2u 0 0.5n
rusage all

let from = tstop - 100e-9
let early_from = tstop - 600e-9
let early_to = tstop - 500e-9

* power-down and active supply current of one TIA
meas tran idd_off avg i(vsi) from=50n to=95n
meas tran idd_on  avg i(vsi) from=$&from to=$&tstop
let pd_current_ua = idd_off*1e6
let active_ma = idd_on*1e3
print pd_current_ua active_ma

let ib = v(ib_i)
let nbias = v(xtiai.nbias)
let nbias_ref = v(xtiai.nbias_ref)
let tail = v(xtiai.tail)
let ctl = v(xtiai.ctl)
let cmd_s = v(xtiai.cmd_s)
let cmd_r = v(xtiai.cmd_r)
let cmtail = v(xtiai.cmtail)
let clamp_bias = v(xtiai.clamp_bias)
let vod_i = v(ioutp) - v(ioutn)
let voc_i = (v(ioutp) + v(ioutn))/2
let vod_q = v(qoutp) - v(qoutn)
let voc_q = (v(qoutp) + v(qoutn))/2
let vic_i = (v(bbip) + v(bbin))/2
let vic_q = (v(bbqp) + v(bbqn))/2

let flat = 1
let wake_bias_s = ten
foreach name ib nbias nbias_ref tail ctl cmd_s cmd_r cmtail clamp_bias
  meas tran final avg $name from=$&from to=$&tstop
  meas tran early avg $name from=$&early_from to=$&early_to
  let band = 0.02 * abs(final)
  if abs(final - early) gt band/4
    let flat = 0
    echo "note: $name still moves at the end of the run"
  end
  let outside = abs($name - final) gt band
  let last = vecmax(time * outside)
  if last < ten
    let last = ten
  end
  let settle_ns = (last - ten) * 1e9
  echo "settle_ns_$name = $&settle_ns"
  if last > wake_bias_s
    let wake_bias_s = last
  end
end

let wake_out_s = ten
let wake_in_s = ten
foreach name vod_i voc_i vod_q voc_q
  meas tran final avg $name from=$&from to=$&tstop
  meas tran early avg $name from=$&early_from to=$&early_to
  if abs(final - early) gt 2.5e-3
    let flat = 0
    echo "note: $name still moves at the end of the run"
  end
  let outside = abs($name - final) gt 0.01
  let last = vecmax(time * outside)
  if last < ten
    let last = ten
  end
  let settle_ns = (last - ten) * 1e9
  echo "settle_ns_$name = $&settle_ns"
  if last > wake_out_s
    let wake_out_s = last
  end
end

* the inputs, judged apart from the outputs
foreach name vic_i vic_q
  meas tran final avg $name from=$&from to=$&tstop
  meas tran early avg $name from=$&early_from to=$&early_to
  if abs(final - early) gt 2.5e-3
    let flat = 0
    echo "note: $name still moves at the end of the run"
  end
  let outside = abs($name - final) gt 0.01
  let last = vecmax(time * outside)
  if last > wake_in_s
    let wake_in_s = last
  end
end

* An output that settles far from VCM has woken into a latched state, so its
* settling time is no wake-up time.
meas tran vcm_final avg v(vcm) from=$&from to=$&tstop
meas tran voc_final avg voc_i from=$&from to=$&tstop
let voc_from_vcm_mv = (voc_final - vcm_final) * 1e3
print voc_from_vcm_mv
if abs(voc_from_vcm_mv) gt 100
  let flat = 0
  echo "note: the outputs settle more than 100 mV from VCM"
end

if flat gt 0.5
  let wake_bias_ns = (wake_bias_s - ten) * 1e9
  let wake_out_ns = (wake_out_s - ten) * 1e9
  let wake_in_ns = (wake_in_s - ten) * 1e9
  print wake_bias_ns wake_out_ns wake_in_ns
else
  echo "note: no wake-up time is printed"
end
.endc

.end
