"""Phase bench: pll_core at the codes that give 400 MHz at the corner, spacing of its ten phases."""

import sys

import numpy as np

from pll import measure, spicefiles, transistor, transistor_loop
from pll.runner import Clock, run_ngspice

RATIO = 8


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

    def log(text):
        print(f"* {text}", flush=True)

    band, code, _, _ = transistor_loop.preset(folder, header, netlist, vdd, RATIO, log)
    fine = min(int(round(code / 1024)), 15)
    log(f"phases read at band {band}, fine {fine}")
    op_values = transistor.dac_operating_points(folder, header, netlist, vdd, [(band, fine, 0)], "phases_op")[0]
    names = [f"phase{k}" for k in range(10)]
    data = "phases.txt"
    deck = transistor.oscillator_deck(folder, header, netlist, vdd, RATIO, transistor.control_levels(band, fine),
                                      op_values, 10e-12, transistor.RING_WINDOW[1], data,
                                      [f"v({name})" for name in names])
    run_ngspice(deck, folder, "phases")
    t, traces = measure.read_columns(folder / data, names)
    edge_lists = [measure.edges(t, traces[name], vdd / 2) for name in names]
    worst, even, odd, period = spacing(edge_lists, *transistor.RING_WINDOW)
    print(f"frequency_mhz = {1e-6 / period:.6g}")
    print(f"spacing_error_ps = {worst * 1e12:.6g}")
    print(f"spacing_even_ps = {even * 1e12:.6g}")
    print(f"spacing_odd_ps = {odd * 1e12:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
