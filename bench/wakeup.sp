* ============================================================================
* wakeup.sp    Enable to settled bias and TIA outputs, LO running
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice

.param vdd    = 1.8
.param fc     = 915e6
.param ten    = 20n
.param tstop  = 720n
.param code_i = 0
.param code_q = 0
.param half   = 0
.csparam fc = {fc}
.csparam ten = {ten}
.csparam tstop = {tstop}

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50
Vemf emf 0 0
xant emf rfin antenna

.include common/codes.spice
Ven en_d 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
Ren en_d en 500

xcore vdd 0 rfin lo2x en ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx
Ccmpi cmp_i 0 10f
Ccmpq cmp_q 0 10f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* The bias is read as the current of each block's bias diode and as VCM. Each
* signal settles at the last time it lies outside its band (2% of the final
* value for the bias, 10 mV for the TIA outputs); the final value is its mean
* over the last 64 LO cycles.
* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xcore.vcm)
+ @m.xcore.xlnta.xmr.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xdac.xref.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xtiai.xbd.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xtiaq.xbd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20p $&tstop 0 20p
rusage all

let to = tstop
let from = to - 64 / fc
let bias_lnta = @m.xcore.xlnta.xmr.msky130_fd_pr__nfet_01v8[id]
let bias_dac = @m.xcore.xdac.xref.msky130_fd_pr__nfet_01v8[id]
let bias_tiai = @m.xcore.xtiai.xbd.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_tiaq = @m.xcore.xtiaq.xbd.msky130_fd_pr__pfet_01v8_lvt[id]
let bias_vcm = v(xcore.vcm)
let out_ip = v(ioutp)
let out_in = v(ioutn)
let out_qp = v(qoutp)
let out_qn = v(qoutn)

let wake_s = 0
foreach name bias_lnta bias_dac bias_tiai bias_tiaq bias_vcm
  meas tran final avg $name from=$&from to=$&to
  let outside = abs($name - final) gt 0.02 * abs(final)
  let last = vecmax(time * outside)
  let settle_ns = (last - ten) * 1e9
  echo "settle_$name = $&settle_ns"
  if last > wake_s
    let wake_s = last
  end
end
* A TIA output that settles far from VCM has not woken into its operating
* point, so its settling time is no wake-up time
meas tran vcm_final avg bias_vcm from=$&from to=$&to
let outputs_ok = 1
foreach name out_ip out_in out_qp out_qn
  meas tran final avg $name from=$&from to=$&to
  let outside = abs($name - final) gt 0.01
  let last = vecmax(time * outside)
  let settle_ns = (last - ten) * 1e9
  let offset_mv = (final - vcm_final) * 1e3
  echo "settle_$name = $&settle_ns"
  echo "from_vcm_$name = $&offset_mv"
  if abs(final - vcm_final) gt 0.15
    let outputs_ok = 0
  end
  if last > wake_s
    let wake_s = last
  end
end
let wake_ns = (wake_s - ten) * 1e9
if outputs_ok gt 0.5
  print wake_ns
else
  echo "note: a TIA output settles more than 150 mV from VCM, so the core has not woken into its operating point and no wake-up time is printed"
end
.endc

.end
