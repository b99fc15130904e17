import math
import re

import numpy as np
import pytest

from pll import measure, model, runner

US = 1e-6
PS = 1e-12


# lock time from the lock flag's events

def test_lock_time_is_the_last_rise_that_holds():
    times = [0.0, 1 * US, 2 * US, 3 * US]
    levels = [0, 1, 0, 1]
    assert model.lock_time(times, levels, 0.1 * US, 5 * US, hold=0.64 * US) == pytest.approx(2.9 * US)


def test_lock_time_from_the_start_not_from_zero():
    times, levels = [0.0, 3 * US], [0, 1]
    assert model.lock_time(times, levels, 2 * US, 6 * US) == pytest.approx(1 * US)


def test_lock_time_none_when_the_flag_falls_at_the_end():
    assert model.lock_time([0.0, 1 * US, 4 * US], [0, 1, 0], 0.0, 5 * US) is None


def test_lock_time_none_when_the_hold_is_short():
    assert model.lock_time([0.0, 4.8 * US], [0, 1], 0.0, 5 * US, hold=0.64 * US) is None


def test_lock_time_refuses_a_flag_that_never_fell_after_the_start():
    with pytest.raises(measure.MeasureError):
        model.lock_time([0.0, 1 * US], [0, 1], 2 * US, 5 * US)


@pytest.mark.parametrize("times, levels", [
    ([0.0, 2 * US, 1 * US], [0, 1, 0]),
    ([0.0, 1 * US], [0, 2]),
    ([0.0, 1 * US], [0]),
    ([], []),
    ([0.0, float("nan")], [0, 1]),
    ([0.0, 6 * US], [0, 1]),
])
def test_lock_time_refuses_garbled_events(times, levels):
    with pytest.raises(measure.MeasureError):
        model.lock_time(times, levels, 0.0, 5 * US)


def test_flag_held_over_a_window():
    times, levels = [0.0, 1 * US, 3 * US, 3.5 * US], [0, 1, 0, 1]
    assert model.flag_held(times, levels, 1.5 * US, 2.9 * US) == 1
    assert model.flag_held(times, levels, 1.5 * US, 4 * US) == 0
    assert model.flag_held(times, levels, 0.5 * US, 2 * US) == 0


def test_flag_held_refuses_a_window_before_the_events():
    with pytest.raises(measure.MeasureError):
        model.flag_held([1 * US, 2 * US], [0, 1], 0.5 * US, 3 * US)


# worst of a set of runs

@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([2.0, 3.0, 1.0], 1), ([3.0, 1.0], 0),
                                           ([1.0, 3.0], 1)])
def test_worst_picks_the_largest_in_either_order(values, index):
    assert model.worst(values) == (index, 3.0)


@pytest.mark.parametrize("values, index", [([1.0, None], 1), ([None, 1.0], 0)])
def test_worst_counts_a_failed_run_as_the_largest(values, index):
    assert model.worst(values) == (index, None)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_nothing_or_a_non_number(values):
    with pytest.raises(measure.MeasureError):
        model.worst(values)


# wander from edge lists

def test_wander_is_peak_to_peak_of_late_minus_early():
    reference = model.FIRST_EDGE + model.PERIOD * np.arange(40)
    offsets = np.tile([3, -2, 7, -1], 10) * PS
    assert model.wander(reference, reference + offsets, 0.0, 32) == pytest.approx(9 * PS, abs=1e-15)
    assert model.wander(reference, reference - offsets, 0.0, 32) == pytest.approx(9 * PS, abs=1e-15)


def test_wander_only_counts_edges_from_the_start():
    reference = model.FIRST_EDGE + model.PERIOD * np.arange(40)
    offsets = np.where(np.arange(40) < 8, 500 * PS, 2 * PS * (np.arange(40) % 2))
    start = reference[8] - 1e-9
    assert model.wander(reference, reference + offsets, start, 32) == pytest.approx(2 * PS, abs=1e-15)


def test_wander_refuses_too_few_edges():
    reference = model.FIRST_EDGE + model.PERIOD * np.arange(10)
    with pytest.raises(measure.MeasureError):
        model.wander(reference, reference, 0.0, 32)


def test_wander_refuses_a_missing_feedback_edge():
    reference = model.FIRST_EDGE + model.PERIOD * np.arange(40)
    feedback = np.delete(reference, np.arange(10, 40))
    with pytest.raises(measure.MeasureError):
        model.wander(reference, feedback, 0.0, 32)


def test_wander_refuses_edges_out_of_order():
    reference = model.FIRST_EDGE + model.PERIOD * np.arange(40)
    feedback = reference.copy()
    feedback[[3, 4]] = feedback[[4, 3]]
    with pytest.raises(measure.MeasureError):
        model.wander(reference, feedback, 0.0, 32)


# reference spur from the oscillator's phase

def modulated(beta, frequency=50e6, carrier=400e6, periods=48, points=40):
    time_axis = np.linspace(0.0, periods / frequency, periods * points + 1)
    phase = carrier * time_axis + 0.3 + beta / (2 * np.pi) * np.sin(2 * np.pi * frequency * time_axis + 0.7)
    return time_axis, phase


def test_spur_of_a_known_modulation():
    time_axis, phase = modulated(0.01)
    assert model.reference_spur(time_axis, phase, 50e6, 0.0, 48) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_spur_doubles_with_the_modulation():
    small = model.reference_spur(*modulated(0.01), 50e6, 0.0, 48)
    large = model.reference_spur(*modulated(0.02), 50e6, 0.0, 48)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_a_modulation_at_another_frequency():
    time_axis, phase = modulated(0.01, frequency=25e6)
    assert model.reference_spur(time_axis, phase, 50e6, 0.0, 24) < -100


@pytest.mark.parametrize("start, periods", [(-1e-9, 48), (0.0, 60), (0.0, 0)])
def test_spur_refuses_a_window_outside_the_trace(start, periods):
    with pytest.raises(measure.MeasureError):
        model.reference_spur(*modulated(0.01), 50e6, start, periods)


def test_spur_refuses_a_garbled_trace():
    time_axis, phase = modulated(0.01)
    phase[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        model.reference_spur(time_axis, phase, 50e6, 0.0, 48)
    with pytest.raises(measure.MeasureError):
        model.reference_spur(time_axis[::-1], phase, 50e6, 0.0, 48)


# the simulator's event table

EVENTS = """
**** Results Data ****

Time or Step
ref_clk
lock


0.000000000e+00    0s    0s
5.000000000e-09    1s    0s
1.500000000e-08    0s    0s
2.000000000e-08    0s    1s
2.500000000e-08    1s    1s

**** Messages ****
"""


def test_read_events_gives_each_node_its_changes(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(EVENTS)
    events = model.read_events(path)
    assert list(events["ref_clk"][0]) == pytest.approx([0.0, 5e-9, 15e-9, 25e-9])
    assert list(events["lock"][1]) == [0, 1]
    assert list(model.rising(events, "ref_clk")) == pytest.approx([5e-9, 25e-9])


@pytest.mark.parametrize("text", [EVENTS.replace("2.000000000e-08    0s    1s", "2.000000000e-08    0s"),
                                  EVENTS.replace("Time or Step", "Time"),
                                  EVENTS.replace("2.5", "x.5")])
def test_read_events_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model.read_events(path)


def test_read_events_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_events(tmp_path / "absent.txt")


# fitted model

def parameter_set():
    vi = [[0.9 + 0.01 * band + 0.001 * fine for fine in range(16)] for band in range(32)]
    return {
        "vdd": 1.8, "vi_table": vi, "dither_vi": [0.001] * 32, "vi_supply_gain": [0.05] * 32,
        "coarse_tau": 60e-9, "fine_tau_track": 300e-9, "fine_tau_fast": 80e-9,
        "follower": [[0.8, 0.3], [1.4, 0.9]],
        "oscillator": [[0.3, 100e6], [0.45, 175e6], [0.6, 250e6], [0.75, 325e6], [0.9, 400e6]],
        "oscillator_supply_gain": 20e6, "prop_vc": {"track": 1e-4, "middle": 4e-4, "acquire": 4e-3},
        "detector_offset": -14e-12, "detector_latency": 10.3e-9, "divider_delay": 0.4e-9,
    }


def test_search_keeps_the_highest_band_at_most_a_sixty_fourth_fast():
    # 500 MHz/V of vi: band b at fine 8 gives 154 + 5 b MHz, and 304.7 MHz is a 64th over 300 MHz
    curves = model.Curves(parameter_set())
    assert curves.frequency(30, 8) == pytest.approx(304e6)
    assert model.search_band(curves, 300e6, ratio=6) == 30
    assert model.search_band(curves, 300e6, ratio=6, trim=1e6) == 29


def test_lock_point_falls_where_the_static_model_gives_the_target():
    curves = model.Curves(parameter_set())
    band, position = model.lock_point(curves, 301.3e6, ratio=6)
    assert (band, position) == (30, pytest.approx(2.6))
    fine, word = int(position), (position % 1) * 16
    assert curves.frequency(band, fine, word) == pytest.approx(301.3e6, rel=1e-9)


def test_parameter_include_names_its_source_and_detector_delays(tmp_path):
    text, values = model.parameter_include(parameter_set(), tmp_path / "library.so", "a test set")
    assert text.startswith("* generated by pll/model.py")
    assert values["fb_sample_delay"] - values["ref_sample_delay"] == pytest.approx(14e-12)
    assert values["retime_delay"] == pytest.approx(10.3e-9 - 10e-9 - 2e-12)


@pytest.mark.parametrize("change", [
    lambda p: p.update(vi_table=p["vi_table"][:31]),
    lambda p: p.update(oscillator=p["oscillator"][:4]),
    lambda p: p.update(follower=[[1.4, 0.9], [0.8, 0.3]]),
    lambda p: p.pop("coarse_tau"),
    lambda p: p.update(fine_tau_fast=float("nan")),
    lambda p: p.update(detector_latency=5e-9),
])
def test_parameter_include_refuses_a_garbled_set(tmp_path, change):
    parameters = parameter_set()
    change(parameters)
    with pytest.raises(model.Failure):
        model.parameter_include(parameters, tmp_path / "library.so", "a garbled set")


def test_reference_edges_cross_mid_swing_at_pwl_corners():
    edges = model.reference_edges(100e-9, shifts=[(50e-9, 1e-9)])
    assert edges[1] - edges[0] == pytest.approx(model.PERIOD)
    assert edges[3] - edges[2] == pytest.approx(model.PERIOD + 1e-9)
    numbers = [float(word) for word in model._clock_pwl(edges[:2], 100e-9).split()]
    corners = dict(zip(numbers[::2], numbers[1::2]))
    for rise in edges[:2]:
        assert corners[min(corners, key=lambda t: abs(t - rise))] == 0.9
        assert min(abs(t - rise) for t in corners) < 1e-18


def test_lock_point_refuses_a_target_above_the_top_band():
    curves = model.Curves(parameter_set())
    with pytest.raises(model.Failure):
        model.lock_point(curves, 400e6)


def test_deck_hands_the_library_its_bits_top_first():
    from pll import loopdeck
    text = (runner.BENCHES / "model_loop.sp").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("alogic"))
    inputs, outputs = (group.split() for group in re.findall(r"\[([^\]]*)\]", line))
    assert inputs == loopdeck.MODEL_INPUTS[::-1]
    assert outputs == loopdeck.MODEL_OUTPUTS[::-1]


# figures of the runs

def flags(lock_rise=None, stop=12 * US, cal_fail=None):
    """Events of a cold run: the reference and bb toggling, lock rising at lock_rise, cal_fail at cal_fail."""
    reference = np.arange(0.0, stop, 10e-9)
    lock = ([0.0], [0]) if lock_rise is None else ([0.0, lock_rise], [0, 1])
    failed = ([0.0], [0]) if cal_fail is None else ([0.0, cal_fail], [0, 1])
    return {"ref_clk": (reference, np.arange(reference.size) % 2),
            "bb": (reference + 10.5e-9, np.arange(reference.size) % 2),
            "lock": tuple(map(np.array, lock)), "cal_fail": tuple(map(np.array, failed)),
            "ratio_error": (np.array([0.0]), np.array([0]))}


def cold_runs(rises):
    runs = {}
    for k, rise in enumerate(rises):
        scenario = model.Scenario(f"cold_{k}", model.COLD_STOP, [(0.0, 8)], start_phase=model.START_PHASES[k])
        runs[scenario.name] = model.Run(scenario, None, 0.0, flags(rise, cal_fail=None if rise else 3.4 * US),
                                        np.array([0.0]), {})
    return runs


def test_cold_lock_is_the_slowest_of_the_three_starts(capsys):
    printed, crashed = model.figures(cold_runs([5 * US, 6 * US, 5.5 * US]), {})
    assert printed == {"cold_lock_us": pytest.approx(6 - model.RESET_END / US)}
    assert crashed == []


def test_a_start_that_never_locks_leaves_the_cold_lock_unprinted(capsys):
    printed, _ = model.figures(cold_runs([5 * US, None, 5.5 * US]), {})
    assert "cold_lock_us" not in printed
    log = capsys.readouterr().out
    assert "* cold_lock_us is not printed: 1 of 3 runs measured no value" in log
    assert "cal_fail rose at 3.400 us" in log


def supply_run(lock_events):
    first = model.SETTLED + 1e-6
    scenario = model.Scenario("supply_step", first + 3 * model.STEP_HOLD, [(0.0, 8)],
                              supply=model.steps([(0.0, 1.8), (first, 1.82)]))
    events = flags() | {"lock": tuple(map(np.array, lock_events))}
    return {"supply_step": model.Run(scenario, None, 0.0, events, np.array([0.0]), {})}


def test_supply_step_prints_a_fall_and_leaves_out_a_run_never_in_lock(capsys):
    held, _ = model.figures(supply_run(([0.0, 6 * US], [0, 1])), {})
    fell, _ = model.figures(supply_run(([0.0, 6 * US, 12 * US], [0, 1, 0])), {})
    never, _ = model.figures(supply_run(([0.0], [0])), {})
    assert (held, fell, never) == ({"supply_step_locked": 1}, {"supply_step_locked": 0}, {})
    assert "supply_step_locked is not printed" in capsys.readouterr().out


def test_missing_runs_print_no_stand_in_figures(capsys):
    printed, _ = model.figures({}, {"stale": "no stale relock: no band", "wander": "no in-lock runs at 400 MHz"})
    assert printed == {}
    log = capsys.readouterr().out
    assert "stale_relock_us is not printed" in log and "spur_dbc are not printed" in log


def test_relock_runs_change_the_ratio_at_twelve_moments_over_seven_tenths_of_a_microsecond():
    parameters = parameter_set()
    parameters["oscillator"] = [[0.3, 150e6], [0.6, 350e6], [0.9, 550e6]]
    chosen, missing = model.scenarios(parameters, model.Curves(parameters))
    relock = [chosen[f"relock_{k}"] for k in range(model.RELOCK_CHANGES)]
    changes = [scenario.ratios[-1][0] for scenario in relock]
    assert "relock" not in missing and len(relock) >= 12 and f"relock_{model.RELOCK_CHANGES}" not in chosen
    assert max(changes) - min(changes) >= 0.7 * US
    assert all(scenario.ratios[:-1] == relock[0].ratios[:-1] and scenario.ratios[-1][1] == 6 for scenario in relock)
    assert all(scenario.stop == change + model.RELOCK_STOP for scenario, change in zip(relock, changes))


def test_without_a_400_mhz_lock_point_only_the_first_relock_run_is_made(capsys):
    parameters = parameter_set()
    chosen, missing = model.scenarios(parameters, model.Curves(parameters))
    assert "relock_0" in chosen and "relock_1" not in chosen and "relock" in missing
    model.figures({}, missing)
    assert "relock_us is not printed" in capsys.readouterr().out


def relock_runs(rises):
    """Relock runs locked before their change, each relocking rises[k] after it (None: never)."""
    runs = {}
    for k, rise in enumerate(rises):
        change = 2 * model.RELOCK_WAIT + k * model.RELOCK_SPACING
        scenario = model.Scenario(f"relock_{k}", change + model.RELOCK_STOP, [(0.0, 6), (model.RELOCK_WAIT, 8),
                                                                             (change, 6)])
        lock = ([0.0, 5 * US, change + 40e-9] + ([] if rise is None else [change + rise]),
                [0, 1, 0] + ([] if rise is None else [1]))
        runs[scenario.name] = model.Run(scenario, None, 0.0, flags(stop=scenario.stop) | {"lock": tuple(map(np.array, lock))},
                                        np.array([0.0]), {})
    return runs


def test_relock_is_the_slowest_of_the_change_moments(capsys):
    rises = [1.1 * US] * model.RELOCK_CHANGES
    rises[7] = 1.45 * US
    printed, _ = model.figures(relock_runs(rises), {})
    assert printed["relock_us"] == pytest.approx(1.45)
    rises[3] = None
    printed, _ = model.figures(relock_runs(rises), {})
    assert "relock_us" not in printed
    assert "relock_us is not printed: 1 of 12 runs measured no value" in capsys.readouterr().out


def test_model_bench_refuses_a_set_without_supply_gains(tmp_path, capsys):
    path = tmp_path / "loop_set.json"
    path.write_text('{"supply_gains_measured": false, "vdd": 1.8}')
    assert model.main(["--parameters", str(path), "--folder", str(tmp_path / "run")]) == 1
    assert "holds no supply gains" in capsys.readouterr().err
