#!/usr/bin/env python3
# ============================================================================
# cancel.py    Cancellation at the search model's code, on transistors
# ============================================================================

"""Command bench of the cancel rows.

Three transients of the core at the corner and sample of the run:
  1. no leakage, then a -30 dBm carrier at each phase, code zero and two probe
     codes: the TIA outputs' offset, the DAC axis vectors, a pilot code for
     each phase, and last the thresholds of the core's own two comparators
     (the outputs forced along a slow ramp while the comparators are
     strobed);
  2. -20 dBm at each phase at its pilot code, and probe codes around the
     first pilot: the leakage vectors and the local DAC axis vectors;
  3. -20 dBm at each phase at the code that the search RTL found on those
     vectors: the residual.
"""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import segments  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PHASES = (30, 240)
PILOT_DBM = -30.0
LEAK_DBM = -20.0
PROBE_LSB = 4


def run_search(folder, leakage, offset, thresholds, axis_i, axis_q):
    model = ROOT / "build/rtl/search_model.vvp"
    if not model.exists():
        raise measure.MeasureError(f"{model} is not built; run make rtl")
    arguments = {
        "leak_re": leakage.real, "leak_im": leakage.imag,
        "axis_i_re": axis_i.real, "axis_i_im": axis_i.imag,
        "axis_q_re": axis_q.real, "axis_q_im": axis_q.imag,
        "offset_re": offset.real, "offset_im": offset.imag,
        "threshold_i": thresholds.real, "threshold_q": thresholds.imag,
    }
    command = ["vvp", "-n", str(model)] + [f"+{name}={value:.9e}" for name, value in arguments.items()]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"the search model failed; see {folder / 'search.log'}")
    found = measure.read_values(done.stdout, ["model_level_i", "model_level_q", "search_ns"])
    return found["model_level_i"], found["model_level_q"], found["search_ns"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = segments.Bench(folder, "cancel", float(os.environ["SIGNOFF_VDD"]))

    # pilot run
    first = [
        segments.Segment("offset", None, None, 0, 0),
        segments.Segment("axis_i", None, None, PROBE_LSB, 0),
        segments.Segment("axis_q", None, None, 0, PROBE_LSB),
    ] + [segments.Segment(f"weak{phase}", PILOT_DBM, phase, 0, 0) for phase in PHASES] + [
        segments.Segment("comparator", None, None, 0, 0, ramp=True),
    ]
    weak = bench.run("pilot", first)
    offset = weak["offset"]
    thresholds = weak["comparator"]
    axis_i = (weak["axis_i"] - offset) / PROBE_LSB
    axis_q = (weak["axis_q"] - offset) / PROBE_LSB
    scale = 10 ** ((LEAK_DBM - PILOT_DBM) / 20)
    pilots = {phase: measure.cancelling_levels(offset + scale * (weak[f"weak{phase}"] - offset), axis_i, axis_q)
              for phase in PHASES}

    # leakage run
    first_phase = PHASES[0]
    pilot_i, pilot_q = pilots[first_phase]
    step_i = -PROBE_LSB if pilot_i > 0 else PROBE_LSB
    step_q = -PROBE_LSB if pilot_q > 0 else PROBE_LSB
    second = [segments.Segment(f"pilot{phase}", LEAK_DBM, phase, *pilots[phase]) for phase in PHASES] + [
        segments.Segment("probe_i", LEAK_DBM, first_phase, pilot_i + step_i, pilot_q),
        segments.Segment("probe_q", LEAK_DBM, first_phase, pilot_i, pilot_q + step_q),
    ]
    strong = bench.run("leakage", second)
    axis_i = (strong["probe_i"] - strong[f"pilot{first_phase}"]) / step_i
    axis_q = (strong["probe_q"] - strong[f"pilot{first_phase}"]) / step_q

    # search and residual
    found, leakages, search_times = {}, {}, []
    for phase in PHASES:
        leakages[phase] = measure.leakage_vector(strong[f"pilot{phase}"] - offset, *pilots[phase], axis_i, axis_q)
        level_i, level_q, search_ns = run_search(folder, leakages[phase], offset, thresholds, axis_i, axis_q)
        found[phase] = (level_i, level_q)
        search_times.append(search_ns)
    third = [segments.Segment(f"found{phase}", LEAK_DBM, phase, *found[phase]) for phase in PHASES]
    final = bench.run("residual", third)

    for phase in PHASES:
        leakage, residual = leakages[phase], final[f"found{phase}"]
        print(f"pilot_p{phase}_i = {pilots[phase][0]}")
        print(f"pilot_p{phase}_q = {pilots[phase][1]}")
        print(f"code_p{phase}_i = {found[phase][0]}")
        print(f"code_p{phase}_q = {found[phase][1]}")
        print(f"leak_p{phase}_mv = {1e3 * abs(leakage):.4f}")
        print(f"leak_p{phase}_deg = {math.degrees(math.atan2(leakage.imag, leakage.real)):.3f}")
        print(f"residual_p{phase}_mv = {1e3 * abs(residual):.4f}")
        print(f"span_p{phase}_lsb = {measure.span_lsb(leakage, axis_i, axis_q):.3f}")
        print(f"cancellation_p{phase}_db = {measure.cancellation_db(leakage, residual):.4f}")
    print(f"offset_i_mv = {1e3 * offset.real:.4f}")
    print(f"offset_q_mv = {1e3 * offset.imag:.4f}")
    print(f"threshold_i_mv = {1e3 * thresholds.real:.4f}")
    print(f"threshold_q_mv = {1e3 * thresholds.imag:.4f}")
    print(f"lsb_i_mv = {1e3 * abs(axis_i):.4f}")
    print(f"lsb_q_mv = {1e3 * abs(axis_q):.4f}")
    print(f"axis_skew_deg = {math.degrees(math.atan2((axis_q / axis_i).imag, (axis_q / axis_i).real)):.3f}")
    print(f"search_ns = {max(search_times):.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, segments.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
