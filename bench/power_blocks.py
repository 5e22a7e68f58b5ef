#!/usr/bin/env python3
# ============================================================================
# power_blocks.py    Supply power of each block of the core
# ============================================================================

"""Command bench: the power bench's run with every block of kowtap_rx fed
through its own 10 mohm supply meter, so the mean supply power of each block
is read over the same window. Prints block_<instance>_mw and their sum.

With zero-volt sources as meters, ngspice's supply-ramped operating point
(optran) did not finish in 16 CPU-minutes, and the run passed the bench's
45-minute time-out. With resistors the whole run takes about 5 CPU-minutes.
The 10 mohm drop is under 0.2 mV."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 3600
METER_OHM = 0.01


def metered_top(text):
    """kowtap_rx as kowtap_rx_metered, each block on its own supply port."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt kowtap_rx"))
    header = [lines[start]]
    index = start + 1
    while lines[index].startswith("+"):
        header.append(lines[index])
        index += 1
    body, blocks = [], []
    for line in lines[index:]:
        if line.lower().startswith(".ends"):
            break
        match = re.match(r"^(x\w+)\s+VDD\s", line, re.I)
        if match:
            blocks.append(match[1].lower())
            line = line[:match.start()] + f"{match[1]} vdd_{match[1].lower()} " + line[match.end():]
        body.append(line)
    if not blocks:
        raise ValueError("no block instance of kowtap_rx takes VDD as its first node")
    header[0] = header[0].replace("kowtap_rx", "kowtap_rx_metered", 1)
    header.append("+ " + " ".join(f"vdd_{block}" for block in blocks))
    return "\n".join(header + body + [".ends kowtap_rx_metered"]), blocks


def deck(blocks, top):
    power = (ROOT / "bench/power.sp").read_text()
    power = power.replace(".include ../spice/kowtap_rx.spice", top)
    power = re.sub(r"^\.include (common/\S+)", lambda match: f".include {ROOT / 'bench' / match[1]}", power, flags=re.M)
    power = power.replace("+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q kowtap_rx",
                          "+ half strobe ioutp ioutn qoutp qoutn cmp_i cmp_q\n+ "
                          + " ".join(f"vdd_{block}" for block in blocks) + " kowtap_rx_metered")
    meters = "\n".join(f"Rmeter_{block} vdd vdd_{block} {METER_OHM}" for block in blocks)
    power = power.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 {vdd}\n" + meters)
    # the supply node is not saved, so vdd stays the deck's scalar
    saves = " ".join(f"v(vdd_{block})" for block in blocks)
    reads = "\n".join(f"let drop_{block} = (vdd - v(vdd_{block})) / {METER_OHM}\n"
                      f"meas tran i_{block} avg drop_{block} from=$&from to=$&to\n"
                      f"let block_{block}_mw = i_{block} * vdd * 1e3\nprint block_{block}_mw" for block in blocks)
    power = power.replace("save i(vdd) v(ioutp) v(ioutn)", f"save i(vdd) {saves}")
    power = power.replace("print active_mw", "print active_mw\n" + reads)
    header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    title, rest = power.split("\n", 1)
    return title + "\n" + header + rest.replace("$ROOT", str(ROOT))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    top, blocks = metered_top((ROOT / "spice/kowtap_rx.spice").read_text())
    path = folder / "power_blocks.sp"
    path.write_text(deck(blocks, top))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "power_blocks.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*(Error|error:)", done.stdout + done.stderr, re.M):
        print(f"error: ngspice failed; see {folder / 'power_blocks.log'}", file=sys.stderr)
        sys.exit(1)
    values = {}
    for name in ["active_mw"] + [f"block_{block}_mw" for block in blocks]:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        if not found:
            print(f"error: no {name} in the run", file=sys.stderr)
            sys.exit(1)
        values[name] = float(found[-1])
        print(f"{name} = {values[name]:.3f}")
    print(f"blocks_sum_mw = {sum(value for name, value in values.items() if name.startswith('block_')):.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
