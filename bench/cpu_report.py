#!/usr/bin/env python3
# ============================================================================
# cpu_report.py    CPU time of each bench run of a sign-off run
# ============================================================================

"""Usage: cpu_report.py [FOLDER]; FOLDER defaults to build/signoff/kowtap.

Sums the analysis time that ngspice reports in each run's log, per bench,
and prints the runs, the CPU-minutes and the simulated time."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
COMMAND = re.compile(r"^cpu_s = (\S+)", re.M)


def seconds_of(text):
    """CPU-seconds in one log: ngspice's analysis times, or a command bench's own total."""
    found = [float(value) for value in COMMAND.findall(text)]
    if found:
        return found[-1]
    return sum(float(value) for value in ANALYSIS.findall(text))


def report(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} holds no bench runs")
    totals = {}
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        bench = log.parent.parent.name
        runs, seconds = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, seconds + seconds_of(log.read_text(errors="replace")))
    lines = [f"{'bench':<12} {'runs':>5} {'CPU-min':>9}"]
    for bench, (runs, seconds) in sorted(totals.items(), key=lambda pair: -pair[1][1]):
        lines.append(f"{bench:<12} {runs:>5} {seconds / 60:>9.1f}")
    lines.append(f"{'total':<12} {sum(runs for runs, _ in totals.values()):>5} {sum(s for _, s in totals.values()) / 60:>9.1f}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(report(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kowtap"))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
