"""Reading the netlists that signoff hands to a command bench, and the kit cells they lack."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def subcircuits(text):
    """{lower-case name: text} of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def used_cells(text):
    """Names of subcircuits that instances in the text call."""
    names = set()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def missing_kit_cells(*texts):
    """Kit standard cells that the texts call but do not define, as one netlist text."""
    defined, called = {}, set()
    for text in texts:
        defined |= subcircuits(text)
        called |= used_cells(text)
    wanted = sorted(name for name in called - set(defined) if name.startswith("sky130_fd_sc_hd__"))
    if not wanted:
        return ""
    kit = subcircuits(KIT_CELLS.read_text())
    absent = [name for name in wanted if name not in kit]
    if absent:
        raise FileNotFoundError(f"kit cells not found in {KIT_CELLS}: {', '.join(absent)}")
    return "\n".join(kit[name] for name in wanted) + "\n"


def signoff_inputs():
    """Header, netlist and run folder from signoff's environment, or the design-time stand-ins."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise RuntimeError("run under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set)")
    return Path(header), Path(netlist), Path(folder)


def corner():
    """Name, supply and temperature of the corner signoff runs."""
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set; run under signoff") from None


def _plain_words(line):
    """Instance name, nets and cell of a line, up to its first parameter (values may hold quoted spaces)."""
    words = []
    for word in line.split():
        if "=" in word:
            break
        words.append(word)
    return words


def mosfets_under(cells, cell, path, nets, selected, inside=False):
    """(device, [drain, gate, source, bulk nets]) of every 1.8 V kit MOSFET in the selected cells below cell.

    Thick-oxide devices (g5v0d10v5 and the like) are left out, since the 1.8 V limit does not bind them.

    cells maps lower-case subcircuit names to their text, path is the instance path of cell in the deck
    (xcore.xring), and nets maps the cell's ports to the deck's nets. Nets inside a cell are named by path.
    """
    text = re.sub(r"\n\+", " ", cells[cell])
    lines = text.split("\n")
    ports = [word.lower() for word in _plain_words(lines[0])[2:]]
    if len(ports) != len(nets):
        raise ValueError(f"{cell} has {len(ports)} ports, {len(nets)} nets given")
    outer = dict(zip(ports, nets))

    def net(name):
        name = name.lower()
        return "0" if name == "0" else outer.get(name, f"{path}.{name}")

    found = []
    for line in lines[1:]:
        words = _plain_words(line)
        if not words or words[0][0] not in "xX":
            continue
        model = words[-1].lower()
        name = f"{path}.{words[0].lower()}"
        if model.startswith("sky130_fd_pr__") and "fet" in model:
            if inside and "_01v8" in model:
                found.append((name, [net(word) for word in words[1:5]]))
        elif model in cells:
            found += mosfets_under(cells, model, name, [net(word) for word in words[1:-1]], selected,
                                   inside or model in selected)
    return found


def design_netlist(path, cells):
    """Write the cells' design-time netlists (make design's build/netlist/CELL.sub.spice) to path, in order, for
    runs outside signoff; return path."""
    path.write_text("".join((ROOT / f"build/netlist/{cell}.sub.spice").read_text() for cell in cells))
    return path
