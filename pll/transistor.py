"""Decks around pll_core: the static oscillator points that set the preset codes, and the closed loop."""

import os
import re
import threading
from pathlib import Path

from pll import loopdeck, spicefiles
from pll.runner import RunError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
HI = [f"coarse_hi_b{k}" for k in range(3)]
LO = [f"coarse_lo_b{k}" for k in range(7)]
FINE = [f"fine_b{k}" for k in range(15)]
CONTROLS = [*HI, *LO, *FINE, "dither_b", "bypass", "gear0", "gear1", "div_rst_b", "ring_enable"]
SENSED = ["ref_clk", "mod_clk", "bb", "state0", "state1", "state2", "rst_b"]
PHASES = [f"phase{k}" for k in range(10)]
GEAR_REST = 3
# the levels above the leaf cells, in the order a deck includes them
UPPER_LEVELS = [ROOT / "spice/ring_core.spice", ROOT / "spice/ring_phases.spice", ROOT / "spice/pll_core.spice"]


def core_instance():
    ports = ["vdd", "0", "ref_in", "ratio0", "ratio1", *(f"{name}_in" for name in CONTROLS), *SENSED, *PHASES, "vi", "vc", "fb"]
    lines, line = [], "xcore"
    for port in ports:
        if len(line) > 90:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line + " pll_core")
    return "\n".join(lines)


def control_levels(band, fine, dither=0, bypass=1, gear=GEAR_REST, div_run=1, enable=1):
    """Logic levels of the control inputs for static codes (active-low units)."""
    levels = {}
    for k in range(3):
        levels[HI[k]] = 0 if k < band // 8 else 1
    for k in range(7):
        levels[LO[k]] = 0 if k < band % 8 else 1
    for k in range(15):
        levels[FINE[k]] = 0 if k < fine else 1
    levels["dither_b"] = 0 if dither else 1
    levels["bypass"] = bypass
    levels["gear0"], levels["gear1"] = gear & 1, gear >> 1
    levels["div_rst_b"] = div_run
    levels["ring_enable"] = enable
    return levels


def includes(folder, header, netlist):
    """Include lines for the corner, the cells, the kit cells they lack and the levels above."""
    kit = spicefiles.missing_kit_cells(netlist.read_text(), *(path.read_text() for path in UPPER_LEVELS))
    write_once(folder / "kit_cells.spice", kit)
    return "\n".join([f'.include "{header}"', f'.include "{netlist}"', '.include "kit_cells.spice"',
                      *(f'.include "{path}"' for path in UPPER_LEVELS)])


def write_once(path, text):
    """Write through a temporary name, so that a deck started alongside never reads half a file."""
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def ratio_sources(vdd, ratio):
    code = loopdeck.RATIO_CODE[ratio]
    return f"vratio0 ratio0 0 {vdd * (code & 1)}\nvratio1 ratio1 0 {vdd * (code >> 1)}"


def dac_op_deck(folder, header, netlist, vdd, points):
    """Operating points of vc_dac alone at each (band, fine, dither) point; prints its node voltages."""
    netlist_text = netlist.read_text()
    kit = spicefiles.missing_kit_cells(netlist_text)
    write_once(folder / "dac_kit_cells.spice", kit)
    ports = ["vdd", "0", "vref", "vi", *HI, *LO, *FINE, "dither_b", "bypass"]
    first = control_levels(*points[0])
    # the bandgap's op fails gmin stepping and only source stepping finds it, so gmin stepping is skipped
    lines = ["vc_dac operating points", f'.include "{header}"', f'.include "{netlist}"', '.include "dac_kit_cells.spice"',
             VREF_NODESET, ".option gminsteps=0 noopiter", f"vsupply vdd 0 {vdd}", "xbandgap vdd 0 vref bandgap"]
    lines += [f"v{name} {name} 0 {vdd * first[name]}" for name in [*HI, *LO, *FINE, "dither_b", "bypass"]]
    lines.append("xdac " + " ".join(ports) + " vc_dac")
    lines += [".control", "set num_threads=1"]
    for index, point in enumerate(points):
        levels = control_levels(*point)
        lines += [f"alter v{name} dc={vdd * levels[name]}" for name in [*HI, *LO, *FINE, "dither_b", "bypass"]]
        lines += ["op", f"echo point {index}", "print all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_op_prints(text, points, vdd):
    """[{node: volts}] for each 'point N' block of an operating point log, one for each of the given points.

    Each block must show the control levels of its own point, because a failed op leaves the previous
    point's vectors in place and print all shows them again.
    """
    parts = re.split(r"(?m)^point (\d+)\s*$", text)
    shown = [int(index) for index in parts[1::2]]
    if shown != list(range(len(points))):
        raise RunError(f"the log shows points {shown} for {len(points)} operating points")
    controls = [*HI, *LO, *FINE, "dither_b", "bypass"]
    results = []
    for point, block in zip(points, parts[2::2]):
        values = {}
        for name, value in re.findall(r"(?m)^(\S+)\s+=\s+(.*?)\s*$", block):
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise RunError(f"garbled value {value!r} for {name} at point {point}") from None
        if "vi" not in values:
            raise RunError(f"the operating point at {point} printed no vi")
        levels = control_levels(*point)
        for name in controls:
            if name not in values or abs(values[name] - vdd * levels[name]) > 1e-3:
                raise RunError(f"the operating point printed for {point} does not show its own control levels")
        results.append(values)
    return results


def dac_operating_points(folder, header, netlist, vdd, points, name):
    """The network's operating points at each (band, fine, dither) point, from one ngspice run."""
    run_ngspice(dac_op_deck(folder, header, netlist, vdd, points), folder, name)
    return parse_op_prints((folder / f"{name}.log").read_text(), points, vdd)


# the kit's high-value poly has a voltage coefficient that lets the op settle with the reset divider at
# hundreds of volts, so its nodes start from ground
POR_NODESETS = [".nodeset v(xcore.xpor.top)=0 v(xcore.xpor.sense)=0 v(xcore.xpor.floor_tap)=0"]
# without a hint near its output the bandgap's op can settle in a false state (vi 0.63 V at band 0 at the
# typical corner), so decks that hold it start its output near 1.22 V
VREF_NODESET = ".nodeset v(vref)=1.22"


def enable_source(name, node, vdd):
    """ring_enable low for the operating point and raised at ENABLE_AT, which starts the ring."""
    start = loopdeck.ENABLE_AT
    return f"{name} {node} 0 pwl(0 0 {start:.3e} 0 {start + 0.1e-9:.3e} {vdd})"


def _common(title, folder, header, netlist, vdd, ratio):
    return [title, includes(folder, header, netlist), ".option method=trap klu",
            f"vsupply vdd 0 {vdd}", ratio_sources(vdd, ratio), core_instance(), *POR_NODESETS,
            ".nodeset v(xcore.vref)=1.22"]


def initial_conditions(op_values, prefix="xcore.xvc_dac.", nodes=("vi",), bandgap="xcore.xbandgap.",
                       vref="xcore.vref"):
    """.ic lines for the network's and the bandgap's inner nodes and the named core nodes from operating point
    values, or none. The bandgap's are given as well, because under signoff's HSPICE compatibility mode the
    core's own op started cold can settle with the bandgap in a false state (vref 2.8 V at band 0, typical
    corner, in the start bench) and the transient then fails at its first time point.
    """
    if op_values is None:
        return []
    return [f".ic v({node})={op_values[key]:.6g}" for key, node in held_nodes(op_values, prefix, nodes, bandgap, vref)]


def held_nodes(op_values, prefix="xcore.xvc_dac.", nodes=("vi",), bandgap="xcore.xbandgap.", vref="xcore.vref"):
    """(key, node) of each value that initial_conditions starts, in the same naming."""
    pairs = []
    for name in sorted(op_values):
        if name.startswith("xdac."):
            pairs.append((name, prefix + name[len("xdac."):]))
        elif name.startswith("xbandgap."):
            pairs.append((name, bandgap + name[len("xbandgap."):]))
    if "vref" in op_values:
        pairs.append(("vref", vref))
    pairs += [(node, node) for node in nodes]
    return pairs


def snapshot_lines(op_values, window):
    """Control lines that print the mean of each started node over window, after the transient, as snap_N."""
    return [f"meas tran snap_{index} avg v({node}) from={window[0]:.4e} to={window[1]:.4e}"
            for index, (_, node) in enumerate(held_nodes(op_values))]


def parse_snapshot(text, op_values):
    """{key: volts} of the running network and bandgap from the snap_N lines of a log (snapshot_lines)."""
    found = dict(re.findall(r"(?m)^snap_(\d+)\s*=\s*(\S+)", text))
    values = {}
    for index, (key, node) in enumerate(held_nodes(op_values)):
        if str(index) not in found:
            raise RunError(f"the run printed no running value of {node}")
        try:
            values[key] = float(found[str(index)])
        except ValueError:
            raise RunError(f"garbled running value {found[str(index)]!r} of {node}") from None
    return values


OSCILLATOR_TRACES = ["v(phase0)", "v(fb)", "v(vc)", "v(vi)", "i(vsupply)"]

# the cell's bootstrap capacitors are restored within a half cycle, so the ring settles in about 30 ns;
# benches read 40 to 70 ns after start (band 0 longer, see model_params.window_for)
RING_WINDOW = (40e-9, 70e-9)


def transient(step, stop, data_file, vectors, saved=(), after=()):
    """Control lines of one transient run that writes the vectors to data_file; saved are kept as well but not
    written, and the after lines run once the transient is done.

    Only these vectors are saved, because ngspice otherwise keeps every node of the deck at every time point,
    which for the core adds about 28 kB a point (0.9 GB over the ten-cycle loop run).
    """
    listed = " ".join(vectors)
    kept = " ".join([*vectors, *saved])
    return [".control", "set num_threads=1", f"save {kept}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
            f"wrdata {data_file} {listed}", *after, ".endc", ".end"]


# vc starts this far below vi where no running vc has been read yet: a little more than the follower's running
# drop at the corners seen (0.578 V at the typical corner's top band), since vc settles fast from below its
# running value and slowly from above (vc_start)
FOLLOWER_DROP_GUESS = 0.62


def vc_start(volts):
    """.ic line that starts vc at or a little below its running value.

    Before the enable the ring draws almost nothing, so the operating point leaves vc where the follower
    barely conducts, at about 0.80 V at the typical corner's top band, on a node so weakly held that decks
    differing in the sixth digit of their initial conditions found it 3.5 mV apart. Started from there, vc
    falls below its running value once the ring runs and creeps back over hundreds of nanoseconds; started at
    or below the running value it settles within 20 ns (design notes, start of the ring's supply).
    """
    return [] if volts is None else [f".ic v(vc)={volts:.6g}"]


def oscillator_deck(folder, header, netlist, vdd, ratio, levels, op_values, step, stop, data_file,
                    vectors=OSCILLATOR_TRACES, snapshot=None):
    """pll_core with static codes, to read the oscillator frequency at one point; with snapshot (a time window)
    the log also shows the mean of each started node over that window (parse_snapshot)."""
    lines = _common("oscillator at static codes", folder, header, netlist, vdd, ratio)
    lines.append("vref ref_in 0 0")
    lines += [f"v{name}_in {name}_in 0 {vdd * level}" for name, level in levels.items() if name != "ring_enable"]
    if levels["ring_enable"]:
        lines.append(enable_source("vring_enable_in", "ring_enable_in", vdd))
    else:
        lines.append("vring_enable_in ring_enable_in 0 0")
    lines += initial_conditions(op_values)
    saved, after = [], []
    if snapshot is not None:
        saved = [f"v({node})" for _, node in held_nodes(op_values) if f"v({node})" not in vectors]
        after = snapshot_lines(op_values, snapshot)
    lines += transient(step, stop, data_file, vectors, saved, after)
    return "\n".join(lines) + "\n"


TRACES = ["ref", "fb", "lock", "gear0", "gear1", "bb", "vc", "vi", "supply", "bypass", "phase0"]


def loop_deck(folder, header, netlist, vdd, ratio, library, band, code, edges, op_values, step, stop, data_file, track=False):
    """The closed loop: pll_core on transistors, the logic through d_cosim from preset codes."""
    lines = _common("closed loop on transistors", folder, header, netlist, vdd, ratio)
    lines.append(loopdeck.reference_source("vref", "ref_source", edges, high=vdd, edge=1e-9))
    lines.append("rref ref_source ref_in 50")
    sensed = {name: f"d_{name}" for name in SENSED}
    sensed["rst_b"] = "d_por_b"
    lines.append(f"asense [{' '.join(SENSED)}] [{' '.join(sensed.values())}] to_digital")
    # the power-on reset has long finished, so the bench resets the logic once more at the start
    lines.append(f"vstart start 0 pwl(0 0 {loopdeck.RESET_END:.3e} 0 {loopdeck.RESET_END + 0.1e-9:.3e} {vdd})")
    lines.append("astart [start] [d_start] to_digital")
    lines.append("areset [d_por_b d_start] d_rst_b reset_and")
    lines.append(".model reset_and d_and(rise_delay=10p fall_delay=10p)")
    lines.append(f".ic v(xcore.xpor.timer)={vdd}")
    outputs = {name: f"d_{name}" for name in loopdeck.LOGIC_OUTPUTS}
    inputs = {"ref_clk": "d_ref_clk", "mod_clk": "d_mod_clk", "rst_b": "d_rst_b", "bb": "d_bb",
              "state0": "d_state0", "state1": "d_state1", "state2": "d_state2"}
    lines.append(loopdeck.logic_block(library, ratio, band, code, inputs, outputs, track))
    # the held fine code is the preset's whole units with the modulator's dither pattern of its fraction: with
    # the whole units alone and the dither off, a fraction of 0.79 pulled the fine node 0.3 unit low
    lines += loopdeck.held_codes(CONTROLS, control_levels(band, code >> 10, div_run=0), code, ratio, "d_", "h_", vdd)
    driven = [f"h_{name}" for name in CONTROLS]
    lines.append(f"adrive [{' '.join(driven)}] [{' '.join(f'{name}_in' for name in CONTROLS)}] to_analog")
    lines.append("awatch [d_lock d_gear0 d_gear1 d_bypass] [lock_a gear0_a gear1_a bypass_a] to_analog")
    lines.append(f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)")
    lines.append(f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)")
    lines += initial_conditions(op_values)
    lines += transient(step, stop, data_file, ["v(ref_clk)", "v(fb)", "v(lock_a)", "v(gear0_a)", "v(gear1_a)", "v(bb)",
                                               "v(vc)", "v(vi)", "i(vsupply)", "v(bypass_a)", "v(phase0)"])
    return "\n".join(lines) + "\n"


def ring_side(title, header, netlist, vdd, band, fine, op_values, includes=()):
    """Deck lines of the core's ring side at static codes: bandgap, network, follower, ring and the ten level
    shifters, each phase loaded as the divider's input, the ring enabled at loopdeck.ENABLE_AT. op_values are
    the network's operating point at these codes.
    """
    levels = control_levels(band, fine)
    dac_inputs = [*HI, *LO, *FINE, "dither_b", "bypass"]
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{name}"' for name in includes),
             *(f'.include "{path}"' for path in UPPER_LEVELS),
             ".option method=trap", VREF_NODESET, f"vsupply vdd 0 {vdd}", "xbandgap vdd 0 vref bandgap"]
    lines += [f"v{name} {name} 0 {vdd * levels[name]}" for name in dac_inputs]
    lines.append("xvc_dac vdd 0 vref vi " + " ".join(dac_inputs) + " vc_dac")
    lines.append("xfollower vdd vi vc 0 follower")
    lines.append(enable_source("venable", "enable", vdd))
    lines.append("xphases vc enable vdd 0 " + " ".join(f"out{k}" for k in range(10)) + " ring_phases")
    lines += [f"xload{k} out{k} vdd 0 tspc_clock_load" for k in range(10)]
    lines += initial_conditions(op_values, prefix="xvc_dac.", bandgap="xbandgap.", vref="vref")
    return lines
