#!/usr/bin/env python3
# ============================================================================
# search_plot.py    Plot of the system bench's search at one corner
# ============================================================================

"""Usage: search_plot.py RUN_FOLDER OUTPUT.png

RUN_FOLDER is a run of the system bench (for example
build/signoff/kowtap.sim.system/spec/system/tt), whose deck writes search.txt.
The plot shows both differential outputs and both DAC levels against time,
with each strobe marked. Needs matplotlib."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time", "vi", "vq", "level_i", "level_q", "strobe", "done")


def read(path):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if [name.lower() for name in header] != ["time", "vi", "vq", "level_i", "level_q", "v(strobe_d)", "v(done)"]:
        raise ValueError(f"{path} has the columns {header}, not those of the system bench")
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path} holds no samples")
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def rising_edges(times, values, level):
    return [time for time, before, after in zip(times[1:], values, values[1:]) if before < level <= after]


def plot(data, output, title):
    time_ns = [value * 1e9 for value in data["time"]]
    strobes = rising_edges(time_ns, data["strobe"], max(data["strobe"]) / 2)
    done = rising_edges(time_ns, data["done"], max(data["done"]) / 2)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.6), dpi=110)
    top.plot(time_ns, [value * 1e3 for value in data["vi"]], label="I output", linewidth=0.8)
    top.plot(time_ns, [value * 1e3 for value in data["vq"]], label="Q output", linewidth=0.8)
    top.set_ylabel("differential output (mV)")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(time_ns, data["level_i"], where="post", label="I level")
    bottom.step(time_ns, data["level_q"], where="post", label="Q level")
    bottom.set_ylabel("RF-DAC level (LSB)")
    bottom.set_xlabel("time after EN (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    for axes in (top, bottom):
        for edge in strobes:
            axes.axvline(edge, color="0.6", linewidth=0.5, linestyle=":")
        for edge in done:
            axes.axvline(edge, color="k", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    folder = Path(sys.argv[1])
    try:
        data = read(folder / "search.txt")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    corner = folder.name
    plot(data, sys.argv[2], f"Search of the system bench at {corner} (schematic); "
                            "dotted: strobes, solid: DONE")
