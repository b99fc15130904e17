"""Corner headers for the design benches under benches/, from the corner table of the limits file and the crossings.

They load the kit's models as the sign-off header does, so that a design bench reads
`.include build/header/CORNER.spice` and runs from the project's root.
"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP = {"high": "high", "low": "low", None: "typical"}


def header(corner):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{LEVELS[res]}.spice",
             f"continuous/parameters_cap_{LEVELS[cap]}.spice",
             *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                "capacitors")),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* {corner['name']}, written by pll/headers.py",
             *(f".param {name}=1" if name.endswith("factor") else f".param {name}=0"
               for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor")),
             *(f".include {library / name}" for name in files),
             ".option seed=1 reltol=1e-3", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# crossings for make crossings: slow and cold, fast and hot at the low supply, and the kit's resistors and
# capacitors at the extreme opposite to the transistors, on either side
CROSSINGS = [
    {"name": "ss_n40C_1v80", "process": "ss", "temp": -40, "vdd": 1.8},
    {"name": "ff_100C_1v71", "process": "ff", "temp": 100, "vdd": 1.71},
    {"name": "ss_100C_1v71_rclow", "process": "ss", "temp": 100, "vdd": 1.71, "res": "low", "cap": "low"},
    {"name": "ff_n40C_1v89_rchigh", "process": "ff", "temp": -40, "vdd": 1.89, "res": "high", "cap": "high"},
]


def main(argv):
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"] + CROSSINGS}
    if len(argv) != 1 or argv[0] not in corners:
        print(f"usage: python3 -m pll.headers CORNER, one of {', '.join(corners)}", file=sys.stderr)
        return 2
    sys.stdout.write(header(corners[argv[0]]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
