# ============================================================================
# segments.py    Core transients in segments of leakage and code
# ============================================================================

"""One transient of the core in which the leakage and the RF-DAC code change
segment by segment, with the mean baseband vector of each segment.

The core starts from its operating point with EN_CORE high and the divider
held in its reset state, and LO2X starts at t = 0. Each segment lets the
baseband settle and then averages the differential I and Q outputs over 32
LO cycles at its end.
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


def emf_amplitude(dbm):
    """Peak EMF of a 50 ohm source that delivers dbm into a matched load."""
    return math.sqrt(8 * 50 * 10 ** (dbm / 10) / 1000)


def boundaries(count):
    """Start and end of each segment in ns."""
    starts = [0.0] + [FIRST_NS + SEGMENT_NS * index for index in range(count - 1)]
    ends = starts[1:] + [starts[-1] + (FIRST_NS if count == 1 else SEGMENT_NS)]
    return list(zip(starts, ends))


def windows(count):
    """Averaging window of each segment in ns, at its end."""
    return [(end - MARGIN_NS - WINDOW_NS, end - MARGIN_NS) for _, end in boundaries(count)]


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
    spans = boundaries(len(chosen))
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
        "Vstrobe strobe_d 0 0",
        f"Rstrobe strobe_d strobe {DRIVE_OHM}",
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
        "save v(ioutp) v(ioutn) v(qoutp) v(qoutn)",
        f"tran 20p {spans[-1][1]}n 0 20p",
        "rusage all",
        "let vi = v(ioutp) - v(ioutn)",
        "let vq = v(qoutp) - v(qoutn)",
    ]
    for segment, (start, end) in zip(chosen, windows(len(chosen))):
        lines.append(f"meas tran seg_{segment.name}_i avg vi from={start:.4f}n to={end:.4f}n")
        lines.append(f"meas tran seg_{segment.name}_q avg vq from={start:.4f}n to={end:.4f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Bench:
    """Runs segment decks in one folder and keeps their CPU time."""

    def __init__(self, folder, name):
        self.folder = Path(folder)
        self.name = name
        self.cpu_seconds = 0.0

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
        cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", done.stdout)
        self.cpu_seconds += float(cpu[-1]) if cpu else 0.0
        names = [f"seg_{segment.name}_{axis}" for segment in chosen for axis in "iq"]
        values = measure.read_values(done.stdout, names)
        return {segment.name: complex(values[f"seg_{segment.name}_i"], values[f"seg_{segment.name}_q"]) for segment in chosen}
