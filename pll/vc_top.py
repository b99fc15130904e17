"""vc at the top code over the corners and the crossings of supply and temperature (make vc-top, a design run).

The loop bench's top run at each point: pll_core at band 31, fine 15 with the dither unit held on, its ring
running at pll_core's loads and prop at its rest gear; the mean vc over the bench's window and the frequency.
Each point's header comes from pll/headers.py with the process corner's own resistors and capacitors, and
ngspice starts with signoff's settings.
"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from pll import headers, spicefiles, transistor_loop
from pll.runner import ROOT, use_signoff_startup

FOLDER = ROOT / "build/vc_top"
RATIO = 8
# the process corners' own resistor and capacitor sets at the other ends of supply and temperature
CROSSINGS = [
    {"name": "ss_n40C_1v71", "process": "ss", "temp": -40, "vdd": 1.71, "res": "high", "cap": "high"},
    {"name": "ss_n40C_1v89", "process": "ss", "temp": -40, "vdd": 1.89, "res": "high", "cap": "high"},
    {"name": "ff_100C_1v71", "process": "ff", "temp": 100, "vdd": 1.71, "res": "low", "cap": "low"},
    {"name": "ff_100C_1v89", "process": "ff", "temp": 100, "vdd": 1.89, "res": "low", "cap": "low"},
]


def point(corner, cells):
    folder = FOLDER / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(headers.header(corner))
    netlist = spicefiles.design_netlist(folder / "cells.spice", cells)
    return transistor_loop.top_band(folder, header, netlist, float(corner["vdd"]), RATIO)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help="comma-separated point names")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    use_signoff_startup(FOLDER)
    corners = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())["corner"] + CROSSINGS
    if arguments.only:
        corners = [corner for corner in corners if corner["name"] in arguments.only.split(",")]
    cells = tomllib.loads((ROOT / "signoff/pll.toml").read_text())["library"]["cells"]
    with ThreadPoolExecutor(arguments.workers) as pool:
        runs = {corner["name"]: pool.submit(point, corner, cells) for corner in corners}
        for name, run in runs.items():
            frequency, vc = run.result()
            print(f"{name}: top code {frequency / 1e6:.2f} MHz, mean vc {vc:.4f} V", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
