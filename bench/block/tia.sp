* tia block testbench
* ============================================================================
* tia.sp    Gain, noise, levels and overload recovery of the TIA
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../spice/tia.spice
.include ../../spice/comparator.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies and bias stand-ins
* ----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vddn vddn 0 {vdd}

Ven  en_src 0 {vdd}
Ren  en_src en 100

* bias block stand-in, VCM from a divider
* 53.5 kohm sinks 20, 15 and 24 uA at tt, ss and ff, near the bias block.
Rib  ib   0 13.4k
Rvc1 vdd  vcm 130k
Rvc2 vcm  0   50k
Cvc  vcm  0   1p

* ----------------------------------------------------------------------------
* Device under test, mixer stand-in at its inputs
* ----------------------------------------------------------------------------

* mixer stand-in, 300 ohm and 2 pF per input, no DC path
Rsp  inp mid 300
Rsn  inn mid 300
Cmid mid 0   1p
Csp  inp 0   2p
Csn  inn 0   2p

* differential input current, idle, then 0.7 mA overload, then -20 uA
Iinp 0   inp dc 0 ac 0.5 pwl(0 0 150n 0 151n 0.35m 450n 0.35m 451n -10u)
Iinn inn 0   dc 0 ac 0.5 pwl(0 0 150n 0 151n 0.35m 450n 0.35m 451n -10u)

Xdut vdd 0 en inp inn outp outn vcm ib tia

* strobe from the logic, 32 MHz, 100 ps edges, 100 ohm driver
Vstb stb_src 0 pulse(0 {vdd} 40n 100p 100p 15.5n 31.25n)
Rstb stb_src stb 100

* comparator load, logic input stand-in on its output
Xcmp vddc 0 outp outn stb cmp comparator
Ccmp cmp 0 10f

* ----------------------------------------------------------------------------
* Copy with its inputs held, for open-loop noise
* ----------------------------------------------------------------------------

Ribn ibn  0 13.4k
Rvn1 vddn vcmn 130k
Rvn2 vcmn 0    50k
Vhold hold 0 {vdd*50/180}
Vnd  inpn hold dc 0 ac 0
Xnoise vddn 0 en inpn hold outpn outnn vcmn ibn tia
Xcmpn vddc 0 outpn outnn 0 cmpn comparator

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1

* op-amp noise, inputs of the copy held
alter @vnd[acmag]=1
noise v(outpn,outnn) vnd dec 10 1e5 1e7
setplot noise1
let in_noise_nv = inoise_spectrum[10]*1e9
print in_noise_nv
setplot const
alter @vnd[acmag]=0

save v(inp) v(inn) v(outp) v(outn) v(cmp) v(mid) i(vdd)

* levels
op
let vcm_out_v = (v(outp)+v(outn))/2
let vcm_in_v = (v(inp)+v(inn))/2
print vcm_out_v vcm_in_v

* transimpedance, open-loop gain and input impedance
ac dec 20 1e5 1e9
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let aol = vod/vid
let omega = 2*pi*frequency
let itia = 0.5 - (v(inp)-v(mid))/300 - j(omega*2p)*v(inp)
let zin = v(inp)/itia
meas ac zt_ohm find vm(vod) at=1e6
set zt_small = "$&zt_ohm"
meas ac aol_db find vdb(aol) at=1e6
* gain-bandwidth from the gain at 1 MHz, on the -20 dB/decade slope
meas ac aol_mag find vm(aol) at=1e6
let gbw_mhz = aol_mag
print gbw_mhz
meas ac zin1m_ohm find vm(zin) at=1e6
meas ac zin915m_ohm find vm(zin) at=915e6
let yin_im = imag(1/zin)
meas ac yin915 find yin_im at=915e6
let cin915m_pf = yin915/(2*pi*915e6)*1e12
print cin915m_pf

* overload and recovery, comparator strobed throughout
tran 50p 650n 0 50p
let vod = v(outp)-v(outn)
meas tran idle avg i(vdd) from=50n to=150n
let idd_ma = -idle*1e3
print idd_ma
meas tran kick_max max vod from=50n to=150n
meas tran kick_min min vod from=50n to=150n
let kick_mv = max(kick_max, -kick_min)*1e3
print kick_mv
meas tran vod_over find vod at=440n
meas tran cmp_over find v(cmp) at=440n
meas tran vod_final avg vod from=600n to=650n
meas tran cmp_final find v(cmp) at=645n
let sign_ok = (vod_over gt 0.3)*(cmp_over gt 0.9)*(vod_final lt 0)*(cmp_final lt 0.9)
print sign_ok
let error = abs(vod - vod_final)
meas tran t_settle when error=0.01 fall=last
let recov_ns = (t_settle-451n)*1e9
print recov_ns
* a residual of 20 uA, about two search steps, against the small-signal gain,
* taken from the idle output so that the offset drops out
meas tran vod_zero avg vod from=100n to=150n
let residual_zt_ohm = -(vod_final - vod_zero)/20u
let residual_err_pct = (residual_zt_ohm/$zt_small - 1)*100
print residual_zt_ohm residual_err_pct
.endc
.end
