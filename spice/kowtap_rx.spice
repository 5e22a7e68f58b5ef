* ============================================================================
* kowtap_rx.spice    Kowtap receive core, top level
* ============================================================================

.subckt kowtap_rx VDD VSS RFIN LO2X EN_CORE
+ CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0
+ CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0
+ HALF STROBE IOUTP IOUTN QOUTP QOUTN CMP_I CMP_Q

* ----------------------------------------------------------------------------
* Bias and LO
* ----------------------------------------------------------------------------

xbias VDD VSS EN_CORE ib_lnta ib_tiai ib_tiaq ib_dac vcm bias
xlo VDD VSS EN_CORE LO2X lo0 lo90 lo180 lo270 lod0 lod90 lod180 lod270
+ lodb0 lodb90 lodb180 lodb270 lo_gen

* ----------------------------------------------------------------------------
* RF path
* ----------------------------------------------------------------------------

xlnta VDD VSS EN_CORE RFIN x ib_lnta lnta
xdac VDD VSS EN_CORE x ib_dac
+ CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0
+ CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0 HALF
+ lod0 lod90 lod180 lod270 lodb0 lodb90 lodb180 lodb270 rfdac
xmix VSS x bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 mixer

* ----------------------------------------------------------------------------
* Baseband
* ----------------------------------------------------------------------------

xtiai VDD VSS EN_CORE bbip bbin IOUTP IOUTN vcm ib_tiai tia
xtiaq VDD VSS EN_CORE bbqp bbqn QOUTP QOUTN vcm ib_tiaq tia
xcmpi VDD VSS IOUTP IOUTN STROBE CMP_I comparator
xcmpq VDD VSS QOUTP QOUTN STROBE CMP_Q comparator

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* X runs from the LNTA past the DAC arrays to the mixer capacitor, 300 um
Cw_x      x      VSS 60f
* baseband nets, 150 um each from the mixer to the TIAs
Cw_bbip   bbip   VSS 25f
Cw_bbin   bbin   VSS 25f
Cw_bbqp   bbqp   VSS 25f
Cw_bbqn   bbqn   VSS 25f
* LO phases, 200 um from the generator to the mixer
Cw_lo0    lo0    VSS 35f
Cw_lo90   lo90   VSS 35f
Cw_lo180  lo180  VSS 35f
Cw_lo270  lo270  VSS 35f
* DAC windows, 150 um from the generator to the arrays
Cw_lod0   lod0   VSS 25f
Cw_lod90  lod90  VSS 25f
Cw_lod180 lod180 VSS 25f
Cw_lod270 lod270 VSS 25f
Cw_lodb0   lodb0   VSS 25f
Cw_lodb90  lodb90  VSS 25f
Cw_lodb180 lodb180 VSS 25f
Cw_lodb270 lodb270 VSS 25f
* TIA outputs, 200 um to the comparators and the pins
Cw_ioutp  IOUTP  VSS 35f
Cw_ioutn  IOUTN  VSS 35f
Cw_qoutp  QOUTP  VSS 35f
Cw_qoutn  QOUTN  VSS 35f
* bias lines, 400 um across the core
Cw_ibl    ib_lnta VSS 60f
Cw_ibti   ib_tiai VSS 60f
Cw_ibtq   ib_tiaq VSS 60f
Cw_ibd    ib_dac  VSS 60f
Cw_vcm    vcm     VSS 80f
.ends kowtap_rx
