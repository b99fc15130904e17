"""Start bench: pll_core at band 0, the ring with no initial conditions and enabled; time to full swing and stress."""

import sys
import tomllib

import numpy as np

from pll import loopdeck, measure, osc, spicefiles, transistor
from pll.runner import Clock, use_signoff_startup

STRESS_WINDOW = 50e-9
# the run ends 80 ns after time zero: the traces of the CI run of 09ec97c, cut at 80 ns instead of 150 ns, gave
# the same start time within 0.01 ns at every corner and in a mismatch sample
STOP = 80e-9
STEADY = 30e-9      # the last part of the run, whose swing counts as full
FULL_SHARE = 0.9
NODES = [f"xcore.xphases.{chain}{k}" for chain in ("node", "node_b") for k in range(5)]


def full_swing_time(time_axis, traces, names, start, share=FULL_SHARE, steady=STEADY):
    """Time from start until every node has swung share of its steady range within one of its own cycles."""
    latest = None
    for name in names:
        wave = np.asarray(traces[name])
        late = time_axis >= time_axis[-1] - steady
        low, high = float(wave[late].min()), float(wave[late].max())
        rising = measure.edges(time_axis, wave, (low + high) / 2)
        rising = rising[rising > start]
        if rising.size < 3:
            raise measure.MeasureError(f"{name} does not oscillate after the enable")
        for first, last in zip(rising[:-1], rising[1:]):
            cycle = (time_axis >= first) & (time_axis <= last)
            if wave[cycle].max() - wave[cycle].min() >= share * (high - low):
                break
        else:
            raise measure.MeasureError(f"{name} never swings {100 * share:.0f}% of its range")
        latest = last if latest is None else max(latest, last)
    return latest - start


def start_run(folder, header, netlist, vdd):
    """pll_core at band 0 from the enable: start time, worst terminal pair in the stress window and where."""
    devices = osc.stressed_devices(netlist)
    nets = sorted({net for _, terminals in devices for net in terminals} - {"0"} | set(NODES))
    # the network and the bandgap start from their own operating point at band 0; the ring, its level
    # shifters and every other block have no initial condition
    op_values = transistor.dac_operating_points(folder, header, netlist, vdd, [(0, 0, 0)], "start_op")[0]
    transistor.oscillator_point(folder / "start", header, netlist, vdd, 4, transistor.control_levels(0, 0), op_values,
                                20e-12, STOP, [f"v({net})" for net in nets])
    t, traces = measure.read_columns(folder / "start" / "core_point.txt", nets)
    enable = loopdeck.ENABLE_AT
    try:
        start_time = full_swing_time(t, traces, NODES, enable)
    except measure.MeasureError as error:
        # a ring that never reaches full swing gets the whole run after the enable, a lower bound that fails
        # the row, rather than no figure
        start_time = float(t[-1]) - enable
        print(f"* {error}; start_ns is the time from the enable to the end of the run, a lower bound")
    worst, where = osc.stress(t, traces, devices, enable, enable + STRESS_WINDOW)
    return start_time, worst, where


def main():
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    _, vdd, _ = spicefiles.corner()
    start_time, worst, where = start_run(folder, header, netlist, vdd)
    print(f"* worst terminal pair in the first {STRESS_WINDOW * 1e9:.0f} ns after the enable: {where}")
    print(f"start_ns = {start_time * 1e9:.6g}")
    print(f"start_stress_v = {worst:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


def missed_limits(start_time, worst, where, stress_limit, time_limit):
    """What the start check misses, one phrase a limit."""
    missed = []
    if worst > stress_limit:
        missed.append(f"stress {worst:.4g} V over {stress_limit:g} V at {where}")
    if start_time > time_limit:
        missed.append(f"start {start_time * 1e9:.4g} ns over {time_limit * 1e9:g} ns")
    return missed


def check(corner):
    """The start bench's deck at one corner outside signoff, judged against the start rows' limits.

    It runs on make design's header and the netlists of the configuration's cells, under signoff's own ngspice
    start-up settings, which move the ring's frequency by 1.3% (design notes, behavioural model). Exit 1 when a
    limit is missed.
    """
    clock = Clock()
    root = transistor.ROOT
    corners = {entry["name"]: entry for entry in tomllib.loads((root / "signoff/pll.limits.toml").read_text())["corner"]}
    config = tomllib.loads((root / "signoff/pll.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    folder = root / "build/start_check" / corner
    folder.mkdir(parents=True, exist_ok=True)
    use_signoff_startup(folder)
    netlist = spicefiles.design_netlist(folder / "cells.spice", config["library"]["cells"])
    header = root / f"build/header/{corner}.spice"
    start_time, worst, where = start_run(folder, header, netlist, float(corners[corner]["vdd"]))
    stress_limit, time_limit = rows["start_stress"]["max"], rows["ring_start"]["max"] * 1e-9
    print(f"start_ns = {start_time * 1e9:.6g}")
    print(f"start_stress_v = {worst:.6g} ({where})")
    missed = missed_limits(start_time, worst, where, stress_limit, time_limit)
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    if missed:
        print(f"start check failed at {corner}: {'; '.join(missed)}")
        return 1
    print(f"start check passed at {corner}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--check"] and len(sys.argv) == 3:
        sys.exit(check(sys.argv[2]))
    sys.exit(main())
