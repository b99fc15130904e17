"""Stress bench: pll_core in the top band (band 31, fine 15), the largest voltage between two terminals of any
device of the ring core, the level shifters and the follower over the oscillator bench's window.

It is the oscillator bench's top run alone, so that the supply can be set apart from the corner's.
"""

import sys

from pll import osc, spicefiles, transistor
from pll.runner import Clock, RunError


def main():
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    _, vdd, _ = spicefiles.corner()
    devices = osc.stressed_devices(netlist)
    nets = sorted({net for _, terminals in devices for net in terminals} - {"0"})
    frequency, t, traces = osc.point(folder, header, netlist, vdd, 31, 15, "top", nets)
    if frequency is None:
        raise RunError("the ring does not oscillate in the top band")
    worst, where = osc.stress(t, traces, devices, transistor.RING_WINDOW[0])
    print(f"* worst terminal pair {where}")
    print(f"fmax_mhz = {frequency / 1e6:.6g}")
    print(f"stress_max_v = {worst:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
