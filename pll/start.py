"""Start bench: pll_core at band 0, the ring with no initial conditions and enabled; time to full swing and stress."""

import sys

import numpy as np

from pll import loopdeck, measure, osc, spicefiles, transistor
from pll.runner import Clock, run_ngspice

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


def main():
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    _, vdd, _ = spicefiles.corner()
    devices = osc.stressed_devices(netlist)
    nets = sorted({net for _, terminals in devices for net in terminals} - {"0"} | set(NODES))
    data = "start.txt"
    # the network and the bandgap start from their own operating point at band 0; the ring, its level
    # shifters and every other block have no initial condition
    op_values = transistor.dac_operating_points(folder, header, netlist, vdd, [(0, 0, 0)], "start_op")[0]
    deck = transistor.oscillator_deck(folder, header, netlist, vdd, 4, transistor.control_levels(0, 0), op_values,
                                      20e-12, STOP, data, [f"v({net})" for net in nets])
    run_ngspice(deck, folder, "start")
    t, traces = measure.read_columns(folder / data, nets)
    enable = loopdeck.ENABLE_AT
    try:
        start_time = full_swing_time(t, traces, NODES, enable)
    except measure.MeasureError as error:
        # a ring that never reaches full swing gets the whole run after the enable, a lower bound that fails
        # the row, rather than no figure
        start_time = float(t[-1]) - enable
        print(f"* {error}; start_ns is the time from the enable to the end of the run, a lower bound")
    worst, where = osc.stress(t, traces, devices, enable, enable + STRESS_WINDOW)
    print(f"* worst terminal pair in the first {STRESS_WINDOW * 1e9:.0f} ns after the enable: {where}")
    print(f"start_ns = {start_time * 1e9:.6g}")
    print(f"start_stress_v = {worst:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
