import re

import numpy as np
import pytest

from pll import loopdeck, runner, settling, spicefiles, transistor
from pll.loopinputs import RELEASE_INDEX, Start, run_edges
from pll.runner import RunError
from waveforms import clock

PERIOD = 20e-9
PAIRS = [(1.0, 0.5), (1.2, 0.65)]


def parameter_set():
    vi = [[0.9 + 0.01 * band + 0.001 * fine for fine in range(16)] for band in range(32)]
    return {
        "vdd": 1.8, "vi_table": vi, "dither_vi": [0.001] * 32, "vi_supply_gain": [0.05] * 32,
        "coarse_tau": 60e-9, "fine_tau_track": 300e-9, "fine_tau_fast": 80e-9,
        "follower": [[0.8, 0.3], [1.1, 0.6], [1.4, 0.9]],
        "oscillator": [[0.3, 100e6], [0.45, 175e6], [0.6, 250e6], [0.75, 325e6], [0.9, 400e6]],
        "oscillator_supply_gain": 20e6, "prop_vc": {"track": 1e-4, "middle": 4e-4, "acquire": 4e-3},
        "detector_offset": -14e-12, "detector_latency": 10.3e-9, "divider_delay": 0.4e-9,
    }


def deck_lines():
    return (runner.BENCHES / "loop_settle.sp").read_text().replace("\n+", " ").splitlines()


def bracketed(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


# the deck

def test_deck_hands_the_library_its_bits_top_first():
    line = next(line for line in deck_lines() if line.startswith("alogic"))
    inputs, outputs = bracketed(line)
    assert [name[2:] for name in inputs] == loopdeck.MODEL_INPUTS[::-1]
    assert [name[2:] for name in outputs] == loopdeck.MODEL_OUTPUTS[::-1]
    assert all(name.startswith("s_preset") or name[2:] in ("ratio0", "ratio1", "standby") for name in inputs
               if name.startswith("s_"))


def test_held_code_lines_reach_the_buffers_in_order():
    line = next(line for line in deck_lines() if line.startswith("adrive"))
    held, driven = bracketed(line)
    assert held == [f"h_{name}" for name in transistor.CONTROLS]
    assert driven == [f"{name}_in" for name in transistor.CONTROLS]


def test_core_instance_follows_the_subcircuit_ports():
    lines = deck_lines()
    ports = next(line for line in lines if line.startswith(".subckt settle_core")).split()[2:]
    instance = next(line for line in lines if line.startswith("xcore")).split()
    assert instance[-1] == "settle_core"
    assert instance[1:-1] == ["vdd", "0", *ports[2:]]


# includes

def test_load_includes_hold_each_follower_point_in_turn(tmp_path, monkeypatch):
    monkeypatch.setattr(spicefiles, "missing_kit_cells", lambda *texts: "")
    (tmp_path / "cells.spice").write_text("* cells\n")
    includes = settling.ring_load_includes(tmp_path, "header.spice", tmp_path / "cells.spice", 1.8, PAIRS)
    assert ".param supply=1.8 vi_first=1 vc_first=0.5" in includes["ring_load_supply.inc"]
    points = includes["ring_load_points.inc"]
    assert "alter vvi dc=1.2" in points and "alter vvc dc=0.65" in points
    assert points.count("\nop\n") == 2 and points.rstrip().endswith(".endc")


def point(index, vi, vc, current="4.5e-04"):
    return f"point {index}\nv(vi) = {vi}\nv(vc) = {vc}\ni(vvc) = {current}\n\n"


def test_load_log_gives_each_point_its_current():
    log = point(0, 1.0, 0.5) + point(1, 1.2, 0.65, "4.8e-04")
    assert settling.read_ring_load(log, PAIRS) == [4.5e-4, 4.8e-4]


@pytest.mark.parametrize("log", [point(0, 1.0, 0.5), point(0, 1.0, 0.5) + "point 1\nv(vi) = 1.2\nv(vc) = 0.65\n",
                                 point(0, 1.0, 0.5) + point(1, 1.0, 0.5)])
def test_load_log_refuses_a_missing_point_or_current_or_a_stale_point(log):
    with pytest.raises(RunError):
        settling.read_ring_load(log, PAIRS)


def test_parameters_give_the_library_by_path_and_the_ring_current():
    text = settling.parameters_include(parameter_set(), [(0.5, 1e-4), (0.7, 4.5e-4)])
    assert text.startswith(settling.GENERATED)
    assert 'simulation="./pll_model_cosim.so"' in text
    assert ".func ring_current(x) {pwl(x, 0.5, 0.0001, 0.7, 0.00045)}" in text
    assert re.search(r"(?m)^\.param divider_delay=", text)
    assert re.search(r"(?m)^\.func oscillator\(x\)", text)


def test_start_presets_the_middle_gear_and_the_trim():
    values = {"vi": 1.3, "vref": 1.22, "xdac.x1.n1": 0.9, "xbandgap.out": 1.2}
    start = Start(30, 11 << 10 | 8 << 6, values, 0.715)
    text = settling.settle_start_include(start, run_edges(PERIOD, 2), PERIOD, 1.8, 8, trim=-92e3)
    assert text.startswith(settling.GENERATED)
    assert "as_preset_track s_preset_track strap_zero" in text
    assert "as_preset_load s_preset_load strap_one" in text
    assert ".param trim=-92000" in text
    assert ".ic v(vc)=0.715" in text
    assert ".ic v(xcore.xvc_dac.x1.n1)=0.9" in text


# figures

def settling_traces(rise, fall=None, stop=2e-6, late=np.array([20e-12, -10e-12])):
    """ref_clk from the run's edges, fb alternating late and early of it, and a lock flag."""
    edges = run_edges(PERIOD, int(stop / PERIOD))
    edges = edges[edges < stop - PERIOD]
    time, reference = clock(edges, stop, width=5e-9)
    _, feedback = clock(edges + np.resize(late, edges.size), stop, width=5e-9)
    lock = np.where((time > rise) & ((time < fall) if fall else True), 1.8, 0.0)
    return time, {"ref": reference, "fb": feedback, "lock": lock}, edges


def test_a_flag_that_holds_settles_from_its_last_rise():
    time, traces, edges = settling_traces(rise=1.2e-6)
    release = edges[RELEASE_INDEX]
    figures = settling.settle_figures(time, traces, release, time[-1], PERIOD, 1.8)
    assert figures["settled"] == 1
    assert figures["settle_us"] == pytest.approx((1.2e-6 - release) * 1e6, abs=1e-4)
    assert figures["settle_error_mean_ps"] == pytest.approx(5, abs=1)
    assert figures["settle_error_pp_ps"] == pytest.approx(30, abs=0.5)


def test_a_flag_held_for_too_few_cycles_has_not_settled():
    time, traces, edges = settling_traces(rise=1.9e-6 - 20 * PERIOD)
    figures = settling.settle_figures(time, traces, edges[RELEASE_INDEX], time[-1], PERIOD, 1.8)
    assert figures["settled"] == 0
    assert figures["settle_us"] == pytest.approx((time[-1] - edges[RELEASE_INDEX]) * 1e6)
    assert "settle_error_mean_ps" in figures


def test_a_flag_that_fell_leaves_out_the_errors():
    time, traces, edges = settling_traces(rise=0.5e-6, fall=1.5e-6)
    figures = settling.settle_figures(time, traces, edges[RELEASE_INDEX], time[-1], PERIOD, 1.8)
    assert figures["settled"] == 0
    assert "settle_error_mean_ps" not in figures


def test_flag_events_follow_the_trace():
    time = np.linspace(0, 10e-9, 1001)
    flag = np.where((time > 2e-9) & (time < 6e-9), 1.8, 0.0)
    times, levels = settling.flag_events(time, flag, 1.8)
    assert levels.tolist() == [0, 1, 0]
    assert times[1:] == pytest.approx([2e-9, 6e-9], abs=2e-11)


def test_probe_reads_the_first_feedback_edge_after_the_release():
    edges = run_edges(PERIOD, 0)
    time, reference = clock(edges + 0.39e-9, 60e-9, width=1.5e-9)
    _, feedback = clock([44.6e-9], 60e-9, width=5e-9)
    first, delay = settling.probe_figures(time, {"ref": reference, "fb": feedback}, edges, 1.8)
    assert first == pytest.approx(44.6e-9, abs=1e-12)
    assert delay == pytest.approx(0.39e-9, abs=1e-12)


def test_probe_without_feedback_fails():
    edges = run_edges(PERIOD, 0)
    time, reference = clock(edges, 60e-9, width=1.5e-9)
    with pytest.raises(RunError):
        settling.probe_figures(time, {"ref": reference, "fb": np.zeros_like(time)}, edges, 1.8)


STOP_LINES = "1 : condition met: stop  when v(held) > 1\ndoAnalyses: pause requested\nrun simulation interrupted\n"


def test_a_run_stopped_by_its_held_flag_ends_there():
    t = np.linspace(0, 2e-6, 201)
    traces = {"held": np.clip((t - 1e-6) / 0.68e-6, 0, None)}
    cut = t <= 1.68e-6 + 1e-12
    end = settling.run_end(t[cut], {"held": traces["held"][cut]}, 4e-6, STOP_LINES)
    assert end == pytest.approx(1.68e-6)


def test_a_run_that_ends_early_without_the_held_flag_fails():
    t = np.linspace(0, 2e-6, 201)
    with pytest.raises(settling.loopcheck.LoopFailure):
        settling.run_end(t, {"held": np.full(t.size, 0.4)}, 4e-6, STOP_LINES)
    with pytest.raises(settling.loopcheck.LoopFailure):
        settling.run_end(t, {"held": np.full(t.size, 1.0)}, 4e-6, "timestep too small\n")


def test_a_run_to_its_stop_time_ends_there():
    t = np.linspace(0, 4e-6, 401)
    assert settling.run_end(t, {"held": np.zeros(t.size)}, 4e-6, "") == 4e-6


def test_the_held_rate_reaches_one_volt_after_the_held_cycles():
    text = settling.settle_run_include(5e-11, 4e-6, PERIOD)
    rate = float(re.search(r"held_rate=(\S+)", text)[1])
    assert rate * settling.HELD_CYCLES * PERIOD / 1e-12 == pytest.approx(settling.HELD_VOLTS, rel=1e-5)


def test_the_deck_stops_on_held_and_writes_it():
    lines = deck_lines()
    assert any(line.startswith("stop when v(held) > 1") for line in lines)
    assert any(line.startswith("wrdata settle.txt") and line.endswith("v(held)") for line in lines)
