#!/usr/bin/env python3
# ============================================================================
# worst.py    Worst of several printed figures, as a post script
# ============================================================================

"""Usage: worst.py NAME max|min FIGURE... ; reads run.log in $SIGNOFF_DIR and
prints 'NAME = value' for the largest (max) or smallest (min) of the figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402


def main(arguments, text):
    if len(arguments) < 3 or arguments[1] not in ("max", "min"):
        raise measure.MeasureError("usage: worst.py NAME max|min FIGURE...")
    name, sense, figures = arguments[0], arguments[1], [figure.lower() for figure in arguments[2:]]
    values = measure.read_values(text, figures)
    which, value = measure.worst(values, larger_is_worse=sense == "max")
    return f"{name} = {value:.6g}\n{name}_at = {figures.index(which)}"


if __name__ == "__main__":
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        print(main(sys.argv[1:], log.read_text()))
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
