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

This stage of the IP is the whole core on transistors with its search logic,
running its calibration from power-down at the tt, ss and ff corners
(section 2). Every figure below comes from the schematic (hand-written SPICE
with estimated wire loads, no layout), simulated in ngspice 45 with the
SKY130 models.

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
(`signoff/kowtap.limits.toml`) as the sign-off run of `make test` on a clean
clone of commit e9db861 measured them on the schematic. Each figure is the
worst over the row's runs at that corner. Rows marked open stand in
`signoff/pending` with their reasons, and a stretch row is printed and gates
nothing. The gain figures are withdrawn, because the `gain` bench starts
its divider from the state that its supply-ramped operating point leaves,
which no enable leaves. The sign-off run passed the row from that state,
and the fault stands in `signoff/pending`.

The whole receiver runs its search from power-down at tt, ss and ff: DONE
rises 1579 ns after EN, the first strobe agrees in sign with the carrier
that the bench extracts after DONE, and the closed loop reaches 45.5, 39.2
and 41.9 dB at tt, ss and ff. The search moves each axis by 32, 20, 12, 8,
5, 3, 2, 1, 1 and 1 LSB against its comparator and ends with half an LSB,
so a decision that the other axis misled early is repaired later. The
search at tt is plotted in `doc/search_tt.png`, which
`doc/plots/search_plot.py` generated from the `system` run at tt of the same
sign-off run.

| Row | Figure | Limit | tt | ss | ff | Verdict |
|---|---|---|---|---|---|---|
| main_typ | closed-loop cancellation at 30 deg (dB) | >= 25, tt | 45.5 | | | met |
| main | closed-loop cancellation at 30 deg (dB) | >= 25 | 45.5 | 39.2 | 41.9 | met at tt, ss and ff, fails at ss, 1.71 V, 85 C |
| main_time | DONE after EN (ns) | <= 2000 | 1579.2 | 1579.2 | 1579.2 | met |
| cancel_p30 | cancellation at the model's code, 30 deg (dB) | >= 25 | 44.9 | 37.2 | 37.3 | met |
| cancel_p240 | cancellation at the model's code, 240 deg (dB) | >= 25 | 38.0 | 35.0 | 38.7 | met |
| search_time | model's search finished (ns) | <= 2000 | 1593.7 | 1593.7 | 1593.7 | met |
| cancel_mismatch_p30 | as cancel_p30, 5 mismatch samples at tt (dB) | >= 25 | 39.0 worst | | | met |
| cancel_mismatch_p240 | as cancel_p240, 5 mismatch samples at tt (dB) | >= 25 | 36.2 worst | | | met |
| cancel_stretch_p30 | as cancel_p30 (dB) | >= 35, tt | 44.9 | | | met (stretch) |
| cancel_stretch_p240 | as cancel_p240 (dB) | >= 35, tt | 38.0 | | | met (stretch) |
| gain | conversion gain, antenna EMF to I output (dB) | >= 24 | withdrawn | withdrawn | withdrawn | met in the sign-off run, figures withdrawn |
| nf | DSB NF at 1 MHz, .noise estimate (dB) | <= 9 | 6.13 | 6.51 | 6.06 | met |
| s11 | worst over 860 to 960 MHz (dB) | <= -8 | -18.3 | -15.2 | -21.4 | met |
| wakeup | EN to settled bias and outputs (ns) | <= 500 | 249.2 | 240.1 | 252.7 | met |
| power | active power at 915 MHz (mW) | <= 45, tt | 41.86 | | | met |
| pd_current | supply current with EN low (uA) | <= 2 | 0.005 | 0.040 | 0.253 | met |
| iip3 | in-band IIP3, BSIM4 caveat (dBm) | >= -10, tt | -32.2 | | | missed (stretch) |
| lnta_pm | LNTA loop phase margin at -40 / 85 C (deg) | >= 45 | 66.9 / 62.3 | 57.7 / 52.5 | 78.5 / 73.8 | met |
| tia_pm | TIA differential loop phase margin at -40 / 85 C (deg) | >= 45 | 100.1 / 94.3 | 103.8 / 99.8 | 93.7 / 86.5 | met |
| cmfb_pm | TIA common-mode loop phase margin at -40 / 85 C (deg) | >= 45 | 84.6 / 76.1 | 87.6 / 80.1 | 79.4 / 71.6 | met |
| bias_startup | end of supply ramp to bias within 2% (ns) | <= 500 | 0 | 0 | 0 | met |
| model_gain | model against transistors (dB) | <= 1 | not built | | | open |
| logic_bench, logic_reset | model bench failures, unknowns after reset | 0 | not built | | | open |
| flow_violations, flow_setup, flow_hold | stock flow of the logic | 0 | not built | | | open |

The corners are tt (1.80 V, 27 C), ss (1.71 V, -40 C, high resistors and
capacitors) and ff (1.89 V, 85 C, low resistors and capacitors). The noise
figure is an estimate from two .noise runs, because ngspice has no periodic
noise analysis. The IIP3 figure carries the caveat that BSIM4 gives a false
IM3 slope near zero drain-source voltage in the mixer switches. The block
benches at the crossed corners of the specification's ranges are in
`doc/crossed_corners.rst`, and the active power by block in `doc/power.rst`.

The specification's binding rows must hold over the whole supply range of
1.71 to 1.89 V and temperature range of -40 to 85 C, not only at the three
corners of the table. At ss, 1.71 V and 85 C the main cancellation fails
25 dB for a carrier along the RF-DAC's I axis, because the -20 dBm carrier
there spans 65.5 LSB, beyond the RF-DAC's full scale of 63.5 LSB (Kowtap
block benches, crossed corners, section 3). This stands in `signoff/pending`
under `crossed_corners`, with the block figures that fall outside their
targets at the other crossings.

Targets of the design that no locked row holds are still open and stand in
`signoff/pending`: the RF-DAC's step across code zero, its axes in the core
(77.6 degrees apart at ss), the carrier's span at ss for the 240 degree
carrier (56.8 LSB against 38 to 56) and the RF-DAC's capacitance at X.

The sign-off run costs 524.5 CPU-minutes and took 72 minutes on eight cores,
against the 250 CPU-minutes and 50 minutes that this stage allows and the
specification's aim of 150 and 30 (Kowtap design review of the plan,
section 3). `make test` prints the CPU table of each bench.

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
| `doc/` | the design review table, the operating points, the crossed corners, the active power by block, the plot of the search and the design failure notes |
