import numpy as np
import pytest

from pll import measure, osc, transistor
from pll.runner import RunError

POINTS = [(3, 5, 0), (30, 8, 0)]


def op_log(points, vdd=1.8, garble=None, vi=(0.9, 1.1)):
    lines = ["Circuit: vc_dac operating points", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for index, point in enumerate(points):
        lines.append(f"point {index}")
        levels = transistor.control_levels(*point)
        names = [*transistor.HI, *transistor.LO, *transistor.FINE, "dither_b", "bypass"]
        lines += [f"{name} = {vdd * levels[name]:.10e}" for name in names]
        lines.append(f"vi = {vi[index % len(vi)]:.10e}")
        lines.append(f"xdac.fine = {garble if garble and index == 1 else '8.5e-01'}")
        lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    return "\n".join(lines) + "\n"


def test_operating_points_are_read_for_each_point():
    values = transistor.parse_op_prints(op_log(POINTS), POINTS, 1.8)
    assert [value["vi"] for value in values] == [0.9, 1.1]
    assert values[1]["xdac.fine"] == 0.85


def test_garbled_operating_point_fails():
    with pytest.raises(RunError):
        transistor.parse_op_prints(op_log(POINTS, garble="8.5e-0x1"), POINTS, 1.8)


def test_point_that_repeats_the_previous_one_fails():
    # a failed op leaves the first point's vectors, so the second block shows its levels again
    text = op_log([POINTS[0], POINTS[0]])
    with pytest.raises(RunError):
        transistor.parse_op_prints(text, POINTS, 1.8)


def test_missing_point_fails():
    with pytest.raises(RunError):
        transistor.parse_op_prints(op_log(POINTS[:1]), POINTS, 1.8)


def test_point_without_vi_fails():
    text = "\n".join(line for line in op_log(POINTS).split("\n") if not line.startswith("vi "))
    with pytest.raises(RunError):
        transistor.parse_op_prints(text, POINTS, 1.8)


def ramp(low, high):
    return np.linspace(low, high, 11)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_picks_the_largest_pair_in_either_order(order):
    quiet = ("xa", ["d", "g", "s", "b"], [ramp(0, 1.0), ramp(0, 0.2), np.zeros(11), np.zeros(11)])
    stressed = ("xb", ["d", "g", "s", "b"], [ramp(0, 0.5), ramp(0, -1.3), np.zeros(11), ramp(0, 0.1)])
    worst, where = osc.worst_pair([quiet, stressed][::order])
    assert worst == pytest.approx(1.8)
    assert where == "xb d-g"


def test_stress_counts_the_bulk_terminal():
    device = ("xa", ["d", "g", "s", "b"], [np.zeros(11), np.zeros(11), np.zeros(11), ramp(0, -1.95)])
    assert osc.worst_pair([device]) == (pytest.approx(1.95), "xa d-b")


def test_stress_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        osc.worst_pair([])


def test_stress_of_a_garbled_wave_fails():
    device = ("xa", ["d", "g"], [np.array([0.0, np.nan]), np.zeros(2)])
    with pytest.raises(measure.MeasureError):
        osc.worst_pair([device])
