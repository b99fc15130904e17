"""Closed-loop runs: the behavioural loop, and the transistor loop from measured preset codes."""

import argparse
import sys
from pathlib import Path

import numpy as np

from pll import behavioural, loopdeck, measure
from pll.runner import Clock, RunError, run_bench, set_slot_class

RELEASE_EDGE = 4           # reference edge at which the logic releases the divider for the middle gear
START_ERROR = 200e-12      # feedback late by this much at the first compared edge
LOCK_HOLD_CYCLES = 32


def aligned_shift(fb_edges, shift_after=RELEASE_EDGE, start_error=START_ERROR, reference_delay=0.0):
    """Stretch of one reference period after shift_after so that the next edge leads fb by start_error.

    reference_delay is the input buffer's delay from the source's edge to ref_clk.
    """
    nominal = loopdeck.reference_edges(shift_after + 2)[-1] + reference_delay
    later = [edge for edge in fb_edges if edge - start_error >= nominal]
    if not later:
        raise RunError("the probe run shows no feedback edge after the release")
    return later[0] - start_error - nominal


def lock_figures(time_axis, traces, release_time, period):
    """Figures of a lock run from its traces (reference, feedback and lock flag)."""
    reference = measure.edges(time_axis, traces["ref"], 0.9)
    feedback = measure.edges(time_axis, traces["fb"], traces["fb"].max() / 2)
    compared = reference[reference > release_time + period / 2]
    errors = measure.phase_errors(compared, feedback)
    held = measure.held_from(time_axis, traces["lock"], LOCK_HOLD_CYCLES * period, threshold=traces["lock"].max() / 2 if traces["lock"].max() > 0 else 0.5)
    figures = {"locked": 0 if held is None else 1, "first_error_ps": errors[0] * 1e12}
    if held is not None:
        figures["settle_us"] = (held - release_time) * 1e6
        inside = compared >= held
        figures["lock_error_pp_ps"] = measure.peak_to_peak(errors[inside]) * 1e12
    return figures, compared, errors


def behavioural_run(folder, ratio=8, band=20, code=8 << 10, stop=3e-6, gains=behavioural.PLANNED):
    """The probe run that finds the first feedback edge, then the lock run with the reference aligned to it,
    each of benches/behavioural_loop.sp in its own folder."""
    library = Path("build/cosim/pll_model_cosim.so").resolve()
    if not library.exists():
        raise RunError(f"{library} is missing; run make cosim")
    probe_edges = loopdeck.reference_edges(RELEASE_EDGE + 4)
    cpu, _ = run_bench("behavioural_loop", folder / "probe",
                       behavioural.includes(library, ratio, band, code, probe_edges, probe_edges[-1], gains))
    t, traces = measure.read_columns(folder / "probe/traces.txt", behavioural.TRACES)
    shift = aligned_shift(measure.edges(t, traces["fb"], 0.5))
    count = int(stop / loopdeck.REFERENCE_PERIOD) + 2
    edges = loopdeck.reference_edges(count, RELEASE_EDGE, shift)
    spent, _ = run_bench("behavioural_loop", folder / "lock",
                         behavioural.includes(library, ratio, band, code, edges, stop, gains))
    cpu += spent
    t, traces = measure.read_columns(folder / "lock/traces.txt", behavioural.TRACES)
    release = loopdeck.reference_edges(RELEASE_EDGE + 1)[-1]
    figures, compared, errors = lock_figures(t, traces, release, loopdeck.REFERENCE_PERIOD)
    figures["cpu_s"] = cpu
    np.savetxt(folder / "errors.txt", np.column_stack([compared, errors]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("which", choices=["behavioural", "transistor"])
    parser.add_argument("--ratio", type=int, default=8, choices=[4, 6, 8])
    parser.add_argument("--folder", default="build/loop")
    parser.add_argument("--stop-us", type=float, default=3.0, help="length of the behavioural lock run")
    parser.add_argument("--parameters", help="design runs: a parameter set saved by an earlier run of the bench")
    arguments = parser.parse_args(argv)
    if arguments.which == "behavioural":
        try:
            figures = behavioural_run(Path(arguments.folder) / arguments.which, stop=arguments.stop_us * 1e-6)
        except (RunError, measure.MeasureError) as error:
            print(f"loop bench failed: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"model.{name} = {value:.6g}")
        return 0
    # the corner bench: a run that fails prints locked = 0 with its reason and ends with exit 1
    from pll import loopcheck, transistor_loop
    # the transistor runs follow one another and make the sign-off's longest chain: first in the slot queue
    set_slot_class(0)
    clock = Clock()
    try:
        figures = transistor_loop.run(arguments.ratio, arguments.parameters)
    except (RunError, measure.MeasureError, loopcheck.LoopFailure) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        print("locked = 0")
        print(f"cpu_s = {clock.figures()['cpu_s']:.6g}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
