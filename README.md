<!-- ========================================================================
     README.md    Kowtap UHF RFID receive front end
     ======================================================================== -->

# Kowtap

Kowtap is the receive front end of a microcontroller's on-chip UHF RFID reader
for 860 to 960 MHz, on SKY130 at 1.8 V. The reader's own carrier leaks into the
receiver at up to -20 dBm. A current-mode RF-DAC, clocked by the receive LO,
sinks and sources a signed I/Q current at the LNTA output and cancels the
carrier at baseband. The search logic finds the DAC code with a sign-sign
successive-approximation search on two StrongARM comparators, within 2 us of
every wake-up.

This is the first stage of the IP: the whole core as first-cut transistors with
its search logic. The closed loop does not calibrate yet (section 2), and the
cancellation is measured at the search model's code instead. Every figure below
comes from the schematic (hand-written SPICE with estimated wire loads, no
layout), simulated in ngspice 45 with the SKY130 models.

## 1. Block diagram

The antenna port, the bench match and the clock source belong to the testbench.

```
        testbench            | Kowtap core
 EMF --50R-- coil --+-- RFIN -+--> lnta --+-- X --||-- Y --> mixer --BBI+/- --> tia I --> IOUTP/N --> comparator I --> CMP_I
              Q=30  C         |           |      44 pF      4-path  --BBQ+/- --> tia Q --> QOUTP/N --> comparator Q --> CMP_Q
                              |  rfdac ---+                   ^
                              |    ^ LOD, LODB                | LO0 LO90 LO180 LO270 (25%)
 LO2X (2 fc, 50R) ------------+----+--------- lo_gen (gated buffer, TSPC divide-by-two, decoders, drivers)
 EN, CLK (32 MHz) ----------->|  kowtap_cal --> EN_CORE, CODE_I[6:0], CODE_Q[6:0], HALF, STROBE, DONE
                              |  bias (constant-gm, start-up, power-down) feeds lnta, tia, rfdac
```

## 2. Results

The table gives every row of the locked specification limits
(`signoff/kowtap.limits.toml`) as the sign-off run of `make test`
(`signoff run signoff/kowtap.toml`, commit 79f9ac3) measured it on the
schematic. Each figure is the worst over the row's runs at that corner. The
`wakeup`, `main_typ` and `main` rows read "no figure" under the output checks
added to those benches since, applied to the same transients.
Rows marked open stand in `signoff/pending` with their reasons; a stretch
row is printed and gates nothing.

The first cut does not yet calibrate itself. After EN rises, the TIAs wake
into a latched state with their outputs near ground at every corner, so the
`wakeup` bench prints no wake-up time, and in the `system` bench the
comparators see no carrier, the search runs to full scale and no
cancellation figure is printed. The benches that start from the operating
point with EN high (`cancel`, `gain`, `noise`, `s11`, `power`) see working
TIAs, and until the wake-up is mended the `cancel` rows are the measure of
the core's cancellation.

| Row | Figure | Limit | tt | ss | ff | Verdict |
|---|---|---|---|---|---|---|
| main_typ | closed-loop cancellation at 30 deg (dB) | >= 25, tt | no figure | | | open |
| main | closed-loop cancellation at 30 deg (dB) | >= 25 | no figure | no figure | no figure | open |
| main_time | DONE after EN (ns) | <= 2000 | 1579.2 | 1579.2 | 1579.2 | met |
| cancel_p30 | cancellation at the model's code, 30 deg (dB) | >= 25 | 38.5 | 11.6 | 31.7 | open |
| cancel_p240 | cancellation at the model's code, 240 deg (dB) | >= 25 | 28.2 | 31.7 | 24.9 | open |
| search_time | model's search finished (ns) | <= 2000 | 1593.7 | 1593.7 | 1593.7 | met |
| cancel_mismatch_p30 | as cancel_p30, 5 mismatch samples at tt (dB) | >= 25 | 4.2 worst | | | open |
| cancel_mismatch_p240 | as cancel_p240, 5 mismatch samples at tt (dB) | >= 25 | -0.8 worst | | | open |
| cancel_stretch_p30 | as cancel_p30 (dB) | >= 35, tt | 38.5 | | | met (stretch) |
| cancel_stretch_p240 | as cancel_p240 (dB) | >= 35, tt | 28.2 | | | missed (stretch) |
| gain | conversion gain, antenna EMF to I output (dB) | >= 24 | 32.18 | 32.26 | 30.72 | met |
| nf | DSB NF at 1 MHz, .noise estimate (dB) | <= 9 | 5.93 | 6.27 | 6.16 | met |
| s11 | worst over 860 to 960 MHz (dB) | <= -8 | -16.9 | -14.0 | -19.4 | met |
| wakeup | EN to settled bias and outputs (ns) | <= 500 | no figure | no figure | no figure | open |
| power | active power at 915 MHz (mW) | <= 45, tt | 44.09 | | | met |
| pd_current | supply current with EN low (uA) | <= 2 | 0.84 | 9.77 | 6.79 | open |
| iip3 | in-band IIP3, BSIM4 caveat (dBm) | >= -10, tt | -32.8 | | | missed (stretch) |
| lnta_pm | LNTA loop phase margin at -40 / 85 C (deg) | >= 45 | 66.7 / 62.3 | 57.6 / 52.4 | 78.3 / 74.0 | met |
| tia_pm | TIA differential loop phase margin at -40 / 85 C (deg) | >= 45 | 120.9 / 112.9 | 124.2 / 119.1 | 114.9 / 104.6 | met |
| cmfb_pm | TIA common-mode loop phase margin at -40 / 85 C (deg) | >= 45 | 84.0 / 74.6 | 86.8 / 79.8 | 78.7 / 66.9 | met |
| bias_startup | end of supply ramp to bias within 2% (ns) | <= 500 | 0 | 0 | 0 | met |
| model_gain | model against transistors (dB) | <= 1 | not built | | | open |
| logic_bench, logic_reset | model bench failures, unknowns after reset | 0 | not built | | | open |
| flow_violations, flow_setup, flow_hold | stock flow of the logic | 0 | not built | | | open |

The corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C, high resistors and
capacitors) and ff (1.89 V, 85 C, low resistors and capacitors). The noise
figure is an estimate from two .noise runs, because ngspice has no periodic
noise analysis. The IIP3 figure carries the caveat that BSIM4 gives a false
IM3 slope near zero drain-source voltage in the mixer switches.

The whole sign-off run costs about 570 CPU-minutes against the
architecture's budget of 150, and took 66 minutes on eight cores (Kowtap
design review of the plan, section 3).

## 3. Tools

The project needs `signoff`, the sign-off command installed on the design
machine (`signoff help`). It judges every row of the locked specification
limits in `signoff/kowtap.limits.toml` over the corners and mismatch samples.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which lists each unmet row with its figure and each part not built yet.

The other tools are ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 and
Verilator 5 for the logic, and Python 3 (standard library only) for the
command benches and the project's tests.
The kit is sky130A under `$PDK_ROOT`.

## 4. Getting started

```
make typ     # the whole core calibrating itself at tt (system bench)
make test    # builds the logic, runs the project's tests, then signoff run on each configuration
```

`make sim BENCH=cancel CORNER=ss TEMP=-40 CODE_I=-12 CODE_Q=7` runs one bench
at one corner. `make corners` is the whole sign-off run. `make layout`,
`make pex`, `make model`, `make cal` and `make datasheet` belong to later
stages and stop with a message.

## 5. Repository

The folders follow the design flow.

| Folder | Contents |
|---|---|
| `spice/` | one block a file (`lnta`, `mixer`, `lo_gen`, `tia`, `rfdac`, `bias`, `comparator`) and the top level `kowtap_rx.spice` |
| `bench/` | ngspice decks of the specification rows and the blocks, and the scripts of the command benches |
| `rtl/` | the search logic `kowtap_cal.sv` and its d_cosim wrapper |
| `model/` | the search model of the cancel bench |
| `signoff/` | the configuration, the copy of the locked limits and `pending` |
| `tests/` | the logic's worked cases and the tests of the measurement code |
| `doc/` | the design review table, the operating points and the design failure notes |
