# ============================================================================
# segments.py    Core transients in segments of leakage and code
# ============================================================================

"""One transient of the core in which the leakage and the RF-DAC code change
segment by segment, with the mean baseband vector of each segment.

The core starts from its operating point with EN_CORE high and the divider
held in its reset state, and LO2X starts at t = 0. Each segment lets the
baseband settle and then averages the differential I and Q outputs over 16
LO cycles at its end. A ramp segment instead forces the differential TIA
outputs through 10 ohm along a slow ramp through zero while the comparators
are strobed, and gives each comparator's threshold at its input.

The segments fall into stages. At the end of every stage but the last the
transient stops, the stage's results go to stage<N>.txt, a step command
works out the codes of the next stage's open segments and writes them to
stage<N>.raw, and the transient resumes with those codes. Codes are DC
sources behind the logic's 500 ohm, changed with alter at each boundary.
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
FIRST_NS = 160.0
SEGMENT_NS = 100.0
COARSE_NS = 60.0
MARGIN_NS = 5.0
# a whole number of LO cycles rejects every LO harmonic
WINDOW_NS = 16 / FC * 1e9
DRIVE_OHM = 500
# 25 ps moves a -20 dBm baseband vector by about 1% against 20 ps, with 15%
# fewer Newton iterations
STEP_PS = 25
TIMEOUT_S = 3 * 3600
# ramp segment: the differential outputs forced from -20 to +20 mV through
# 10 ohm, which the TIA's output stage can move by a few mV at most; the
# comparators are strobed every 4 ns and the actual inputs are read
RAMP_NS = 110.0
RAMP_VOLTS = 0.020
FORCE_SIEMENS = 0.1
STROBE_NS = 4.0
DECISION_NS = 3.0
SOURCES = [f"c{axis}{bit}" for axis in "iq" for bit in range(7)] + ["half"]


class SimulationError(Exception):
    """ngspice failed or printed no figure."""


@dataclasses.dataclass
class Segment:
    """A stretch of the transient. Levels of None are set by the step before its stage."""
    name: str
    dbm: float
    phase: float
    level_i: float
    level_q: float
    ramp: bool = False
    coarse: bool = False

    @property
    def open(self):
        return self.level_i is None or self.level_q is None


def emf_amplitude(dbm):
    """Peak EMF of a 50 ohm source that delivers dbm into a matched load."""
    return math.sqrt(8 * 50 * 10 ** (dbm / 10) / 1000)


def boundaries(chosen):
    """Start and end of each segment in ns."""
    spans, start = [], 0.0
    for index, segment in enumerate(chosen):
        if segment.ramp:
            length = RAMP_NS
        elif index == 0:
            length = FIRST_NS
        else:
            length = COARSE_NS if segment.coarse else SEGMENT_NS
        spans.append((start, start + length))
        start += length
    return spans


def windows(chosen, spans):
    """Averaging window of each segment in ns, at its end; None for a ramp."""
    return [None if segment.ramp else (end - MARGIN_NS - WINDOW_NS, end - MARGIN_NS)
            for segment, (_, end) in zip(chosen, spans)]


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
                points += [f"{edge:.3f}n 0", f"{edge + 0.1:.3f}n {{vdd}}",
                           f"{high:.3f}n {{vdd}}", f"{high + 0.1:.3f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def source_volts(level_i, level_q, vdd):
    """Volts of each code source (SOURCES order) for a pair of levels."""
    code_i, half_i = measure.code_of(level_i)
    code_q, half_q = measure.code_of(level_q)
    if half_i != half_q:
        raise measure.MeasureError(f"levels {level_i} and {level_q} mix whole and half levels, and HALF is shared")
    bits = [(code_i >> bit) & 1 for bit in range(7)] + [(code_q >> bit) & 1 for bit in range(7)] + [int(half_i)]
    return [vdd * bit for bit in bits]


def emf_expression(chosen, spans):
    terms = []
    for segment, (start, end) in zip(chosen, spans):
        if segment.phase is None or segment.dbm is None:
            continue
        amplitude = emf_amplitude(segment.dbm)
        terms.append(f"{amplitude:.6e}*sin(2*pi*{FC:g}*time+{math.radians(segment.phase):.6f})"
                     f"*u(time-{start}n)*u({end}n-time)")
    return " + ".join(terms) or "0"


def measure_lines(chosen, spans):
    """meas lines of the segments in chosen, and the names they print."""
    lines, names = [], []
    for segment, window, (start, end) in zip(chosen, windows(chosen, spans), spans):
        if window:
            for axis in "iq":
                name = f"seg_{segment.name}_{axis}"
                lines.append(f"meas tran {name} avg v{axis} from={window[0]:.4f}n to={window[1]:.4f}n")
                names.append(name)
            continue
        for index, edge in enumerate(strobe_times(start, end)):
            for axis in "iq":
                lines.append(f"meas tran cmp_{segment.name}_v{axis}{index} find v{axis} at={edge:.3f}n")
                lines.append(f"meas tran cmp_{segment.name}_d{axis}{index} find v(cmp_{axis}) "
                             f"at={edge + DECISION_NS:.3f}n")
                names += [f"cmp_{segment.name}_v{axis}{index}", f"cmp_{segment.name}_d{axis}{index}"]
    return lines, names


def results(text, chosen, spans, vdd):
    """Mean vector of each plain segment and the comparator thresholds of each ramp, by name."""
    _, names = measure_lines(chosen, spans)
    values = measure.read_values(text, names)
    found = {}
    for segment, (start, end) in zip(chosen, spans):
        if not segment.ramp:
            found[segment.name] = complex(values[f"seg_{segment.name}_i"], values[f"seg_{segment.name}_q"])
            continue
        count = len(strobe_times(start, end))
        threshold = []
        for axis in "iq":
            samples = [(values[f"cmp_{segment.name}_v{axis}{index}"],
                        values[f"cmp_{segment.name}_d{axis}{index}"] > vdd / 2) for index in range(count)]
            threshold.append(measure.comparator_threshold(samples))
        found[segment.name] = complex(*threshold)
    return found


def raw_file(values):
    """An ASCII rawfile of one point that ngspice's load reads."""
    names = list(values)
    lines = ["Title: codes of the next stage", "Date: -", "Plotname: codes", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[names[0]]:.6e}")
    lines += [f"\t{values[name]:.6e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def open_codes(chosen, vdd):
    """Raw-file values of the code sources of each segment, by variable name."""
    values = {}
    for segment in chosen:
        for source, volts in zip(SOURCES, source_volts(segment.level_i, segment.level_q, vdd)):
            values[f"{segment.name}_{source}"] = volts
    return values


def deck(stages, steps, title, vdd):
    """The deck of a staged run; steps[n] is the shell command after stage n."""
    if len(steps) != len(stages) - 1:
        raise ValueError("every stage but the last needs a step")
    chosen = [segment for stage in stages for segment in stage]
    if chosen[0].open:
        raise ValueError("the first segment's code must be known")
    for stage in stages[:1]:
        if any(segment.open for segment in stage):
            raise ValueError("only segments after the first stage can be open")
    spans = boundaries(chosen)
    first = source_volts(chosen[0].level_i, chosen[0].level_q, vdd)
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
    for source, volts in zip(SOURCES, first):
        lines.append(f"V{source} {source}_d 0 dc {volts:g}")
        lines.append(f"R{source} {source}_d {source} {DRIVE_OHM}")
    lines += [
        "xcore vdd 0 rfin lo2x en ci6 ci5 ci4 ci3 ci2 ci1 ci0 cq6 cq5 cq4 cq3 cq2 cq1 cq0",
        "+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx",
        "Ccmpi cmp_i 0 10f",
        "Ccmpq cmp_q 0 10f",
        # KLU solves the same matrix as the default solver, about 30% faster here
        ".option trtol=20 klu",
        ".control",
        "set num_threads=1",
        # the operating point with EN high has no solution that Newton or source
        # stepping finds in every mismatch sample; a 400 ns transient with the
        # supplies ramped over 100 ns gives it
        "optran 1 0 0 100p 400n 100n",
        "save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(cmp_i) v(cmp_q)",
    ]
    lines += [f"stop when time = {end}n" for _, end in spans[:-1]]
    lines.append(f"tran {STEP_PS}p {spans[-1][1]}n 0 {STEP_PS}p")

    index = 0
    for number, stage in enumerate(stages):
        stage_spans = spans[index:index + len(stage)]
        meas, names = measure_lines(stage, stage_spans)
        for offset in range(len(stage)):
            position = index + offset
            last_of_run = position == len(chosen) - 1
            if offset == len(stage) - 1:
                lines += ["let vi = v(ioutp) - v(ioutn)", "let vq = v(qoutp) - v(qoutn)"] + meas
                lines.append(f"print {' '.join(names)} > stage{number}.txt")
                if last_of_run:
                    break
                following = stages[number + 1]
                lines.append(f"shell {steps[number]}")
                lines.append(f"load stage{number}.raw")
                for segment in following:
                    if segment.open:
                        lines += [f'set {segment.name}_{source} = "$&{segment.name}_{source}"' for source in SOURCES]
                lines.append("setplot tran1")
            following_segment = chosen[position + 1]
            if following_segment.open:
                lines += [f"alter v{source} dc = ${following_segment.name}_{source}" for source in SOURCES]
            else:
                volts = source_volts(following_segment.level_i, following_segment.level_q, vdd)
                lines += [f"alter v{source} dc = {value:g}" for source, value in zip(SOURCES, volts)]
            lines.append("resume")
        index += len(stage)
    lines += ["rusage all", f"shell sh {ROOT / 'bench/cpu_seconds.sh'}", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, stages, steps, vdd):
    """Runs the staged deck in folder and returns the results of every segment by name."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck(stages, steps, name, vdd))
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {TIMEOUT_S} s on {path}") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line or "failed!" in line]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path.name}: {(errors or ['exit code %d' % done.returncode])[0]}")
    chosen = [segment for stage in stages for segment in stage]
    spans = boundaries(chosen)
    found, index = {}, 0
    for number, stage in enumerate(stages):
        text_file = folder / f"stage{number}.txt"
        if not text_file.exists():
            raise SimulationError(f"the run wrote no {text_file.name}")
        found.update(results(text_file.read_text(), stage, spans[index:index + len(stage)], vdd))
        index += len(stage)
    return found
