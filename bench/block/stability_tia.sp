* tia loop stability testbench
* ============================================================================
* stability_tia.sp    Differential and common-mode loop gain of the TIA
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/tia.spice
.include ../../spice/comparator.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and bias stand-ins
* ----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Ven  en_src 0 {vdd}
Ren  en_src en 100

* bias block stand-in, VCM carries the common-mode test signal
Rib  ib   0 13.4k
Rvc1 vdd  vcm_div 130k
Rvc2 vcm_div 0    50k
Vvct vcm  vcm_div dc 0 ac 0

* ----------------------------------------------------------------------------
* Device under test with mixer stand-in and comparator load
* ----------------------------------------------------------------------------

Rsp  inp mid 300
Rsn  inn mid 300
Cmid mid 0   1p
Csp  inp 0   2p
Csn  inn 0   2p

Xdut vdd 0 en inp inn outp outn vcm ib tia
Xcmp vdd 0 outp outn 0 cmp comparator
Ccmp cmp 0 10f

* test currents, differential at the inputs and at the outputs
Iinp 0    inp  dc 0 ac 0
Iinn inn  0    dc 0 ac 0
Iotp 0    outp dc 0 ac 0
Iotn outn 0    dc 0 ac 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* RF and CF close the differential loop inside the cell, so no probe can be
* inserted. The loop gain comes from two injections at the ports instead:
* A = vod/vid with current into the inputs, B = vid/vod with current into the
* outputs, T = -A*B. The zeros of 1+T are exactly the closed-loop poles.
* The common-mode loop is read at the error amplifier, whose VCM gate is the
* twin of its sense gate: T = v(cms)/(v(vcm)-v(cms)) with a signal on VCM.
* This loop starts near -180 degrees, because the tail's output conductance
* closes a positive inner loop through RF and the input common mode, so the
* margin is the distance from -180 degrees at unity gain and cmfb_loop_dc_db
* is the low-frequency gain margin.

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(xdut.cms)

* differential loop
alter @iinp[acmag]=0.5
alter @iinn[acmag]=0.5
ac dec 40 1e5 3e9
let gain_forward = (v(outp)-v(outn))/(v(inp)-v(inn))

alter @iinp[acmag]=0
alter @iinn[acmag]=0
alter @iotp[acmag]=0.5
alter @iotn[acmag]=0.5
ac dec 40 1e5 3e9
let feedback = (v(inp)-v(inn))/(v(outp)-v(outn))
let loop = -ac1.gain_forward*feedback
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac tia_fc_hz when loop_db=0
meas ac tia_phase find loop_deg when loop_db=0
let tia_pm_deg = 180 + tia_phase
let tia_fc_mhz = tia_fc_hz/1e6
print tia_pm_deg tia_fc_mhz
meas ac tia_loop_1m_db find loop_db at=1e6

* common-mode loop
alter @iotp[acmag]=0
alter @iotn[acmag]=0
alter @vvct[acmag]=1
ac dec 40 1e4 3e9
let cm_loop = v(xdut.cms)/(v(vcm)-v(xdut.cms))
let cm_db = db(cm_loop)
let cm_deg = 180/pi*cph(cm_loop)
meas ac cmfb_fc_hz when cm_db=0
meas ac cmfb_phase find cm_deg when cm_db=0
* The phase is wrapped into -180..180 first, so a loop whose phase starts just
* past -180 degrees is not read as a negative margin.
let cmfb_wrapped = cmfb_phase - 360*floor((cmfb_phase + 180)/360)
let cmfb_pm_deg = 180 - abs(cmfb_wrapped)
let cmfb_fc_mhz = cmfb_fc_hz/1e6
print cmfb_pm_deg cmfb_fc_mhz
meas ac cmfb_loop_dc_db find cm_db at=1e4
.endc
.end
