#!/usr/bin/env python3
# Blocks bench at crossed corners

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import parameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Crossings of the specification's ranges: process, supply, temperature, resistors and capacitors
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot_low_supply": ("ff", 1.71, 125, "low"),
    "ff_passives_high": ("ff", 1.89, -40, "high"),
    "ss_passives_low": ("ss", 1.71, 125, "low"),
}


def run(name):
    """Run the blocks bench at one crossing; its log is the record."""
    process, vdd, temp, rescap = CROSSINGS[name]
    folder = ROOT / "build" / "crossed" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(parameters.header_text(process, vdd, temp, rescap))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_CORNER=name, SIGNOFF_VDD=f"{vdd:g}",
                       SIGNOFF_TEMP=f"{temp:g}", NEWEL_RUN_DIR=str(folder))
    environment.pop("SIGNOFF_NETLIST", None)
    print(f"crossed: {name}, {process} at {vdd:g} V and {temp:g} C, resistors and capacitors {rescap}", flush=True)
    with open(folder / "blocks.log", "w") as log:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks.py")], cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    print(f"crossed: {name} ended with status {result.returncode}, log in {folder / 'blocks.log'}", flush=True)
    return result.returncode


def main():
    parser = argparse.ArgumentParser(description="Blocks bench at crossed corners, outside sign-off")
    parser.add_argument("names", nargs="*", help="crossings to run: " + ", ".join(CROSSINGS))
    options = parser.parse_args()
    unknown = [name for name in options.names if name not in CROSSINGS]
    if unknown:
        parser.error("no crossing " + ", ".join(unknown))
    options.names = options.names or list(CROSSINGS)
    statuses = [run(name) for name in options.names]
    return 1 if any(statuses) else 0


if __name__ == "__main__":
    sys.exit(main())
