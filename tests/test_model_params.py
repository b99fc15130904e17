import json

import numpy as np
import pytest

from pll import measure, model_params
from pll.measure import MeasureError
from pll.runner import RunError


def exponential(tau, step=1e-3, start=20e-9, stop=1e-6, points=4000):
    time = np.linspace(0, stop, points)
    value = 1.0 + step * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, value


def test_time_constant_of_a_known_exponential():
    time, value = exponential(60e-9)
    assert model_params.time_constant(time, value, 20e-9, 400e-9) == pytest.approx(60e-9, rel=1e-3)
    time, value = exponential(120e-9)
    assert model_params.time_constant(time, value, 20e-9, 800e-9) == pytest.approx(120e-9, rel=1e-3)


def test_time_constant_of_a_falling_step():
    time, value = exponential(300e-9, step=-2e-3, stop=3e-6)
    assert model_params.time_constant(time, value, 20e-9, 3e-6) == pytest.approx(300e-9, rel=1e-3)


def test_time_constant_rejects_a_flat_or_garbled_trace():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError):
        model_params.time_constant(time, np.ones_like(time), 0, 1e-6)
    _, value = exponential(60e-9, points=1000)
    value[500] = np.nan
    with pytest.raises(MeasureError):
        model_params.time_constant(time, value, 20e-9, 1e-6)
    with pytest.raises(MeasureError):
        model_params.time_constant(time, np.linspace(0, 1, 1000), 20e-9, 1e-6)


def test_pin_table_steps_half_way_between_indices():
    table = model_params.pin_table([(0, 1.8), (1, 1.8), (2, 0.0), (3, 1.8)])
    numbers = [float(word) for word in table.split(",")]
    xs, ys = numbers[0::2], numbers[1::2]
    assert np.interp([0, 1, 2, 3], xs, ys) == pytest.approx([1.8, 1.8, 0.0, 1.8])
    assert np.all(np.diff(xs) > 0)


def staircase_file(path, values, hold=model_params.SWEEP_HOLD, stop_at=None):
    """A wrdata file of index and vi for a staircase of values, sampled as a transient would be."""
    count = len(values)
    time = np.linspace(0, count * hold, 40 * count + 1) if stop_at is None else np.linspace(0, stop_at, 400)
    index = np.clip(np.floor(time / hold - 1e-9), 0, count - 1)
    vi = np.asarray(values)[index.astype(int)]
    np.savetxt(path, np.column_stack([time, index, time, vi]))


def test_staircase_holds_each_index():
    words = [float(word) for word in model_params.staircase(3, hold=1.0, ramp=0.1).split()]
    xs, ys = words[0::2], words[1::2]
    assert np.all(np.diff(xs) > 0)
    assert np.interp([0.5, 1.0, 1.5, 2.0, 2.5, 3.0], xs, ys) == pytest.approx([0, 0, 1, 1, 2, 2])
    with pytest.raises(ValueError):
        model_params.staircase(0)


def test_read_sweep_reads_the_end_of_each_hold(tmp_path):
    path = tmp_path / "sweep.txt"
    staircase_file(path, [1.0, 1.1, 1.2, 1.3])
    assert model_params.read_sweep(path, 4) == pytest.approx([1.0, 1.1, 1.2, 1.3])


def test_read_sweep_fails_on_a_short_or_wrong_run(tmp_path):
    path = tmp_path / "sweep.txt"
    staircase_file(path, [1.0, 1.1, 1.2, 1.3])
    with pytest.raises(MeasureError):
        model_params.read_sweep(path, 5)      # the run stops before a fifth hold
    staircase_file(path, [1.0, 1.1, 1.2, 1.3], stop_at=2.5 * model_params.SWEEP_HOLD)
    with pytest.raises(MeasureError):
        model_params.read_sweep(path, 4)      # a run cut off in the third hold
    data = np.loadtxt(path)
    data[:, 1] = 0.0                          # an index that never steps
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        model_params.read_sweep(path, 2)
    path.write_text("0 0 0 1.0\n1 garbage 1 1.1\n")
    with pytest.raises(MeasureError):
        model_params.read_sweep(path, 2)
    with pytest.raises(MeasureError):
        model_params.read_sweep(tmp_path / "missing.txt", 2)


def ring(frequency, vc, stop=100e-9, step=5e-12, ripple=0.02):
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1.0
    out = np.where(phase < 0.5, 1.8, 0.0)
    return time, {"out0": out, "vc": vc + ripple * np.sin(2 * np.pi * frequency * time),
                  "vi": np.full_like(time, vc + 0.6), "follower": np.full_like(time, 0.5e-3)}


def test_ring_figures_read_frequency_and_whole_cycle_means():
    time, traces = ring(400e6, 0.7)
    figures = model_params.ring_figures(time, traces, 1.8)
    assert figures["f"] == pytest.approx(400e6, rel=1e-3)
    assert figures["vc"] == pytest.approx(0.7, abs=1e-4)
    assert figures["vi"] == pytest.approx(1.3)


def test_ring_figures_need_a_running_ring():
    time, traces = ring(400e6, 0.7)
    traces["out0"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        model_params.ring_figures(time, traces, 1.8)


def test_window_mean_interpolates_its_ends():
    time = np.arange(0, 10.0, 0.7)
    assert measure.window_mean(time, 2 * time, 1.0, 6.0) == pytest.approx(7.0)
    assert measure.window_mean(time, 2 * time, 0.35, 0.5) == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 5.0, 11.0)


def test_cycle_mean_cancels_a_large_ripple_on_a_coarse_grid():
    frequency = 400e6
    time = np.arange(0, 40e-9, 23e-12)
    value = 0.7 + 5e-3 * np.sin(2 * np.pi * frequency * time + 0.3)
    edges = (np.arange(16) + 0.3) / frequency
    for centre in (10e-9, 17.3e-9, 31e-9):
        assert measure.cycle_mean(time, value, edges, centre) == pytest.approx(0.7, abs=2e-6)
    with pytest.raises(MeasureError):
        measure.cycle_mean(time, value, edges[:1], 10e-9)


def test_pair_step_is_half_the_swing_and_positive_when_vc_falls():
    still = ring(400e6, 0.7)
    time, moved = ring(400e6, 0.7)
    unit = 80e-6
    moved["vc"] = moved["vc"] + np.where(time < model_params.TOGGLE, unit, -unit)
    assert model_params.pair_step(still, (time, moved), 1.8) == pytest.approx(unit, rel=0.02)
    moved["vc"] = still[1]["vc"] + np.where(time < model_params.TOGGLE, -unit, unit)
    assert model_params.pair_step(still, (time, moved), 1.8) == pytest.approx(-unit, rel=0.02)


def clock(edges, stop, step=10e-12, width=1e-9, ramp=50e-12):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, 1.8), (edge + width, 1.8), (edge + width + ramp, 0.0)]
    points.append((stop, 0.0))
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, *zip(*points))


def test_divider_delay_from_the_launching_edge():
    period = 2.5e-9
    launches = [1e-9 + k * period for k in range(20)]
    time, phase0 = clock(launches, 52e-9)
    _, fb = clock([launches[k] + 0.45e-9 for k in (3, 11, 19)], 52e-9, width=10e-9)
    assert model_params.divider_delay(time, phase0, fb, 1.8, 8) == pytest.approx(0.45e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        model_params.divider_delay(time, phase0, fb, 1.8, 6)


def test_read_call_needs_a_rail():
    time = np.linspace(0, 40e-9, 100)
    assert model_params.read_call(time, np.full_like(time, 1.79), 1.8)
    assert not model_params.read_call(time, np.full_like(time, 0.01), 1.8)
    with pytest.raises(MeasureError):
        model_params.read_call(time, np.full_like(time, 0.9), 1.8)


NETLIST = """.subckt div_tspc clk rst_b q qb
+ vdd vss
m1 q clk vss vss nfet w=1
.ends div_tspc
"""


def test_instance_connects_by_port_name():
    nets = {"clk": "phase0", "rst_b": "div_rst_b", "q": "tspc_q", "qb": "tspc_qb", "vdd": "vdd", "vss": "0"}
    assert model_params.ports(NETLIST, "div_tspc") == ["clk", "rst_b", "q", "qb", "vdd", "vss"]
    assert model_params.instance("x1", "div_tspc", NETLIST, nets) == "x1 phase0 div_rst_b tspc_q tspc_qb vdd 0 div_tspc"
    del nets["rst_b"]
    with pytest.raises(RunError):
        model_params.instance("x1", "div_tspc", NETLIST, nets)
    with pytest.raises(RunError):
        model_params.ports(NETLIST, "div_count")


COUNTER = """.subckt div_count clk fb vdd vss
x5 clk d vss vss vdd vdd fb_q sky130_fd_sc_hd__dfrtn_1
x6 fb_q vss vss vdd vdd
+ fb sky130_fd_sc_hd__buf_2
.ends
"""


def test_driver_finds_the_kit_cell_on_a_net():
    assert model_params.driver(COUNTER, "div_count", "fb") == "sky130_fd_sc_hd__buf_2"
    assert model_params.driver(COUNTER, "div_count", "fb_q") == "sky130_fd_sc_hd__dfrtn_1"
    with pytest.raises(RunError):
        model_params.driver(COUNTER, "div_count", "mod_clk")


def parameter_set():
    table = 0.98 + 0.0105 * np.arange(32)[:, None] + 0.00087 * np.arange(16)[None, :]
    vi = np.linspace(0.97, 1.32, 6)
    vc = vi - 0.6
    return {"corner": "tt_027C_1v80", "process": "tt", "vdd": 1.8, "temp": 27.0,
            "vi_table": table.tolist(), "dither_vi": [0.00087] * 32, "vi_supply_gain": [0.05] * 32,
            "coarse_tau": 60e-9, "fine_tau_track": 330e-9, "fine_tau_fast": 70e-9,
            "follower": np.column_stack([vi, vc]).tolist(),
            "oscillator": np.column_stack([vc, 100e6 + (vc - vc[0]) * 1e9]).tolist(),
            "oscillator_supply_gain": 20e6,
            "prop_vc": {"track": 80e-6, "middle": 320e-6, "acquire": 3.2e-3},
            "detector_offset": -10e-12, "detector_latency": 10.4e-9, "divider_delay": 0.45e-9, "reference_delay": 0.39e-9}


def test_summary_of_a_linear_parameter_set():
    figures = model_params.summary(parameter_set())
    # 1 GHz/V through a follower of gain 1: a fine unit of 0.87 mV is 0.87 MHz
    assert figures["fine_unit_pct"] == pytest.approx(100 * 0.87e6 / 400e6, rel=1e-3)
    assert figures["prop_track_pct"] == pytest.approx(100 * 80e-6 * 1e9 / 400e6, rel=1e-6)
    assert figures["f_band0_mhz"] == pytest.approx(100 + (0.98 - 0.97) * 1e3, rel=1e-6)
    assert figures["detector_offset_ps"] == pytest.approx(-10)


def test_check_rejects_a_curve_that_does_not_rise():
    parameters = parameter_set()
    model_params.check(json.loads(json.dumps(parameters)))
    parameters["oscillator"][2], parameters["oscillator"][3] = parameters["oscillator"][3], parameters["oscillator"][2]
    with pytest.raises(MeasureError):
        model_params.check(parameters)
    parameters = parameter_set()
    parameters["coarse_tau"] = -60e-9
    with pytest.raises(MeasureError):
        model_params.check(parameters)
    parameters = parameter_set()
    parameters["vi_table"] = parameters["vi_table"][:31]
    with pytest.raises(MeasureError):
        model_params.check(parameters)


def test_choose_codes_places_vi_in_the_middle_of_a_band():
    table = np.asarray(parameter_set()["vi_table"])
    band, position = model_params.choose_codes(table, table[12, 7] + 0.5 * (table[12, 8] - table[12, 7]))
    assert band == 12
    assert position == pytest.approx(7.5)


def test_summary_beyond_the_range_reads_at_its_top():
    parameters = parameter_set()
    figures = model_params.summary(parameters, target=600e6)
    assert figures["f_near_target_mhz"] == pytest.approx(450)
    assert figures["band_near_target"] == 31
    assert figures["fine_unit_pct"] == pytest.approx(100 * 0.87e6 / 450e6, rel=1e-3)


def test_window_for_reads_the_upper_bands_early_and_the_low_ones_late():
    assert model_params.window_for((0, 0)) == model_params.LOW_BAND_WINDOW
    assert model_params.window_for((11, 8)) == model_params.FIT_WINDOW
    assert model_params.window_for((model_params.SHORT_BAND - 1, 15)) == model_params.FIT_WINDOW
    assert model_params.window_for((model_params.SHORT_BAND, 0)) == model_params.SHORT_FIT_WINDOW
    assert model_params.window_for((31, 15)) == model_params.SHORT_FIT_WINDOW
    # every window ends where its run stops and holds at least 30 ns
    for window in (model_params.LOW_BAND_WINDOW, model_params.FIT_WINDOW, model_params.SHORT_FIT_WINDOW):
        assert window[1] - window[0] >= 30e-9


def test_network_table_leaves_the_supply_sweeps_out_at_a_fixed_supply(monkeypatch):
    swept = []

    def fake_sweep(folder, header, netlist, points, supply, name):
        swept.append((name, supply))
        # vi rises with the supply by 10 mV a volt at every point
        return np.array([1.0 + 0.01 * supply + 0.001 * k for k in range(len(points))])

    monkeypatch.setattr(model_params, "code_sweep", fake_sweep)
    table, dither, gain = model_params.network_table(None, None, None, 1.8)
    assert gain == pytest.approx(np.full(32, 0.01))
    assert sorted(name for name, _ in swept) == ["network_supply_high", "network_supply_low", "network_sweep_0",
                                                "network_sweep_1"]
    swept.clear()
    table_fixed, dither_fixed, gain_fixed = model_params.network_table(None, None, None, 1.8, supply_runs=False)
    assert sorted(name for name, _ in swept) == ["network_sweep_0", "network_sweep_1"]
    assert np.all(gain_fixed == 0)
    assert np.array_equal(table_fixed, table) and np.array_equal(dither_fixed, dither)


def test_a_top_band_below_the_target_stops_the_measurements_before_the_target_band(monkeypatch, tmp_path):
    started = []
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    table = np.array([[0.9 + 0.01 * band + 0.001 * fine for fine in range(16)] for band in range(32)])
    monkeypatch.setattr(model_params, "network_table",
                        lambda *args, **kwargs: (table, np.full(32, 0.001), np.zeros(32)))
    monkeypatch.setattr(model_params, "detector_search", lambda *args: (0.0, 1e-8, 0.0))

    def fake_ring(folder, header, netlist, vdd, band, fine, name, stop=0, **options):
        started.append(name)
        return band, fine

    def fake_figures(band, fine, vdd, window=None):
        # 371 MHz at the top, as the slow corner's ring
        return {"f": 250e6 + 121e6 * band / 31 * (0.5 + fine / 30), "vi": float(table[band, fine]), "vc": 0.5 + band / 100,
                "follower_current": 1e-3}

    monkeypatch.setattr(model_params, "ring_run", fake_ring)
    monkeypatch.setattr(model_params, "ring_figures", fake_figures)
    with pytest.raises(model_params.TopBelowTarget) as raised:
        model_params.measure(tmp_path, None, None, 1.71, lambda text: None, stop_below=400e6)
    assert raised.value.frequency == pytest.approx(371e6)
    assert not any(name.startswith(("prop_", "supply_")) for name in started)
