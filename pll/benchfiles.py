"""Includes of the plain bench decks under benches/ at one design point and corner, for runs by hand."""

import sys
import tomllib

import numpy as np

from pll import model_params, osc, spicefiles, transistor
from pll.runner import write_includes

ROOT = transistor.ROOT
FOLDER = ROOT / "build/bench"
TOP = (31, 15)
# the ring's load on vc at the top band (vc over the follower's current) and vc near 400 MHz, both at the
# typical corner, as the model bench reads them
LOAD_OHMS = 980
DIVIDER_VC = 0.87
SWEEP_TOPS = [420e6, 430e6, 440e6, 450e6]


def main(argv):
    corner = argv[0] if argv else "tt_027C_1v80"
    corners = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())["corner"]}
    if corner not in corners:
        print(f"usage: python3 -m pll.benchfiles [CORNER], one of {', '.join(corners)}", file=sys.stderr)
        return 2
    vdd = float(corners[corner]["vdd"])
    header = ROOT / f"build/header/{corner}.spice"
    cells = tomllib.loads((ROOT / "signoff/pll.toml").read_text())["library"]["cells"]
    FOLDER.mkdir(parents=True, exist_ok=True)
    netlist = spicefiles.design_netlist(FOLDER / "cells.spice", cells)

    op_values = transistor.dac_operating_points(FOLDER, header, netlist, vdd, [(*TOP, 0)], "dac_op")[0]
    decks = {
        "core_point": transistor.core_includes(FOLDER / "core_point", header, netlist, vdd, 4,
                                               transistor.control_levels(*TOP), op_values, 20e-12,
                                               transistor.RING_WINDOW[1]),
        "ring_side": transistor.ring_includes(FOLDER / "ring_side", header, netlist, vdd, *TOP, op_values,
                                              model_params.FIT_WINDOW[1]),
        "dac_sweep": model_params.sweep_includes(FOLDER / "dac_sweep", header, netlist,
                                                 [(band, fine, 0) for band in range(32) for fine in (0, 15)], vdd),
        "network_step": model_params.network_step_includes(FOLDER / "network_step", header, netlist, vdd, (30, 8),
                                                           (30, 9), 0, model_params.TRACK_STOP, LOAD_OHMS),
        "detector": model_params.detector_includes(FOLDER / "detector", header, netlist, vdd,
                                                   [edge + model_params.SKEW_GUESS for edge in model_params.DETECTOR_EDGES],
                                                   model_params.DETECTOR_STOP),
        "divider_delay": model_params.divider_includes(FOLDER / "divider_delay", header, netlist, vdd, DIVIDER_VC),
    }
    edges, segments = osc.sweep_edges(np.asarray(SWEEP_TOPS), 8)
    decks["divider_sweep"] = osc.divider_includes(FOLDER / "divider_sweep", header, netlist, vdd, 8, edges,
                                                  segments[-1][1] + 1e-9)
    for deck, includes in decks.items():
        write_includes(FOLDER / deck, includes)
    for deck in ["dac_op", *decks]:
        print(f"cd {FOLDER.relative_to(ROOT)}/{deck} && ngspice -b ../../../benches/{deck}.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
