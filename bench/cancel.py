#!/usr/bin/env python3
# ============================================================================
# cancel.py    Cancellation at the search model's code, on transistors
# ============================================================================

"""Command bench of the cancel rows: one transient of the core at the corner
and sample of the run, in four stages.

  1. no leakage, then a -30 dBm carrier at each phase, code zero and two probe
     codes: the TIA outputs' offset, the DAC axis vectors, a rough pilot code
     for each phase, and last the thresholds of the core's own two comparators
     (the outputs forced along a slow ramp while the comparators are strobed);
  2. -20 dBm at each phase at its rough pilot code, which leaves the outputs
     a few hundred mV from zero, where the TIA is no longer linear;
  3. -20 dBm at each phase at the pilot code that corrects the rough one,
     and probe codes around each pilot: the carrier's own vector and the DAC
     axis vectors where that carrier is cancelled. A probe needs the full
     segment: at ss, 60 ns probes read the axes 62 degrees apart where
     100 ns probes read 83;
  4. -20 dBm at each phase at the code that the search RTL found on those
     vectors, offsets and thresholds: the residual.

Between the stages the transient stops and runs this script again, as
`cancel.py rough`, `cancel.py pilot` and `cancel.py search`, which work out
the next codes.
"""

import json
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
STATE = "cancel_state.json"


def stages():
    first = [
        segments.Segment("offset", None, None, 0, 0),
        segments.Segment("axis_i", None, None, PROBE_LSB, 0, coarse=True),
        segments.Segment("axis_q", None, None, 0, PROBE_LSB, coarse=True),
    ] + [segments.Segment(f"weak{phase}", PILOT_DBM, phase, 0, 0, coarse=True) for phase in PHASES] + [
        segments.Segment("comparator", None, None, 0, 0, ramp=True),
    ]
    rough = [segments.Segment(f"rough{phase}", LEAK_DBM, phase, None, None, coarse=True) for phase in PHASES]
    pilot = []
    for phase in PHASES:
        pilot += [segments.Segment(f"pilot{phase}", LEAK_DBM, phase, None, None)] + [
            segments.Segment(f"probe{phase}_{axis}", LEAK_DBM, phase, None, None) for axis in "iq"]
    found = [segments.Segment(f"found{phase}", LEAK_DBM, phase, None, None) for phase in PHASES]
    return [first, rough, pilot, found]


def stage_results(folder, number, vdd):
    chosen = [segment for stage in stages() for segment in stage]
    spans = segments.boundaries(chosen)
    start = sum(len(stage) for stage in stages()[:number])
    stage = stages()[number]
    return segments.results((Path(folder) / f"stage{number}.txt").read_text(), stage,
                            spans[start:start + len(stage)], vdd)


# baseband vectors of the state file, kept as [real, imaginary]
VECTORS = ("offset", "thresholds", "axis_i", "axis_q") + tuple(f"{name}{phase}{axis}" for phase in PHASES
                                          for name, axis in (("leak", ""), ("axis", "_i"), ("axis", "_q")))


def save_state(folder, state):
    encoded = {key: [value.real, value.imag] if key in VECTORS else value for key, value in state.items()}
    (Path(folder) / STATE).write_text(json.dumps(encoded, indent=1))


def load_state(folder):
    state = json.loads((Path(folder) / STATE).read_text())
    return {key: complex(*value) if key in VECTORS else value for key, value in state.items()}


def write_codes(folder, number, levels, vdd):
    """stage<number>.raw with the codes of the next stage's segments, levels by segment name."""
    chosen = [segments.Segment(name, None, None, level_i, level_q) for name, (level_i, level_q) in levels.items()]
    (Path(folder) / f"stage{number}.raw").write_text(segments.raw_file(segments.open_codes(chosen, vdd)))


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
    (Path(folder) / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"the search model failed; see {Path(folder) / 'search.log'}")
    found = measure.read_values(done.stdout, ["model_level_i", "model_level_q", "search_ns"])
    return found["model_level_i"], found["model_level_q"], found["search_ns"]


# ----------------------------------------------------------------------------
# Steps inside the transient
# ----------------------------------------------------------------------------

def rough_step(folder, vdd):
    weak = stage_results(folder, 0, vdd)
    offset = weak["offset"]
    axis_i = (weak["axis_i"] - offset) / PROBE_LSB
    axis_q = (weak["axis_q"] - offset) / PROBE_LSB
    scale = 10 ** ((LEAK_DBM - PILOT_DBM) / 20)
    rough = {phase: measure.cancelling_levels(offset + scale * (weak[f"weak{phase}"] - offset), axis_i, axis_q)
             for phase in PHASES}
    write_codes(folder, 0, {f"rough{phase}": rough[phase] for phase in PHASES}, vdd)
    save_state(folder, {"offset": offset, "thresholds": weak["comparator"], "axis_i": axis_i, "axis_q": axis_q,
                        **{f"rough{phase}": list(rough[phase]) for phase in PHASES}})


def pilot_step(folder, vdd):
    state = load_state(folder)
    strong = stage_results(folder, 1, vdd)
    levels = {}
    for phase in PHASES:
        leakage = measure.leakage_vector(strong[f"rough{phase}"] - state["offset"], *state[f"rough{phase}"],
                                         state["axis_i"], state["axis_q"])
        pilot_i, pilot_q = measure.cancelling_levels(leakage, state["axis_i"], state["axis_q"])
        step_i = -PROBE_LSB if pilot_i > 0 else PROBE_LSB
        step_q = -PROBE_LSB if pilot_q > 0 else PROBE_LSB
        levels[f"pilot{phase}"] = (pilot_i, pilot_q)
        levels[f"probe{phase}_i"] = (pilot_i + step_i, pilot_q)
        levels[f"probe{phase}_q"] = (pilot_i, pilot_q + step_q)
        state[f"step{phase}"] = [step_i, step_q]
        state[f"pilot{phase}"] = [pilot_i, pilot_q]
    write_codes(folder, 1, levels, vdd)
    save_state(folder, state)


def search_step(folder, vdd):
    state = load_state(folder)
    strong = stage_results(folder, 2, vdd)
    levels, search_times = {}, []
    for phase in PHASES:
        pilot = strong[f"pilot{phase}"]
        step_i, step_q = state[f"step{phase}"]
        axis_i = (strong[f"probe{phase}_i"] - pilot) / step_i
        axis_q = (strong[f"probe{phase}_q"] - pilot) / step_q
        leakage = measure.leakage_vector(pilot - state["offset"], *state[f"pilot{phase}"], axis_i, axis_q)
        level_i, level_q, search_ns = run_search(folder, leakage, state["offset"], state["thresholds"],
                                                 axis_i, axis_q)
        levels[f"found{phase}"] = (level_i, level_q)
        state.update({f"leak{phase}": leakage, f"axis{phase}_i": axis_i, f"axis{phase}_q": axis_q})
        search_times.append(search_ns)
    write_codes(folder, 2, levels, vdd)
    state.update({"search_ns": max(search_times), **{name: list(value) for name, value in levels.items()}})
    save_state(folder, state)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for stale in [STATE] + [f"stage{number}.{kind}" for number in range(4) for kind in ("txt", "raw")]:
        (folder / stale).unlink(missing_ok=True)
    steps = [f"python3 {Path(__file__).resolve()} {step}" for step in ("rough", "pilot", "search")]
    found = segments.run(folder, "cancel", stages(), steps, vdd)
    state = load_state(folder)

    skews = {}
    for phase in PHASES:
        leakage, residual = state[f"leak{phase}"], found[f"found{phase}"]
        axis_i, axis_q = state[f"axis{phase}_i"], state[f"axis{phase}_q"]
        skews[phase] = math.degrees(math.atan2((axis_q / axis_i).imag, (axis_q / axis_i).real))
        print(f"rough_p{phase}_i = {state[f'rough{phase}'][0]}")
        print(f"rough_p{phase}_q = {state[f'rough{phase}'][1]}")
        print(f"pilot_p{phase}_i = {state[f'pilot{phase}'][0]}")
        print(f"pilot_p{phase}_q = {state[f'pilot{phase}'][1]}")
        print(f"code_p{phase}_i = {state[f'found{phase}'][0]}")
        print(f"code_p{phase}_q = {state[f'found{phase}'][1]}")
        print(f"leak_p{phase}_mv = {1e3 * abs(leakage):.4f}")
        print(f"leak_p{phase}_deg = {math.degrees(math.atan2(leakage.imag, leakage.real)):.3f}")
        print(f"residual_p{phase}_mv = {1e3 * abs(residual):.4f}")
        print(f"span_p{phase}_lsb = {measure.span_lsb(leakage, axis_i, axis_q):.3f}")
        print(f"lsb_p{phase}_i_mv = {1e3 * abs(axis_i):.4f}")
        print(f"lsb_p{phase}_q_mv = {1e3 * abs(axis_q):.4f}")
        print(f"axis_i_p{phase}_deg = {math.degrees(math.atan2(axis_i.imag, axis_i.real)):.3f}")
        print(f"axis_skew_p{phase}_deg = {skews[phase]:.3f}")
        print(f"cancellation_p{phase}_db = {measure.cancellation_db(leakage, residual):.4f}")
    offset, thresholds = state["offset"], state["thresholds"]
    print(f"offset_i_mv = {1e3 * offset.real:.4f}")
    print(f"offset_q_mv = {1e3 * offset.imag:.4f}")
    print(f"threshold_i_mv = {1e3 * thresholds.real:.4f}")
    print(f"threshold_q_mv = {1e3 * thresholds.imag:.4f}")
    farthest = max(skews.values(), key=lambda skew: abs(skew - 90))
    print(f"axis_skew_deg = {farthest:.3f}")
    print(f"search_ns = {state['search_ns']:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    steps = {"rough": rough_step, "pilot": pilot_step, "search": search_step}
    try:
        if len(sys.argv) > 1:
            if sys.argv[1] not in steps:
                raise measure.MeasureError(f"unknown step {sys.argv[1]!r}")
            steps[sys.argv[1]](Path.cwd(), float(os.environ["SIGNOFF_VDD"]))
        else:
            main()
    except (measure.MeasureError, segments.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
