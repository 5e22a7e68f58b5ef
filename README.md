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
its search logic, calibrating itself at the typical corner. Every figure below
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

RESULTS_TABLE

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
