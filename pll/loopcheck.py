"""Figures and checks of a closed-loop run from its edges and calls; no simulator here."""

import numpy as np

from pll import measure
from pll.runner import ABORTS

MIN_CALLS = 3             # late and early calls each needed to show the correction's sign
MIN_SEPARATION = 1e-12    # error change after early calls less that after late calls, at least
MIN_SHARE = 0.5           # and at least this share of the separation that the model shows on the same cycles
LONGEST_RUN = 16          # the logic leaves lock after this many calls of one sign (ONE_SIGN_CYCLES)


class LoopFailure(ValueError):
    """A run or a check that shows the loop not working."""


def decision_latency(time_axis, reference, bb, vdd):
    """Median time from a reference rising edge to the next change of bb, the proportional path's latency."""
    ups = measure.edges(time_axis, reference, vdd / 2)
    changes = np.sort(np.concatenate([measure.edges(time_axis, bb, vdd / 2, rising=True),
                                      measure.edges(time_axis, bb, vdd / 2, rising=False)]))
    delays = []
    for change in changes:
        before = ups[ups < change]
        if before.size:
            delays.append(change - before[-1])
    if not delays:
        raise measure.MeasureError("bb never changed after a reference edge")
    return float(np.median(delays))


def decision_boundary(errors, late_calls):
    """Phase error at which the detector turns over, and whether one boundary separates its calls.

    The boundary lies midway between the smallest error called late and the largest called early. It differs
    from zero by the detector's offset as seen between the ref_clk and fb nodes.
    """
    late = [error for error, call in zip(errors, late_calls) if call]
    early = [error for error, call in zip(errors, late_calls) if not call]
    if not late or not early:
        raise measure.MeasureError("the detector made calls of one sign only, so its turning point is not shown")
    return (min(late) + max(early)) / 2, min(late) > max(early)


def calls(edges, time_axis, bb, vdd, period):
    """The detector's call on each reference edge: True for late, read after the falling edge retimes it."""
    return np.array([np.interp(edge + period / 2 + 2e-9, time_axis, bb) > vdd / 2 for edge in edges])


def counts(dco_edges, feedback_edges):
    """Oscillator rising edges in each feedback period."""
    dco = np.asarray(dco_edges, dtype=float)
    fb = np.asarray(feedback_edges, dtype=float)
    return [int(np.sum((dco > a) & (dco <= b))) for a, b in zip(fb[:-1], fb[1:])]


def complete(end_time, stop, messages):
    """A run that stops short of its stop time or printed an abort message fails."""
    lowered = messages.lower()
    for word in ABORTS:
        if word in lowered:
            raise LoopFailure(f"ngspice printed '{word}'")
    if end_time < stop * (1 - 1e-6):
        raise LoopFailure(f"the trace ends at {end_time * 1e9:.2f} ns, short of the stop time {stop * 1e9:.2f} ns")


def longest_run(late_calls):
    """Longest stretch of calls of one sign."""
    best, length, last = 0, 0, None
    for call in late_calls:
        length = length + 1 if call == last else 1
        last = call
        best = max(best, length)
    return best


def sign_check(errors, late_calls, skip=()):
    """The change of error over the cycle after each call: late calls must pull fb earlier than early calls do.

    errors[k] is fb minus the reference at edge k and late_calls[k] the call made there; cycles in skip (the
    first edge of a run joined to another) have no change. Returns the mean
    changes after late and after early calls. A detector read late or stuck shows no such difference, or too
    few calls of one sign, or a run of one sign that the logic would take for a loss of lock.
    """
    errors = np.asarray(errors, dtype=float)
    late_calls = np.asarray(late_calls, dtype=bool)
    if errors.shape != late_calls.shape or errors.size < 2 * MIN_CALLS + 1:
        raise LoopFailure("too few cycles for the sign check")
    changes = errors[1:] - errors[:-1]
    used = np.array([k + 1 not in skip for k in range(changes.size)])
    after_late = changes[used & late_calls[:-1]]
    after_early = changes[used & ~late_calls[:-1]]
    if after_late.size < MIN_CALLS or after_early.size < MIN_CALLS:
        raise LoopFailure(f"{after_late.size} late and {after_early.size} early calls; at least {MIN_CALLS} "
                          "of each are needed to show the correction's sign")
    late_mean, early_mean = float(np.mean(after_late)), float(np.mean(after_early))
    if early_mean - late_mean < MIN_SEPARATION:
        raise LoopFailure(f"the error changes by {late_mean * 1e12:.2f} ps after late calls and "
                          f"{early_mean * 1e12:.2f} ps after early ones: the correction's sign is not shown")
    return late_mean, early_mean


def in_lock_check(errors, late_calls, skip=(), expected=None):
    """The sign check, the separation against the model's own (expected), and the longest run of one sign.

    Returns the mean changes after late and early calls. A detector whose call reaches the loop a cycle late
    shows about a third of the model's separation; one stuck after some cycle makes a long run of one sign.
    """
    late, early = sign_check(errors, late_calls, skip)
    if expected is not None and early - late < MIN_SHARE * expected:
        raise LoopFailure(f"the error changes {(early - late) * 1e12:.2f} ps less after late calls than after early "
                          f"ones, under {MIN_SHARE:.0%} of the model's {expected * 1e12:.2f} ps")
    longest = longest_run(late_calls)
    if longest >= LONGEST_RUN:
        raise LoopFailure(f"{longest} calls of one sign in a row, which the logic takes for a loss of lock")
    return late, early
