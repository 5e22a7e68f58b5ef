#!/usr/bin/env python3
# ============================================================================
# cpu_report.py    CPU time of a sign-off run, per bench
# ============================================================================

"""Usage: cpu_report.py FOLDER TOTAL_FILE

FOLDER is the run's folder (build/signoff/NAME). Every deck prints the CPU
time of its own ngspice process as `cpu_s = N` (bench/cpu_seconds.sh), and a
command bench prints the CPU time of all its children the same way. TOTAL_FILE
holds `run_cpu_s = USER SYSTEM` for the whole sign-off run, written by GNU time
around it, so the table also shows what the benches leave out. A run without
its CPU line is an error, never a zero."""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = (\S+)\s*$", re.M)
TOTAL = re.compile(r"^run_cpu_s = (\S+) (\S+)\s*$", re.M)
BUDGET_MIN = 250
AIM_MIN = 150


class ReportError(Exception):
    """A run or the total could not be read."""


def seconds_of(text, name):
    """CPU-seconds of one run's log; the last line is the process's total."""
    found = CPU.findall(text)
    if not found:
        raise ReportError(f"{name} prints no cpu_s line")
    try:
        return float(found[-1])
    except ValueError:
        raise ReportError(f"{name} has an unreadable cpu_s line: {found[-1]!r}") from None


def total_of(text):
    found = TOTAL.findall(text)
    if len(found) != 1:
        raise ReportError("the total file holds no single run_cpu_s line")
    user, system = found[0]
    return float(user) + float(system)


def report(folder, total_text):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} holds no bench runs")
    totals = {}
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        bench = log.parent.parent.name
        runs, seconds = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, seconds + seconds_of(log.read_text(errors="replace"), str(log)))
    if not totals:
        raise ReportError(f"{spec} holds no run logs")
    whole = total_of(total_text)
    benches = sum(seconds for _, seconds in totals.values())
    lines = [f"{'bench':<12} {'runs':>5} {'CPU-min':>9}"]
    for bench, (runs, seconds) in sorted(totals.items(), key=lambda pair: -pair[1][1]):
        lines.append(f"{bench:<12} {runs:>5} {seconds / 60:>9.1f}")
    lines.append(f"{'other':<12} {'':>5} {max(whole - benches, 0.0) / 60:>9.1f}")
    lines.append(f"{'total':<12} {sum(runs for runs, _ in totals.values()):>5} {whole / 60:>9.1f}")
    lines.append(f"budget {BUDGET_MIN} CPU-minutes, aim {AIM_MIN}; 'other' is the sign-off command and the scripts")
    return "\n".join(lines), whole / 60


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        text, minutes = report(sys.argv[1], Path(sys.argv[2]).read_text())
    except (OSError, ReportError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(text)
