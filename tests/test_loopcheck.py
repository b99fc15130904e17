"""The in-lock run's checks on made-up bang-bang loops: a right loop passes, wrong ones must fail."""

import numpy as np
import pytest

from pll import loopcheck

STEP = 5e-12          # the proportional pair's phase correction a cycle
SHARE = 0.48          # share of the next period after the call's latency


def bang_bang(cycles=80, late_by=0, stuck_from=None, drift=0.7e-12, start=15e-12, turn=-10e-12):
    """Errors and calls of a first-order bang-bang loop whose call acts with the detector's latency.

    late_by delays every call by that many more cycles; stuck_from makes every call late from that cycle on.
    """
    errors, calls, signs = [start], [], []
    for k in range(cycles):
        call = errors[-1] > turn if stuck_from is None or k < stuck_from else True
        calls.append(call)
        signs.append(1 if call else -1)

        def sign(back):
            index = len(signs) - 1 - back
            return signs[index] if index >= 0 else 0

        correction = STEP * (SHARE * sign(late_by) + (1 - SHARE) * sign(late_by + 1))
        errors.append(errors[-1] + drift - correction)
    return np.array(errors[:cycles]), np.array(calls)


def expected():
    errors, calls = bang_bang()
    late, early = loopcheck.sign_check(errors, calls)
    return early - late


def test_a_right_loop_passes_with_late_calls_pulling_fb_earlier():
    errors, calls = bang_bang()
    late, early = loopcheck.in_lock_check(errors, calls, expected=expected())
    assert late < 0 < early


def test_a_detector_read_a_cycle_late_fails():
    errors, calls = bang_bang(late_by=1)
    with pytest.raises(loopcheck.LoopFailure, match="model"):
        loopcheck.in_lock_check(errors, calls, expected=expected())


def test_a_detector_stuck_after_cycle_30_fails():
    errors, calls = bang_bang(stuck_from=30)
    with pytest.raises(loopcheck.LoopFailure, match="one sign in a row"):
        loopcheck.in_lock_check(errors, calls, expected=expected())


def test_a_detector_stuck_from_the_start_fails_for_want_of_early_calls():
    errors, calls = bang_bang(stuck_from=3)
    with pytest.raises(loopcheck.LoopFailure, match="early calls"):
        loopcheck.in_lock_check(errors, calls, expected=expected())


def test_a_truncated_trace_fails():
    with pytest.raises(loopcheck.LoopFailure, match="short of the stop time"):
        loopcheck.complete(250e-9, 284e-9, "")


def test_an_abort_message_fails_even_at_full_length():
    with pytest.raises(loopcheck.LoopFailure, match="timestep too small"):
        loopcheck.complete(284e-9, 284e-9, "doAnalyses: TRAN:  Timestep too small")


def test_a_whole_trace_passes():
    loopcheck.complete(284e-9, 284e-9, "Note: Simulation executed from .control section")


def test_skipped_cycles_drop_the_change_across_a_segment_boundary():
    errors, calls = bang_bang()
    moved = errors.copy()
    moved[40:] += 100e-12     # the next segment started elsewhere
    plain = loopcheck.sign_check(errors, calls, skip={40})
    assert loopcheck.sign_check(moved, calls, skip={40}) == pytest.approx(plain)
    assert loopcheck.sign_check(moved, calls) != pytest.approx(plain)


def test_counts_of_oscillator_cycles_in_each_feedback_period():
    dco = np.arange(0, 100e-9, 2.5e-9) + 0.1e-9
    fb = np.array([0.05e-9, 20.05e-9, 40.05e-9, 62.55e-9])
    assert loopcheck.counts(dco, fb) == [8, 8, 9]


def test_a_recovered_singular_matrix_warning_passes():
    loopcheck.complete(284e-9, 284e-9, "Warning: singular matrix:  check node xcore.xprop.vcas")


def test_the_network_starts_at_the_dithered_mean():
    from pll.transistor_loop import network_start
    points = ({"vi": 1.0, "xdac.n1": 0.5}, {"vi": 1.016, "xdac.n1": 0.516})
    start = network_start(points, 11 << 10 | 2 << 6 | 5, 11)
    assert start["vi"] == pytest.approx(1.002)
    assert start["xdac.n1"] == pytest.approx(0.502)
    assert network_start(points, 11 << 10, 11)["vi"] == pytest.approx(1.0)


def test_whole_units_count_the_active_low_fine_bits():
    from types import SimpleNamespace

    from pll.transistor_loop import FINE_BITS, whole_units
    time = np.array([0.0, 10e-9, 10.1e-9, 30e-9])
    # five units on before 10 ns, four after: bit 4 rises (active low) as the code crosses down
    traces = {bit: np.full(4, 0.0 if k < 4 else 1.8) for k, bit in enumerate(FINE_BITS)}
    traces[FINE_BITS[4]] = np.array([0.0, 0.0, 1.8, 1.8])
    units = whole_units(SimpleNamespace(t=time, traces=traces), np.array([5e-9, 20e-9]), 1.8)
    assert units.tolist() == [5, 4]


def test_block_power_adds_up_to_the_sensed_supplies():
    from types import SimpleNamespace

    from pll.transistor_loop import SENSES, block_power
    time = np.array([0.0, 1e-6])
    currents = {name: 1e-4 * (k + 1) for k, name in enumerate(SENSES)}
    traces = {name: np.full(2, value) for name, value in currents.items()}
    power = block_power(SimpleNamespace(t=time, traces=traces), 1.8, (0.0, 1e-6))
    vdd_sensed = sum(currents[name] for name in SENSES if not name.startswith("vc_"))
    assert sum(power.values()) == pytest.approx(1e3 * 1.8 * vdd_sensed)
    assert power["phase_ls"] == pytest.approx(1e3 * 1.8 * (currents["phase_ls"] + currents["vc_phase_ls"]))
