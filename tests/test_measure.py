import numpy as np
import pytest

from pll import measure


def square(frequency, stop, delay=0.0, points_per_period=400):
    time = np.linspace(0.0, stop, int(stop * frequency * points_per_period) + 1)
    value = np.where(((time - delay) * frequency) % 1.0 < 0.5, 1.8, 0.0)
    value[time < delay] = 0.0
    return time, value


def test_edges_find_rising_and_falling_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.edges(time, value, 0.5, rising=True) == pytest.approx([0.5])
    assert measure.edges(time, value, 0.5, rising=False) == pytest.approx([2.5])


def test_frequency_of_a_known_clock():
    time, value = square(400e6, 50e-9)
    rising = measure.edges(time, value, 0.9)
    assert measure.frequency(rising) == pytest.approx(400e6, rel=1e-3)
    assert measure.frequency(rising, start=10e-9, stop=40e-9) == pytest.approx(400e6, rel=1e-3)


def test_frequency_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9], start=0, stop=2e-9)


def test_phase_error_sign_is_late_feedback_positive():
    reference = np.arange(5) * 20e-9
    late = reference + 200e-12
    early = reference - 150e-12
    assert measure.phase_errors(reference, late) == pytest.approx(np.full(5, 200e-12))
    assert measure.phase_errors(reference, early) == pytest.approx(np.full(5, -150e-12))


def test_phase_error_picks_the_nearest_feedback_edge():
    reference = np.array([20e-9, 40e-9])
    feedback = np.array([19.9e-9, 25e-9, 41e-9])
    assert measure.phase_errors(reference, feedback) == pytest.approx([-0.1e-9, 1e-9])


def test_phase_error_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [])


def test_held_from_needs_the_whole_hold():
    time = np.linspace(0, 10e-6, 10001)
    flag = np.zeros_like(time)
    flag[(time > 1e-6) & (time < 1.5e-6)] = 1.0
    flag[time > 2e-6] = 1.0
    assert measure.held_from(time, flag, 0.64e-6) == pytest.approx(2e-6, abs=2e-9)
    assert measure.held_from(time, flag, 9e-6) is None


def test_peak_to_peak_in_both_orders():
    assert measure.peak_to_peak([3.0, -2.0, 1.0]) == pytest.approx(5.0)
    assert measure.peak_to_peak([-2.0, 3.0, 1.0]) == pytest.approx(5.0)


def test_peak_to_peak_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak([1.0, float("nan")])


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-3, 3e-3)
    assert measure.mean_power(time, current, 1.8, 0.0, 1e-6) == pytest.approx(1.8 * 2e-3, rel=1e-2)
    assert measure.mean_power(time, current, 1.8, 0.6e-6, 0.9e-6) == pytest.approx(1.8 * 3e-3, rel=1e-3)


def test_mean_power_window_outside_the_trace_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.ones(11), 1.8, 0.5e-6, 2e-6)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "traces.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt", ["a"])


def test_trace_with_unequal_lengths_fails():
    with pytest.raises(measure.MeasureError):
        measure.edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
