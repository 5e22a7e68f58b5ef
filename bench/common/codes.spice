* ============================================================================
* codes.spice    Static RF-DAC code, HALF, STROBE and EN_CORE sources
* ============================================================================

* The digital inputs of the core are driven through 500 ohm, the output
* resistance of a small logic cell, with the code signed from -63 to 63.

.param mag_i = {min(abs(code_i), 63)}
.param mag_q = {min(abs(code_q), 63)}

Vci6 ci6_d 0 {code_i < 0 ? vdd : 0}
Vci5 ci5_d 0 {vdd * (floor(mag_i / 32) - 2 * floor(mag_i / 64))}
Vci4 ci4_d 0 {vdd * (floor(mag_i / 16) - 2 * floor(mag_i / 32))}
Vci3 ci3_d 0 {vdd * (floor(mag_i / 8) - 2 * floor(mag_i / 16))}
Vci2 ci2_d 0 {vdd * (floor(mag_i / 4) - 2 * floor(mag_i / 8))}
Vci1 ci1_d 0 {vdd * (floor(mag_i / 2) - 2 * floor(mag_i / 4))}
Vci0 ci0_d 0 {vdd * (mag_i - 2 * floor(mag_i / 2))}
Vcq6 cq6_d 0 {code_q < 0 ? vdd : 0}
Vcq5 cq5_d 0 {vdd * (floor(mag_q / 32) - 2 * floor(mag_q / 64))}
Vcq4 cq4_d 0 {vdd * (floor(mag_q / 16) - 2 * floor(mag_q / 32))}
Vcq3 cq3_d 0 {vdd * (floor(mag_q / 8) - 2 * floor(mag_q / 16))}
Vcq2 cq2_d 0 {vdd * (floor(mag_q / 4) - 2 * floor(mag_q / 8))}
Vcq1 cq1_d 0 {vdd * (floor(mag_q / 2) - 2 * floor(mag_q / 4))}
Vcq0 cq0_d 0 {vdd * (mag_q - 2 * floor(mag_q / 2))}
Vhalf half_d 0 {vdd * half}
Vstrobe strobe_d 0 0

Rci6 ci6_d ci6 500
Rci5 ci5_d ci5 500
Rci4 ci4_d ci4 500
Rci3 ci3_d ci3 500
Rci2 ci2_d ci2 500
Rci1 ci1_d ci1 500
Rci0 ci0_d ci0 500
Rcq6 cq6_d cq6 500
Rcq5 cq5_d cq5 500
Rcq4 cq4_d cq4 500
Rcq3 cq3_d cq3 500
Rcq2 cq2_d cq2 500
Rcq1 cq1_d cq1 500
Rcq0 cq0_d cq0 500
Rhalf half_d half 500
Rstrobe strobe_d strobe 500
