import numpy as np


def clock(edges, stop, high=1.8, step=10e-12, width=2e-9, ramp=50e-12):
    """A clock of straight ramps whose rising edges cross half of high at the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, high), (edge + width, high), (edge + width + ramp, 0.0)]
    points.append((stop, 0.0))
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, *zip(*points))
