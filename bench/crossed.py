#!/usr/bin/env python3
# ============================================================================
# crossed.py    Block benches at the crossed corners
# ============================================================================

"""Usage: crossed.py [BENCH ...]

Runs each block bench of signoff/kowtap.toml (names starting blk_, stability_
and startup) once at each crossed corner below, outside the sign-off, and
writes what each printed to build/crossed/summary.txt. The configuration it
runs, build/crossed/crossed.toml, is generated from signoff/kowtap.toml with
the corners replaced."""

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/crossed"

# name, process, supply, temperature, resistors and capacitors
CORNERS = (
    ("ss_hot", "ss", 1.71, 85, "high"),
    ("ff_cold", "ff", 1.89, -40, "low"),
    ("ff_hot_low", "ff", 1.71, 85, "low"),
    ("ss_rc_low", "ss", 1.71, -40, "low"),
    ("ff_rc_high", "ff", 1.89, 85, "high"),
)


def block_benches(config):
    return [bench for bench in config["bench"]
            if bench["name"].startswith(("blk_", "stability_")) or bench["name"] == "startup"]


def configuration(config, benches):
    lines = ['kind = "models"', 'kit  = "sky130"', 'name = "crossed"', "",
             "[models]", 'no_liberty = "block benches at crossed corners, outside the sign-off"', "",
             "[library]", f"cells     = {config['library']['cells']!r}".replace("'", '"'),
             f'schematic = "{config["library"]["schematic"]}"', ""]
    for name, process, vdd, temp, passives in CORNERS:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
                  f"temp    = {temp}", f'res     = "{passives}"', f'cap     = "{passives}"', ""]
    for bench in benches:
        lines.append("[[bench]]")
        for key, value in bench.items():
            lines.append(f"{key} = {value!r}".replace("'", '"') if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    return "\n".join(lines)


def main(chosen):
    config = tomllib.loads((ROOT / "signoff/kowtap.toml").read_text())
    benches = [bench for bench in block_benches(config) if not chosen or bench["name"] in chosen]
    if chosen and len(benches) != len(chosen):
        print(f"error: unknown block bench among {' '.join(chosen)}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossed.toml"
    path.write_text(configuration(config, benches))
    summary, failed = [], 0
    for bench in benches:
        for corner in CORNERS:
            done = subprocess.run(["signoff", "sim", str(path), bench["name"], "--corner", corner[0]],
                                  cwd=ROOT, capture_output=True, text=True)
            printed = [line for line in done.stdout.splitlines() if line.startswith(f"{bench['name']} {corner[0]}")]
            status = "ran" if done.returncode == 0 and printed else "FAILED TO RUN"
            failed += status != "ran"
            title = f"== {bench['name']} at {corner[0]}: {status}"
            print(title, flush=True)
            summary.append(title)
            summary += printed or done.stdout.splitlines()[-5:] + done.stderr.splitlines()[-5:]
    (OUT / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"wrote {OUT / 'summary.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
