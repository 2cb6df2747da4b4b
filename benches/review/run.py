#!/usr/bin/env python3
"""Run one design-review deck at one corner with plain ngspice.

The review decks are not sign-off benches. They reuse the benches' includes and the
top level, and run at the corners of the limits file with the same kit libraries, so
that the runs behind the design review table can be repeated with `make review`.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CELLS = ("input_network", "core", "loop_caps", "sense_ref", "output_network", "bias", "opamp", "dac", "q2bias",
         "level_shifter", "comparator", "coil")

# The corners of the limits file: process, resistor/capacitor/HBT corner, VDD, temperature, logic rail
CORNERS = {
    "tt": ("tt", "typ", 2.0, 27, 1.2),
    "slow_cold": ("ss", "wcs", 1.8, -40, 1.08),
    "slow_hot": ("ss", "wcs", 1.8, 85, 1.08),
    "fast_hot": ("ff", "bcs", 2.2, 85, 1.32),
}


def header(corner, vdd=None, temp=None):
    process, passive, corner_vdd, corner_temp, vlogic = CORNERS[corner]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    vdd = corner_vdd if vdd is None else vdd
    temp = corner_temp if temp is None else temp
    lines = [f"* review run at {corner}, {vdd} V, {temp} C",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passive}",
             f".lib {models}/cornerCAP.lib cap_{passive}",
             f".lib {models}/cornerHBT.lib hbt_{passive}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 method=gear",
             f".temp {temp}",
             f".param vdd={vdd}",
             f".param vlogic={vlogic}"]
    return "\n".join(lines) + "\n"


def inline(path, seen=()):
    """The deck with every .include of the project pasted in and $ROOT replaced."""
    if path in seen:
        raise SystemExit(f"run.py: {path} includes itself")
    out = []
    with open(path) as handle:
        for line in handle:
            line = line.replace("$ROOT", ROOT)
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1).startswith(ROOT):
                out.append(inline(match.group(1), seen + (path,)))
            else:
                out.append(line)
    return "".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--extracted", help="extracted core netlist to simulate in place of the schematic core")
    args = parser.parse_args()

    os.makedirs(args.folder, exist_ok=True)
    sources = {cell: os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in CELLS}
    if args.extracted:
        sources["core"] = os.path.abspath(args.extracted)
    cells = "".join(inline(sources[cell]) for cell in CELLS)
    deck = inline(os.path.abspath(args.deck))
    title, _, body = deck.partition("\n")
    text = title + "\n" + header(args.corner, args.vdd, args.temp) + cells + body
    with open(os.path.join(args.folder, "run.sp"), "w") as handle:
        handle.write(text)
    kit_init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit_init, os.path.join(args.folder, ".spiceinit"))
    env = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=os.path.abspath(args.folder))
    with open(os.path.join(args.folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"run.py: ngspice ended with {result.returncode}; see {args.folder}/run.log", file=sys.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
