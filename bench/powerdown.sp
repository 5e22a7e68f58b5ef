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

* Every dynamic node of the LO generator, the comparator latches and the
* floating RF nodes start at mid-rail, the worst place for a node that the
* power-down should hold.
.ic v(xcore.xlo.q1)={vdd/2} v(xcore.xlo.q2)={vdd/2} v(xcore.xlo.q1_n)={vdd/2} v(xcore.xlo.q2_b)={vdd/2}
+ v(xcore.xlo.ff1_stage1)={vdd/2} v(xcore.xlo.ff1_stage2)={vdd/2}
+ v(xcore.xlo.ff2_stage1)={vdd/2} v(xcore.xlo.ff2_stage2)={vdd/2}
+ v(xcore.xlo.clk)={vdd/2} v(xcore.xlo.clk_b)={vdd/2}
+ v(xcore.x)={vdd/2} v(ioutp)={vdd/2} v(ioutn)={vdd/2} v(qoutp)={vdd/2} v(qoutn)={vdd/2}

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

* The current is read over the second microsecond of the run.
* KLU solves the same matrix as the default solver, about 30% faster here
.option trtol=20 klu

.control
save v(charge)
tran 50p 2u 0 50p
rusage all
meas tran charge_start find v(charge) at=1u
meas tran charge_end find v(charge) at=2u
let idd_ua = (charge_start - charge_end) * 1e-9 / 1e-6 * 1e6
print idd_ua
.endc

.end
