"""Results made once a corner and read by every bench that needs them in one sign-off run.

Each bench folder of signoff is OUT/spec/BENCH/RUN, and signoff empties OUT at the start of every run, so a
result kept in OUT/spec/shared/NAME_KEY never outlives its run. The key is a hash of what the result depends
on (the corner's header without mismatch, the cells and the supply), so two benches share a result only
where their runs would be the same deck. The first bench to ask takes a lock and makes the result; the others
wait for it and read it. If the first one failed, the next one makes it on its own.
"""

import fcntl
import hashlib
import json
import re
from pathlib import Path

from pll.runner import Clock, RunError

FOLDER = "shared"


def nominal_header(text):
    """The corner's header without mismatch: the switch off and the seed at 1, comment lines dropped.

    A mismatch sample's header differs from its corner's only in the comment, the mismatch switch and the
    seed, which draws nothing while the switch is off.
    """
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    switches = [k for k, line in enumerate(lines) if re.fullmatch(r"\.param\s+MC_MM_SWITCH\s*=\s*[01]", line.strip())]
    if len(switches) != 1:
        raise RunError("the corner's header does not hold exactly one '.param MC_MM_SWITCH=0|1' line")
    lines[switches[0]] = ".param MC_MM_SWITCH=0"
    return "\n".join(re.sub(r"\bseed\s*=\s*\d+", "seed=1", line) for line in lines) + "\n"


def is_sample(text):
    """True when the header switches mismatch on."""
    nominal_header(text)
    return bool(re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", text, re.MULTILINE))


def cells_text(netlist_text):
    """The cells without comment lines (signoff names the bench in the first one)."""
    return "\n".join(line for line in netlist_text.splitlines() if not line.lstrip().startswith("*"))


def key(header_text, netlist_text, vdd):
    """Hash of the nominal header, the cells and the supply."""
    text = nominal_header(header_text) + cells_text(netlist_text) + repr(float(vdd))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def once(bench_folder, name, header, netlist, vdd, make, log):
    """make(folder, header) once for every bench at this corner; its JSON-able result, made or read.

    make runs in the shared folder with the nominal header written there, and returns what is kept.
    """
    header_text, netlist_text = Path(header).read_text(), Path(netlist).read_text()
    shared = Path(bench_folder).resolve().parent.parent / FOLDER / f"{name}_{key(header_text, netlist_text, vdd)}"
    shared.mkdir(parents=True, exist_ok=True)
    saved = shared / "result.json"
    with open(shared / "lock", "w") as lock:
        waited = Clock()
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            log(f"{name} read from {shared}, made there by another run at this corner "
                f"(waited {waited.figures()['wall_s']:.0f} s)")
            return json.loads(saved.read_text())
        log(f"{name} made in {shared}")
        shared_header = shared / "header.spice"
        shared_header.write_text(nominal_header(header_text))
        result = make(shared, shared_header)
        saved.write_text(json.dumps(result, indent=1) + "\n")
        return result
