#!/usr/bin/env python3
# ============================================================================
# wakeup.py    Wake-up time from the wakeup bench's waveforms
# ============================================================================

"""Post script of the wakeup bench. Reads wake_tran.txt from $SIGNOFF_DIR
and prints the settling time of every line and wake_ns.

Every line is smoothed to its mean over one LO period, so LO ripple does not
count as unsettled, and its settled value is its mean over the last 32 LO
cycles of the run. A bias line is measured from the rail it is referred to
and must come within 2% of its settled value, a TIA output within 10 mV. A
line whose mean over the last 32 LO cycles differs from its mean 100 ns
earlier by more than a tenth of its band is still moving, and then no
wake-up time is printed."""

import os
import sys
from pathlib import Path

FC = 915e6
BIAS_BAND = 0.02
OUTPUT_BAND = 0.010
FLAT_SHARE = 0.1
TAIL_CYCLES = 32
LOOKBACK_S = 100e-9

# name, column, rail
LINES = (
    ("vcm", "v(xcore.vcm)", "vss"),
    ("x", "v(xcore.x)", "vss"),
    ("ib_lnta", "v(xcore.ib_lnta)", "vss"),
    ("ib_dac", "v(xcore.ib_dac)", "vss"),
    ("ib_tiai", "v(xcore.ib_tiai)", "vdd"),
    ("ib_tiaq", "v(xcore.ib_tiaq)", "vdd"),
    ("bias_nb", "v(xcore.xbias.nb)", "vss"),
    ("bias_pb", "v(xcore.xbias.pb)", "vdd"),
    ("bias_dac_gate", "v(xcore.xbias.dac_gate)", "vdd"),
    ("bias_tia_gate", "v(xcore.xbias.tia_gate)", "vss"),
    ("lnta_amp", "v(xcore.xlnta.amp)", "vdd"),
    ("lnta_tail_bias", "v(xcore.xlnta.tail_bias)", "vdd"),
    ("lnta_gn", "v(xcore.xlnta.gn)", "vss"),
    ("lnta_gp", "v(xcore.xlnta.gp)", "vdd"),
    ("dac_vbp", "v(xcore.xdac.vbp)", "vdd"),
    ("dac_dump", "v(xcore.xdac.dump)", "vss"),
    ("tiai_nbias", "v(xcore.xtiai.nbias)", "vss"),
    ("tiai_nbias_ref", "v(xcore.xtiai.nbias_ref)", "vss"),
    ("tiai_ctl", "v(xcore.xtiai.ctl)", "vdd"),
    ("tiai_tail", "v(xcore.xtiai.tail)", "vdd"),
    ("tiai_cmtail", "v(xcore.xtiai.cmtail)", "vdd"),
    ("tiaq_nbias", "v(xcore.xtiaq.nbias)", "vss"),
    ("tiaq_nbias_ref", "v(xcore.xtiaq.nbias_ref)", "vss"),
    ("tiaq_ctl", "v(xcore.xtiaq.ctl)", "vdd"),
    ("tiaq_tail", "v(xcore.xtiaq.tail)", "vdd"),
    ("tiaq_cmtail", "v(xcore.xtiaq.cmtail)", "vdd"),
    ("tiai_inp", "v(xcore.bbip)", "vss"),
    ("tiai_inn", "v(xcore.bbin)", "vss"),
    ("tiaq_inp", "v(xcore.bbqp)", "vss"),
    ("tiaq_inn", "v(xcore.bbqn)", "vss"),
    ("mixer_y", "v(xcore.xmix.y)", "vss"),
)
OUTPUTS = (("out_ip", "v(ioutp)"), ("out_in", "v(ioutn)"), ("out_qp", "v(qoutp)"), ("out_qn", "v(qoutn)"))


class WakeError(Exception):
    """The waveforms cannot give a wake-up time."""


def read_table(path):
    """Columns of a wrdata file with vector names, by lower-case name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WakeError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise WakeError(f"{path} has an unreadable row: {error}") from None
    if any(len(row) != len(header) for row in rows):
        raise WakeError(f"{path} has rows of the wrong length")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def column(table, name, path):
    if name not in table:
        raise WakeError(f"{path} has no column {name}")
    return table[name]


def period_mean(times, values, period):
    """Mean of values over the period that ends at each sample (trapezoids)."""
    area = [0.0]
    for index in range(1, len(times)):
        area.append(area[-1] + (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2)
    means, start = [], 0
    for index, time in enumerate(times):
        if time < times[0] + period:
            means.append(None)
            continue
        while times[start + 1] <= time - period:
            start += 1
        # area up to time - period, interpolated inside the sample before it
        fraction = (time - period - times[start]) / (times[start + 1] - times[start])
        before = area[start] + fraction * (area[start + 1] - area[start])
        means.append((area[index] - before) / period)
    return means


def settle_time(times, means, target, band):
    """Last time the smoothed line lies outside target +/- band, or None if never."""
    last = None
    for time, value in zip(times, means):
        if value is not None and abs(value - target) > band:
            last = time
    return last


def crossing(times, values, level):
    for time, before, after in zip(times[1:], values, values[1:]):
        if before < level <= after:
            return time
    raise WakeError("EN never rises")


def window_mean(times, means, start, end):
    values = [value for time, value in zip(times, means) if start <= time < end and value is not None]
    if not values:
        raise WakeError("a window of the run holds no samples")
    return sum(values) / len(values)


def judge(transient, vdd, lines=LINES, outputs=OUTPUTS):
    """Settle times in ns per name, wake_ns or None, and notes."""
    times = column(transient, "time", "wake_tran.txt")
    tail = TAIL_CYCLES / FC
    if times[-1] - times[0] < LOOKBACK_S + 2 * tail:
        raise WakeError("the transient is too short to judge")
    enabled = crossing(times, column(transient, "v(en)", "wake_tran.txt"), vdd / 2)
    end = times[-1]
    settles, notes, flat = {}, [], True
    judged = [(name, vector, rail, BIAS_BAND) for name, vector, rail in lines]
    judged += [(name, vector, "vss", None) for name, vector in outputs]
    for name, vector, rail, share in judged:
        values = column(transient, vector, "wake_tran.txt")
        if rail == "vdd":
            values = [vdd - value for value in values]
        means = period_mean(times, values, 1 / FC)
        final = window_mean(times, means, end - tail, end + 1)
        earlier = window_mean(times, means, end - tail - LOOKBACK_S, end - LOOKBACK_S)
        band = OUTPUT_BAND if share is None else share * abs(final)
        if abs(final - earlier) > FLAT_SHARE * band:
            flat = False
            notes.append(f"{name} still moves by {abs(final - earlier):.4g} V over the last 100 ns")
        last = settle_time(times, means, final, band)
        settles[name] = 0.0 if last is None else max(last - enabled, 0.0) * 1e9
    wake = max(settles.values())
    return settles, (wake if flat else None), notes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    settles, wake, notes = judge(read_table(folder / "wake_tran.txt"), vdd)
    for name, value in settles.items():
        print(f"settle_{name} = {value:.2f}")
    for note in notes:
        print(f"note: {note}")
    if wake is None:
        print("note: no wake-up time is printed, because the core is still moving at the end of the run")
    else:
        print(f"wake_ns = {wake:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, WakeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
