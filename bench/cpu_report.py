#!/usr/bin/env python3
# ============================================================================
# cpu_report.py    CPU time of each bench run of a sign-off run
# ============================================================================

"""Usage: cpu_report.py [FOLDER]; FOLDER defaults to build/signoff/kowtap.

Sums the analysis time that ngspice reports in each run's log, per bench,
and prints the runs and the CPU-minutes. A run whose log holds no CPU time
(a deck without rusage, or a run that was stopped) is counted apart and never
as zero."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
COMMAND = re.compile(r"^cpu_s = (\S+)", re.M)


def seconds_of(text):
    """CPU-seconds in one log: ngspice's analysis times, a command bench's own total, or None."""
    found = [float(value) for value in COMMAND.findall(text)]
    if found:
        return found[-1]
    times = [float(value) for value in ANALYSIS.findall(text)]
    return sum(times) if times else None


def report(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} holds no bench runs")
    totals = {}
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        bench = log.parent.parent.name
        runs, untimed, seconds = totals.get(bench, (0, 0, 0.0))
        found = seconds_of(log.read_text(errors="replace"))
        totals[bench] = (runs + 1, untimed + (found is None), seconds + (found or 0.0))
    lines = [f"{'bench':<12} {'runs':>5} {'untimed':>8} {'CPU-min':>9}"]
    for bench, (runs, untimed, seconds) in sorted(totals.items(), key=lambda pair: -pair[1][2]):
        minutes = "-" if untimed == runs else f"{seconds / 60:.1f}"
        lines.append(f"{bench:<12} {runs:>5} {untimed:>8} {minutes:>9}")
    runs, untimed, seconds = (sum(values) for values in zip(*totals.values()))
    lines.append(f"{'total':<12} {runs:>5} {untimed:>8} {seconds / 60:>9.1f}")
    if untimed:
        lines.append(f"note: {untimed} runs print no CPU time, so the total leaves them out")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(report(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kowtap"))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
