"""Oscillator bench: lowest and highest band on transistors, and the ring's device stress at the top."""

import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pll import measure, spicefiles, transistor
from pll.runner import Clock, RunError, run_ngspice

# the cell's bootstrap capacitors are restored within a half cycle, so the ring settles in about 30 ns;
# the bench reads 60 to 100 ns after start and prints the change from the 30 to 60 ns window beside it
WINDOW = (60e-9, 100e-9)
EARLY = (30e-9, 60e-9)


def ring_devices(netlist_text):
    """(device, [terminal nets]) of every MOSFET of delay_cell, nets named inside the cell."""
    cells = spicefiles.subcircuits(netlist_text)
    if "delay_cell" not in cells:
        raise RunError("the netlist has no delay_cell")
    devices = []
    for line in re.sub(r"\n\+", " ", cells["delay_cell"]).split("\n")[1:]:
        words = line.split()
        if words and words[0][0] in "xX" and "fet" in " ".join(words).lower():
            devices.append((words[0], [word.lower() for word in words[1:5]]))
    if not devices:
        raise RunError("delay_cell holds no MOSFET")
    return devices


def cell_net(k, net):
    outer = {"in": f"xcore.node{(k - 1) % 5}", "out": f"xcore.node{k}", "vc": "vc", "vdd": "vdd", "vss": "0",
             "vnw": "xcore.xring.vnw"}
    return outer.get(net, f"xcore.xring.x{k}.{net}")


def worst_pair(devices):
    """Largest voltage between any two terminals of any device, and where: devices are (name, nets, waves)."""
    worst, where = None, ""
    for name, nets, waves in devices:
        for a, b in itertools.combinations(range(len(nets)), 2):
            value = float(np.max(np.abs(np.asarray(waves[a]) - np.asarray(waves[b]))))
            if not np.isfinite(value):
                raise measure.MeasureError(f"{name} has no finite voltage between {nets[a]} and {nets[b]}")
            if worst is None or value > worst:
                worst, where = value, f"{name} {nets[a]}-{nets[b]}"
    if worst is None:
        raise measure.MeasureError("no device to read the stress of")
    return worst, where


def stress(folder, data, nets, devices):
    t, traces = measure.read_columns(folder / data, nets)
    inside = t >= WINDOW[0]
    ground = np.zeros(inside.sum())
    waves = [(f"x{k}.{name}", terminals,
              [ground if cell_net(k, net) == "0" else traces[cell_net(k, net)][inside] for net in terminals])
             for k in range(5) for name, terminals in devices]
    return worst_pair(waves)


def point(folder, header, netlist, vdd, band, fine, name, nets):
    op_values = transistor.dac_operating_points(folder, header, netlist, vdd, [(band, fine, 0)], f"{name}_op")[0]
    data = f"{name}.txt"
    vectors = ["v(phase0)", *(f"v({net})" for net in nets if net != "0")]
    deck = transistor.oscillator_deck(folder, header, netlist, vdd, 4, transistor.control_levels(band, fine),
                                      op_values, 0.5, 20e-12, WINDOW[1], data, vectors)
    run_ngspice(deck, folder, name)
    t, traces = measure.read_columns(folder / data, ["phase0", *[net for net in nets if net != "0"]])
    rising = measure.edges(t, traces["phase0"], vdd / 2)
    try:
        late = measure.frequency(rising, *WINDOW)
    except measure.MeasureError:
        return None
    try:
        early = measure.frequency(rising, *EARLY)
    except measure.MeasureError:
        early = None
    if early is None:
        print(f"* {name}: no frequency in the early window, so the ring's settling is not shown")
    else:
        print(f"* {name}: {late / 1e6:.4g} MHz, {100 * (late - early) / early:+.3f}% from the early window")
    return late


def main():
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    corner, vdd, _ = spicefiles.corner()
    devices = ring_devices(netlist.read_text())
    nets = sorted({cell_net(k, net) for k in range(5) for _, terminals in devices for net in terminals} | {"vc"})
    nets = [net for net in nets if net != "0"]
    with ThreadPoolExecutor(2) as pool:
        top = pool.submit(point, folder, header, netlist, vdd, 31, 15, "top", nets)
        bottom = pool.submit(point, folder, header, netlist, vdd, 0, 0, "bottom", nets)
        f_top, f_bottom = top.result(), bottom.result()
    if f_top is None:
        raise RunError("the ring does not oscillate in the top band")
    worst, where = stress(folder, "top.txt", ["phase0", *nets], devices)
    print(f"* worst terminal pair {where}")
    print(f"fmax_mhz = {f_top / 1e6:.6g}")
    print(f"stress_max_v = {worst:.6g}")
    # a ring that stops in the lowest band has no lowest frequency to give
    if f_bottom is None:
        print("* the ring does not oscillate in band 0, fine code 0, so fmin_mhz is not given")
    else:
        print(f"fmin_mhz = {f_bottom / 1e6:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
