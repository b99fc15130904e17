"""Phase bench: the ring, its follower and network and the five level shifters, spacing of the ten phases."""

import sys

import numpy as np

from pll import measure, spicefiles, transistor
from pll.runner import Clock, run_ngspice

WINDOW = (60e-9, 100e-9)    # the ring settles within about 30 ns of its start
BAND, FINE = 30, 8     # near 400 MHz at the typical corner (the loop bench presets band 30, fine 7.8)

# phase k rises k tenths of a period after phase0: (ring node, output of its level shifter)
PHASES = [(0, "out"), (1, "out_b"), (2, "out"), (3, "out_b"), (4, "out"),
          (0, "out_b"), (1, "out"), (2, "out_b"), (3, "out"), (4, "out_b")]


def deck(folder, header, netlist, vdd, op_values, data):
    lines = transistor.ring_side("ring and level shifters", header, netlist, vdd, BAND, FINE, op_values, 0.7)
    for k in range(5):
        lines.append(f"xload{k} out{k} vdd 0 tspc_clock_load")
        lines.append(f"xload_b{k} out_b{k} vdd 0 tspc_clock_load")
    lines += transistor.transient(10e-12, WINDOW[1], data, [f"v({name}{k})" for k in range(5) for name in ("out", "out_b")])
    return "\n".join(lines) + "\n"


def spacing(edge_lists, start, stop):
    """Worst, even and odd spacing errors of ten phase edge lists, in seconds.

    Phase k's edge is the one nearest k tenths of a period after phase0's, so that two phases
    that cross under mismatch give a negative step rather than a lost edge.
    """
    reference = np.asarray(edge_lists[0])
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 3:
        raise measure.MeasureError("fewer than three periods of phase0 in the window")
    period = float(np.mean(np.diff(reference)))
    errors = {"even": [], "odd": []}
    for first in reference[:-1]:
        times = [first]
        for k, edges in enumerate(edge_lists[1:], start=1):
            edges = np.asarray(edges)
            if edges.size == 0:
                raise measure.MeasureError(f"phase {k} has no edge")
            nearest = edges[np.argmin(np.abs(edges - (first + k * period / 10)))]
            if abs(nearest - (first + k * period / 10)) > period / 4:
                raise measure.MeasureError(f"phase {k} has no edge within a quarter period of its place")
            times.append(float(nearest))
        for k in range(10):
            step = (times[k + 1] if k < 9 else first + period) - times[k]
            errors["even" if k % 2 == 0 else "odd"].append(step - period / 10)
    even, odd = np.asarray(errors["even"]), np.asarray(errors["odd"])
    return float(max(np.abs(even).max(), np.abs(odd).max())), float(np.mean(even)), float(np.mean(odd)), period


def main():
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    _, vdd, _ = spicefiles.corner()
    op_values = transistor.dac_operating_points(folder, header, netlist, vdd, [(BAND, FINE, 0)], "phases_op")[0]
    data = "phases.txt"
    run_ngspice(deck(folder, header, netlist, vdd, op_values, data), folder, "phases")
    names = [f"{name}{k}" for k in range(5) for name in ("out", "out_b")]
    t, traces = measure.read_columns(folder / data, names)
    edge_lists = [measure.edges(t, traces[f"{output}{node}"], vdd / 2) for node, output in PHASES]
    worst, even, odd, period = spacing(edge_lists, *WINDOW)
    print(f"frequency_mhz = {1e-6 / period:.6g}")
    print(f"spacing_error_ps = {worst * 1e12:.6g}")
    print(f"spacing_even_ps = {even * 1e12:.6g}")
    print(f"spacing_odd_ps = {odd * 1e12:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
