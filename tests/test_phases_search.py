"""The phase bench's search for the codes that give 400 MHz."""

import numpy as np
import pytest

from pll import phases
from pll.runner import RunError


def test_estimate_interpolates_between_the_two_nearest_points():
    points = [(1.0, 300e6), (1.2, 420e6), (1.1, 350e6)]
    # nearest the target are 420 and 350 MHz: vi = 1.1 + 50/70 * 0.1
    assert phases.estimate(points) == pytest.approx(1.1 + 0.1 * 50 / 70)


def test_estimate_refuses_an_oscillator_that_slows_with_vi():
    with pytest.raises(RunError):
        phases.estimate([(1.0, 420e6), (1.2, 380e6)])


def test_codes_for_takes_the_band_that_centres_the_target():
    bottoms = 1.0 + 0.012 * np.arange(32)
    ends = np.column_stack([bottoms, bottoms + 0.015])
    band, fine = phases.codes_for(float(bottoms[20] + 0.0075), ends)
    assert (band, fine) == (20, 8)
    # beyond the top of the table the top band's last fine code is taken
    assert phases.codes_for(5.0, ends) == (31, 15)


def test_start_values_read_the_corner_and_refuse_a_falling_slope(tmp_path):
    path = tmp_path / "start.json"
    path.write_text('{"corners": {"tt_027C_1v80": {"vi_target": 1.44, "slope_hz_per_v": 8e8},'
                    ' "ff_n40C_1v89": {"vi_target": 1.40, "slope_hz_per_v": -8e8}}}')
    assert phases.start_values("tt_027C_1v80", path) == (1.44, 8e8)
    # a corner that the file does not hold searches with the ring side runs
    assert phases.start_values("ss_100C_1v71", path) is None
    assert phases.start_values("tt_027C_1v80", tmp_path / "absent.json") is None
    with pytest.raises(RunError):
        phases.start_values("ff_n40C_1v89", path)


def test_next_target_follows_the_slope_from_one_point_and_interpolates_from_two():
    # 390 MHz at 1.40 V with 800 MHz/V: 10 MHz more needs 12.5 mV more
    assert phases.next_target([(1.40, 390e6)], 8e8) == pytest.approx(1.4125)
    # from two points the slope is theirs, not the start value's
    assert phases.next_target([(1.40, 390e6), (1.42, 410e6)], 8e8) == pytest.approx(1.41)


def test_core_search_stops_within_tolerance_and_moves_codes_otherwise(monkeypatch):
    bottoms = 1.0 + 0.012 * np.arange(32)
    ends = np.column_stack([bottoms, bottoms + 0.015])

    def frequency_at(vi):
        return 400e6 + 2e9 * (vi - 1.3)

    calls = []

    def fake_run(folder, header, netlist, vdd, band, fine, name):
        calls.append((band, fine))
        return [[band, fine]], frequency_at(phases.vi_at(band, fine, ends))

    monkeypatch.setattr(phases, "phase_run", fake_run)
    start = phases.codes_for(1.26, ends)
    # the start lies 80 MHz low; the slope of the start values is half the true one, so the second run lands
    # short and the third interpolates between the two
    edges, last = phases.core_search(None, None, None, 1.8, lambda text: None, *start, ends, [], 1e9, 3)
    assert len(calls) == 3
    assert abs(frequency_at(phases.vi_at(*last, ends)) / 400e6 - 1) <= phases.TOLERANCE
    assert edges == [list(last)]
    # a start within the tolerance is read as it is
    calls.clear()
    phases.core_search(None, None, None, 1.8, lambda text: None, *phases.codes_for(1.3, ends), ends, [], 1e9, 3)
    assert len(calls) == 1
