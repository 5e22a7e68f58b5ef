* comparator block testbench
* ============================================================================
* comparator.sp    Decision time, offset and kickback of the comparator
* ============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include ../../spice/comparator.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* input common mode 0.5 V, dif is half the differential input
Vcm  cm 0 0.5
Vdif dif step 0
Vofs step 0 0
Ep   src_p cm dif 0 1
En   src_n cm dif 0 -1

* TIA output stand-in, 100 ohm and 0.2 pF per side
Rsp src_p inp 100
Rsn src_n inn 100
Csp inp 0 0.2p
Csn inn 0 0.2p

* strobe from the logic, 32 MHz, 100 ps edges, 100 ohm driver
Vclk clk_src 0 pulse(0 {vdd} 40n 100p 100p 15.5n 31.25n)
Rclk clk_src clk 100

Xdut vdd 0 inp inn clk out comparator

* logic input stand-in
Cout out 0 10f

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(out) v(dif) v(vdd) v(src_p) i(vdd)

* offset, ramp from -30 mV to +30 mV and the input at the first strobe that decides high
alter @vdif[pwl] = [ 0 -15m 4u 15m ]
tran 20p 4.05u 0 50p
let half = mean(v(vdd))/2
meas tran t_flip when v(out)=half rise=1 from=50n
meas tran t_strobe when v(clk)=half rise=last to=t_flip
meas tran v_flip find v(dif) at=t_strobe
let offset_mv = 2*v_flip*1e3
print offset_mv
let centre = v_flip - 0.117m
set centre = $&centre

* input capacitance in reset, differential drive
alter @vdif[pwl] = [ 0 0 1u 0 ]
alter @vdif[acmag]=1
ac lin 1 1e6 1e6
let cin_ff = imag((v(src_p)-v(inp))/100/v(inp))/(2*pi*1e6)*1e15
print cin_ff

* 1 mV steps around the trip point, less half a ramp step: -1 mV, +1 mV, -1 mV
alter @vdif[acmag]=0
alter vofs dc = $centre
alter @vdif[pwl] = [ 0 -0.5m 100n -0.5m 100.1n 0.5m 200n 0.5m 200.1n -0.5m ]
tran 20p 330n 0 50p

* decision time, first strobes after the steps at 100 and 200 ns
let half = mean(v(vdd))/2
meas tran t_clk1 when v(clk)=half rise=3
meas tran t_out1 when v(out)=half rise=1 from=t_clk1
meas tran t_clk2 when v(clk)=half rise=7
meas tran t_out2 when v(out)=half fall=1 from=t_clk2
let tdec_ns = max(t_out1-t_clk1, t_out2-t_clk2)*1e9
print tdec_ns

meas tran out_a find v(out) at=95n
meas tran out_b find v(out) at=190n
meas tran out_c find v(out) at=320n
let out_ok = (out_a lt half)*(out_b gt half)*(out_c lt half)
print out_ok

* supply current in reset, between strobes
meas tran idle avg i(vdd) from=188n to=195n
let idle_ua = -idle*1e6
print idle_ua

* kickback, worst excursion of an input around the 196 ns strobe
meas tran kick_p max v(inp) from=190n to=220n
meas tran kick_n min v(inp) from=190n to=220n
meas tran base_p find v(inp) at=190n
let kick_mv = max(kick_p-base_p, base_p-kick_n)*1e3
print kick_mv
.endc
.end
