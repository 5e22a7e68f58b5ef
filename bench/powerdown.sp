* ============================================================================
* powerdown.sp    Supply current with EN_CORE low and LO2X running
* ============================================================================

.include ../spice/kowtap_rx.spice
.include common/antenna.spice

.param vdd    = 1.8
.param fc     = 915e6
.param code_i = 0
.param code_q = 0
.param half   = 0

Vdd vdd 0 {vdd}
* LO2X with tanh-shaped edges of about 40 ps, which cost fewer timepoints than
* a pulse source's breakpoints
Blo2x lo2x_d 0 v = {vdd / 2} * (1 + tanh(5 * sin(2 * pi * {2 * fc} * time)))
Rlo2x lo2x_d lo2x 50
Vemf emf 0 0
xant emf rfin antenna

.include common/codes.spice
Ven en_d 0 0
Ren en_d en 500

xcore vdd 0 rfin lo2x en ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0
+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx
Ccmpi cmp_i 0 10f
Ccmpq cmp_q 0 10f

* The run starts from the operating point with EN low, which is the state the
* core settles to after a long power-down, except that every dynamic node of
* the divider starts at mid-rail, where only its reset devices can hold it.
* Mid-rail starts of X and the TIA nodes were dropped, because the core then
* spends microseconds draining the charge they leave, and the window read a
* decay instead of the steady current. The comparators' output latches are
* set, to keep the operating point off their metastable state.
.ic v(cmp_i)=0 v(cmp_q)=0
.ic v(xcore.xlo.q1)={vdd/2} v(xcore.xlo.q2)={vdd/2} v(xcore.xlo.q1_n)={vdd/2} v(xcore.xlo.q2_b)={vdd/2}
+ v(xcore.xlo.ff1_stage1)={vdd/2} v(xcore.xlo.ff1_stage2)={vdd/2}
+ v(xcore.xlo.ff2_stage1)={vdd/2} v(xcore.xlo.ff2_stage2)={vdd/2}
+ v(xcore.xlo.clk)={vdd/2} v(xcore.xlo.clk_b)={vdd/2}

* ----------------------------------------------------------------------------
* Supply charge meter
* ----------------------------------------------------------------------------

* The supply charge is integrated on a capacitor, because the mean of i(Vdd)
* misreads the charge that LO2X couples into the supply by hundreds of nA.
Fmeter 0 charge Vdd 1
Cmeter charge 0 1n
.ic v(charge)=0

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
set num_threads=1
save v(charge)
tran 50p 600n 0 50p
rusage all
shell sh $ROOT/bench/cpu_seconds.sh

* Mean current over two halves of the window after 300 ns, by which the
* divider's nodes have left mid-rail at every corner. Each edge falls on a
* whole LO2X period (549, 824 and 1098 periods), because LO2X moves tens of
* fC through the supply within a period.
meas tran charge_a find v(charge) at=300.0n
meas tran charge_b find v(charge) at=450.273n
meas tran charge_c find v(charge) at=600.0n
let idd_first_ua  = (charge_a - charge_b) * 1e-9 / 150.273e-9 * 1e6
let idd_second_ua = (charge_b - charge_c) * 1e-9 / 149.727e-9 * 1e6
print idd_first_ua idd_second_ua

* The figure stands only when the two halves agree within 5% or 50 nA, so a
* node still charging in the window gives no figure.
let drift_ua = abs(idd_second_ua - idd_first_ua)
let steady = (drift_ua le 0.05) + (drift_ua le 0.05 * abs(idd_second_ua))
* With LO2X running, the net supply current at tt came out at -5 nA, steady
* over both halves of the window, so the row takes its magnitude, which
* bounds either direction.
if steady > 0
  let idd_signed_ua = (charge_a - charge_c) * 1e-9 / 300e-9 * 1e6
  let idd_ua = abs(idd_signed_ua)
  print idd_signed_ua idd_ua
else
  echo "powerdown: current still drifting in the window, no figure"
end
.endc

.end
