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


def test_wander_leaves_out_the_recovery_of_a_step():
    errors = np.array([2, -3, 4, -2, 3, -50, -45, -40, -35, -30, -25, -20, -15, -10, -5, 0, 3, -2, 4, -3]) * 1e-12
    end = loopcheck.recovery_end(errors, 5)
    assert end == 14
    assert loopcheck.wander(errors, 5, end) == pytest.approx(9e-12)
    assert loopcheck.slew(errors, 5, end) == pytest.approx(5e-12)


def test_a_step_that_never_recovers_fails():
    errors = np.array([2, -3, 4, -50, -50, -50, -50]) * 1e-12
    with pytest.raises(loopcheck.LoopFailure):
        loopcheck.recovery_end(errors, 3)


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


def test_a_carry_run_counts_its_crossings_of_a_whole_unit():
    from pll.transistor_loop import carry_crossings
    lock = np.zeros(10, dtype=bool)
    # from a whole unit, late calls only move the code up, away from the carry
    assert carry_crossings(5 << 10, np.ones(10, dtype=bool), lock) == 0
    # an early first call takes it under the whole unit, and late calls bring it back
    assert carry_crossings(5 << 10, np.array([False] + [True] * 9), lock) == 2
