# ============================================================================
# segments.py    Core transients in segments of leakage and code
# ============================================================================

"""One transient of the core in which the leakage and the RF-DAC code change
segment by segment, with the mean baseband vector of each segment.

The core starts from its operating point with EN_CORE high and the divider
held in its reset state, and LO2X starts at t = 0. Each segment lets the
baseband settle and then averages the differential I and Q outputs over 32
LO cycles at its end. A ramp segment instead forces the differential TIA
outputs through 10 ohm along a slow ramp through zero while the comparators
are strobed, and gives each comparator's threshold at its input.
"""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
FC = 915e6
FIRST_NS = 200.0
SEGMENT_NS = 105.0
MARGIN_NS = 10.0
# a whole number of LO cycles rejects every LO harmonic, so 32 serve as 64 would
WINDOW_NS = 32 / FC * 1e9
DRIVE_OHM = 500
EDGE_PS = 100
# ramp segment: the differential outputs forced from -20 to +20 mV through
# 10 ohm, which the TIA's output stage can move by a few mV at most; the
# comparators are strobed every 4 ns and the actual inputs are read
RAMP_NS = 110.0
RAMP_VOLTS = 0.020
FORCE_SIEMENS = 0.1
STROBE_NS = 4.0
DECISION_NS = 3.0
TIMEOUT_S = 3 * 3600


class SimulationError(Exception):
    """ngspice failed or printed no figure."""


@dataclasses.dataclass
class Segment:
    name: str
    dbm: float
    phase: float
    level_i: float
    level_q: float
    ramp: bool = False


def emf_amplitude(dbm):
    """Peak EMF of a 50 ohm source that delivers dbm into a matched load."""
    return math.sqrt(8 * 50 * 10 ** (dbm / 10) / 1000)


def boundaries(chosen):
    """Start and end of each segment in ns."""
    spans, start = [], 0.0
    for index, segment in enumerate(chosen):
        length = RAMP_NS if segment.ramp else FIRST_NS if index == 0 else SEGMENT_NS
        spans.append((start, start + length))
        start += length
    return spans


def windows(chosen):
    """Averaging window of each segment in ns, at its end; None for a ramp."""
    return [None if segment.ramp else (end - MARGIN_NS - WINDOW_NS, end - MARGIN_NS)
            for segment, (_, end) in zip(chosen, boundaries(chosen))]


def strobe_times(start, end):
    """Rising strobe edges of a ramp segment in ns, clear of its two ends."""
    times, edge = [], start + 12.0
    while edge + DECISION_NS <= end - 4.0:
        times.append(edge)
        edge += STROBE_NS
    return times


def ramp_pwl(chosen, spans):
    """Forced differential output: -RAMP_VOLTS to +RAMP_VOLTS across each ramp segment."""
    points = ["0 0"]
    for segment, (start, end) in zip(chosen, spans):
        if segment.ramp:
            points += [f"{start + 2}n 0", f"{start + 2.1}n {-RAMP_VOLTS}",
                       f"{start + 8}n {-RAMP_VOLTS}", f"{end - 4}n {RAMP_VOLTS}", f"{end - 3.9}n 0"]
    return "pwl(" + " ".join(points) + ")"


def force_pwl(chosen, spans):
    """1 while a ramp segment forces the outputs, else 0."""
    points = ["0 0"]
    for segment, (start, end) in zip(chosen, spans):
        if segment.ramp:
            points += [f"{start + 2}n 0", f"{start + 2.1}n 1", f"{end - 2}n 1", f"{end - 1.9}n 0"]
    return "pwl(" + " ".join(points) + ")"


def strobe_pwl(chosen, spans):
    points = ["0 0"]
    for segment, (start, end) in zip(chosen, spans):
        if segment.ramp:
            for edge in strobe_times(start, end):
                high = edge + STROBE_NS / 2
                points += [f"{edge:.3f}n 0", f"{edge + EDGE_PS / 1000:.3f}n {{vdd}}",
                           f"{high:.3f}n {{vdd}}", f"{high + EDGE_PS / 1000:.3f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def codes_of(chosen):
    """Per segment: the 7-bit I code, Q code and HALF."""
    found = []
    for segment in chosen:
        code_i, half_i = measure.code_of(segment.level_i)
        code_q, half_q = measure.code_of(segment.level_q)
        if half_i != half_q:
            raise measure.MeasureError(f"segment {segment.name} mixes whole and half levels, and HALF is shared")
        found.append((code_i, code_q, half_i))
    return found


def pwl(values, spans, vdd_name="vdd"):
    """PWL of 0/1 values per segment, with 100 ps edges at the segment starts."""
    points = [f"0 {{{values[0]}*{vdd_name}}}"]
    for value, previous, (start, _) in zip(values[1:], values, spans[1:]):
        if value != previous:
            points.append(f"{start}n {{{previous}*{vdd_name}}}")
            points.append(f"{start + EDGE_PS / 1000}n {{{value}*{vdd_name}}}")
    return "pwl(" + " ".join(points) + ")"


def emf_expression(chosen, spans):
    terms = []
    for segment, (start, end) in zip(chosen, spans):
        if segment.phase is None or segment.dbm is None:
            continue
        amplitude = emf_amplitude(segment.dbm)
        terms.append(f"{amplitude:.6e}*sin(2*pi*{FC:g}*time+{math.radians(segment.phase):.6f})"
                     f"*u(time-{start}n)*u({end}n-time)")
    return " + ".join(terms) or "0"


def deck(chosen, title):
    spans = boundaries(chosen)
    codes = codes_of(chosen)
    lines = [
        f"* {title}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "spice/kowtap_rx.spice"}"',
        f'.include "{ROOT / "bench/common/antenna.spice"}"',
        f'.include "{ROOT / "bench/common/lo_start.spice"}"',
        "Vdd vdd 0 {vdd}",
        # tanh-shaped LO2X edges of about 40 ps cost fewer timepoints than a pulse's breakpoints
        f"Blo2x lo2x_d 0 v = {{vdd / 2}} * (1 + tanh(5 * sin(2 * pi * {2 * FC:.6e} * time)))",
        "Rlo2x lo2x_d lo2x 50",
        f"Bemf emf 0 v = {emf_expression(chosen, spans)}",
        "xant emf rfin antenna",
        "Ven en_d 0 {vdd}",
        f"Ren en_d en {DRIVE_OHM}",
        f"Vstrobe strobe_d 0 {strobe_pwl(chosen, spans)}",
        f"Rstrobe strobe_d strobe {DRIVE_OHM}",
        # output forcing of ramp segments, off elsewhere
        f"Vramp ramp 0 {ramp_pwl(chosen, spans)}",
        f"Vforce force 0 {force_pwl(chosen, spans)}",
        f"Bforce_i ioutp ioutn i = {FORCE_SIEMENS} * v(force) * (v(ioutp) - v(ioutn) - v(ramp))",
        f"Bforce_q qoutp qoutn i = {FORCE_SIEMENS} * v(force) * (v(qoutp) - v(qoutn) - v(ramp))",
    ]
    for axis, index in (("i", 0), ("q", 1)):
        for bit in range(7):
            values = [(code[index] >> bit) & 1 for code in codes]
            lines.append(f"Vc{axis}{bit} c{axis}{bit}_d 0 {pwl(values, spans)}")
            lines.append(f"Rc{axis}{bit} c{axis}{bit}_d c{axis}{bit} {DRIVE_OHM}")
    lines.append(f"Vhalf half_d 0 {pwl([int(code[2]) for code in codes], spans)}")
    lines.append(f"Rhalf half_d half {DRIVE_OHM}")
    lines += [
        "xcore vdd 0 rfin lo2x en ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0",
        "+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx",
        "Ccmpi cmp_i 0 10f",
        "Ccmpq cmp_q 0 10f",
        # KLU solves the same matrix as the default solver, about 30% faster here
        ".option trtol=20 klu",
        ".control",
        "set num_threads=1",
        "save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(cmp_i) v(cmp_q)",
        f"tran 20p {spans[-1][1]}n 0 20p",
        "rusage all",
        "let vi = v(ioutp) - v(ioutn)",
        "let vq = v(qoutp) - v(qoutn)",
    ]
    for segment, window, (start, end) in zip(chosen, windows(chosen), spans):
        if window:
            lines.append(f"meas tran seg_{segment.name}_i avg vi from={window[0]:.4f}n to={window[1]:.4f}n")
            lines.append(f"meas tran seg_{segment.name}_q avg vq from={window[0]:.4f}n to={window[1]:.4f}n")
            continue
        for index, edge in enumerate(strobe_times(start, end)):
            for axis in "iq":
                lines.append(f"meas tran cmp_{segment.name}_v{axis}{index} find v{axis} at={edge:.3f}n")
                lines.append(f"meas tran cmp_{segment.name}_d{axis}{index} find v(cmp_{axis}) "
                             f"at={edge + DECISION_NS:.3f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Bench:
    """Runs segment decks in one folder."""

    def __init__(self, folder, name, vdd):
        self.folder = Path(folder)
        self.name = name
        self.vdd = vdd

    def run(self, label, chosen):
        path = self.folder / f"{self.name}_{label}.sp"
        path.write_text(deck(chosen, f"{self.name} {label}"))
        log = path.with_suffix(".log")
        try:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True,
                                  timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran past {TIMEOUT_S} s on {path}") from None
        log.write_text(done.stdout + done.stderr)
        errors = [line for line in (done.stdout + done.stderr).splitlines()
                  if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line or "failed!" in line]
        if done.returncode != 0 or errors:
            raise SimulationError(f"ngspice failed on {path.name}: {(errors or ['exit code %d' % done.returncode])[0]}")
        spans = boundaries(chosen)
        names = []
        for segment, (start, end) in zip(chosen, spans):
            if segment.ramp:
                names += [f"cmp_{segment.name}_{kind}{axis}{index}" for index in range(len(strobe_times(start, end)))
                          for axis in "iq" for kind in "vd"]
            else:
                names += [f"seg_{segment.name}_{axis}" for axis in "iq"]
        values = measure.read_values(done.stdout, names)
        found = {}
        for segment, (start, end) in zip(chosen, spans):
            if not segment.ramp:
                found[segment.name] = complex(values[f"seg_{segment.name}_i"], values[f"seg_{segment.name}_q"])
                continue
            count = len(strobe_times(start, end))
            threshold = []
            for axis in "iq":
                samples = [(values[f"cmp_{segment.name}_v{axis}{index}"],
                            values[f"cmp_{segment.name}_d{axis}{index}"] > self.vdd / 2) for index in range(count)]
                threshold.append(measure.comparator_threshold(samples))
            found[segment.name] = complex(*threshold)
        return found
