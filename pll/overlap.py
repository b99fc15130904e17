"""Overlap bench: the network's band ends under mismatch, and the smallest overlap of adjacent bands.

The overlap is read on vi. Over one band step (about 12 fine units) the ring's frequency is close to linear
in vi, so a share of the band step in vi is the same share in frequency; the oscillator bench reads the
overlap in frequency at the nominal point.
"""

import sys

from pll import model_params, osc, spicefiles
from pll.runner import Clock


def main():
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    _, vdd, _ = spicefiles.corner()
    points = [(band, fine, 0) for band in range(32) for fine in (0, 15)]
    ends = model_params.code_sweep(folder, header, netlist, points, vdd, "band_ends").reshape(32, 2)
    overlap, pair = osc.band_overlap(ends)
    print(f"* smallest overlap between bands {pair} and {pair + 1}")
    print(f"overlap_min_pct = {overlap:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
