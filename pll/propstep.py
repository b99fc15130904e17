"""Proportional step bench: vc moved by the tracking pair, 5 ns and 300 ns after bb toggles."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pll import measure, spicefiles, transistor
from pll.loop import RunError, run_ngspice

BAND, FINE = 31, 8
TOGGLE = 200e-9
EARLY, LATE = 5e-9, 300e-9
STOP = TOGGLE + LATE + 30e-9


def deck(folder, header, netlist, vdd, op_values, toggle, data, band=BAND, fine=FINE, stop=STOP, vc_start=0.6):
    levels = transistor.control_levels(band, fine)
    dac_inputs = [*transistor.HI, *transistor.LO, *transistor.FINE, "dither_b", "bypass"]
    kit = transistor.spicefiles.missing_kit_cells(netlist.read_text(), "xdrive a bb_n 0 0 vdd vdd bb sky130_fd_sc_hd__inv_2")
    transistor.write_once(folder / "prop_kit_cells.spice", kit)
    edge = f"pwl(0 {vdd} {toggle:.4e} {vdd} {toggle + 100e-12:.4e} 0)" if toggle else f"dc {vdd}"
    lines = ["proportional step", f'.include "{header}"', f'.include "{netlist}"', '.include "prop_kit_cells.spice"',
             f'.include "{transistor.ROOT / "spice/ring_core.spice"}"',
             f'.include "{transistor.ROOT / "spice/pll_core.spice"}"', ".option method=trap", f"vsupply vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 {vdd * levels[name]}" for name in dac_inputs]
    lines.append("xvc_dac vdd 0 vi " + " ".join(dac_inputs) + " vc_dac")
    lines.append("xfollower vdd vi vc 0 follower")
    lines.append("xring vc vdd 0 node0 node1 node2 node3 node4 node_b0 node_b1 node_b2 node_b3 node_b4 ring_core")
    for k in range(5):
        lines.append(f"xphase_ls{k} node{k} node_b{k} out{k} out_b{k} vc vdd 0 phase_ls")
    # bb falls at the toggle, so the tracking pair goes from both units on to none
    lines += [f"vbb bb_source 0 {edge}", "rbb bb_source bb_in 100",
              "xbb_b bb_in 0 0 vdd vdd bb_b sky130_fd_sc_hd__inv_2", "xbb bb_b 0 0 vdd vdd bb sky130_fd_sc_hd__inv_2",
              "vgear0 gear0 0 0", "vgear1 gear1 0 0", "xprop vdd vc bb bb_b gear0 gear1 0 prop"]
    lines += transistor.initial_conditions(op_values, prefix="xvc_dac.")
    lines += transistor.ring_start(vc_start, prefix="xring", nets="")
    lines += [".control", "set num_threads=1", f"tran 20p {stop:.4e} 0 20p", f"wrdata {data} v(vc) v(node0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_mean(t, v, edges, centre, cycles):
    """Mean of v over whole ring cycles centred on centre, so that the ring's own ripple cancels."""
    edges = np.asarray(edges)
    if edges.size < cycles + 1:
        raise measure.MeasureError("too few ring cycles around the averaging window")
    period = float(np.median(np.diff(edges)))
    first = edges[edges <= centre - cycles * period / 2]
    if first.size == 0 or np.sum(edges > first[-1]) < cycles:
        raise measure.MeasureError("too few ring cycles around the averaging window")
    start = first[-1]
    stop = edges[edges > start][cycles - 1]
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise measure.MeasureError("too few points to average vc over a cycle")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def main():
    header, netlist, folder = spicefiles.signoff_inputs()
    _, vdd, _ = spicefiles.corner()
    run_ngspice(transistor.dac_op_deck(folder, header, netlist, vdd, [(BAND, FINE, 0)]), folder, "prop_op")
    op_values = transistor.parse_op_prints((folder / "prop_op.log").read_text())[0]

    def one(toggle, name):
        run_ngspice(deck(folder, header, netlist, vdd, op_values, toggle, f"{name}.txt"), folder, name)
        return measure.read_columns(folder / f"{name}.txt", ["vc", "node0"])

    with ThreadPoolExecutor(2) as pool:
        stepped, still = pool.submit(one, TOGGLE, "prop_toggle"), pool.submit(one, None, "prop_still")
        (t1, a), (t2, b) = stepped.result(), still.result()
    edges_stepped, edges_still = measure.edges(t1, a["node0"], 0.3), measure.edges(t2, b["node0"], 0.3)
    steps = []
    for delay, cycles in ((EARLY, 1), (LATE, 8)):
        centre = TOGGLE + delay
        steps.append(cycle_mean(t1, a["vc"], edges_stepped, centre, cycles) - cycle_mean(t2, b["vc"], edges_still, centre, cycles))
    if steps[0] == 0:
        raise RunError("the tracking pair moved vc by nothing 5 ns after the toggle")
    print(f"step_5ns_uv = {steps[0] * 1e6:.6g}")
    print(f"step_300ns_uv = {steps[1] * 1e6:.6g}")
    print(f"step_ratio = {steps[1] / steps[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
