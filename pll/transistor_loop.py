"""The closed loop on transistors at one corner: measure the blocks, derive preset codes, lock."""

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pll import loopdeck, measure, spicefiles, transistor
from pll.loop import RELEASE_EDGE, START_ERROR, RunError, aligned_shift, lock_figures, run_ngspice

IN_LOCK_CYCLES = 80
SETTLE_WINDOW = (110e-9, 150e-9)
POINTS_PER_PERIOD = 100


def _op_table(folder, header, netlist, vdd, points):
    run_ngspice(transistor.dac_op_deck(folder, header, netlist, vdd, points), folder, "dac_op")
    values = transistor.parse_op_prints((folder / "dac_op.log").read_text())
    if len(values) != len(points):
        raise RunError(f"the network gave {len(values)} operating points for {len(points)} codes")
    return dict(zip(points, values))


def _oscillator(folder, header, netlist, vdd, ratio, band, fine, op_values, vc_guess, name):
    data = f"{name}.txt"
    deck = transistor.oscillator_deck(folder, header, netlist, vdd, ratio, transistor.control_levels(band, fine),
                                      op_values, vc_guess, 20e-12, SETTLE_WINDOW[1], data)
    run_ngspice(deck, folder, name)
    t, traces = measure.read_columns(folder / data, ["phase0", "fb", "vc", "vi", "supply"])
    rising = measure.edges(t, traces["phase0"], vdd / 2)
    inside = (t >= SETTLE_WINDOW[0])
    return measure.frequency(rising, *SETTLE_WINDOW), float(np.mean(traces["vc"][inside]))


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


def _interpolated(low, high, share):
    return {name: low[name] + share * (high[name] - low[name]) for name in low if name in high}


def preset(folder, header, netlist, vdd, ratio, log):
    """Band, 14-bit code and start voltages for the ratio's frequency, from static runs of the core."""
    target = 50e6 * ratio
    bands = range(32)
    table = _op_table(folder, header, netlist, vdd, [(band, fine, 0) for band in bands for fine in (0, 8, 15)])
    upper, lower = (31, 8), (27, 8)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(_oscillator, folder, header, netlist, vdd, ratio, *point, table[(*point, 0)], guess, name)
                for point, guess, name in ((upper, 0.6, "osc_upper"), (lower, 0.55, "osc_lower"))]
        (f_upper, vc_upper), (f_lower, vc_lower) = (run.result() for run in runs)
    log(f"oscillator: band 31 fine 8 {f_upper / 1e6:.2f} MHz at vc {vc_upper:.4f} V, band 27 fine 8 {f_lower / 1e6:.2f} MHz at vc {vc_lower:.4f} V")
    vi_upper, vi_lower = table[(*upper, 0)]["vi"], table[(*lower, 0)]["vi"]
    slope = (f_upper - f_lower) / (vi_upper - vi_lower)
    if slope <= 0:
        raise RunError("the oscillator does not speed up with the code")
    if target > f_upper + slope * (table[(31, 15, 0)]["vi"] - vi_upper):
        raise RunError(f"{target / 1e6:.0f} MHz lies above the top band ({f_upper / 1e6:.1f} MHz at band 31, fine 8)")
    vi_target = vi_upper + (target - f_upper) / slope

    def position(band):
        low, high = table[(band, 0, 0)]["vi"], table[(band, 15, 0)]["vi"]
        return 15 * (vi_target - low) / (high - low)

    band = min(bands, key=lambda b: abs(position(b) - 7.5))
    fine = position(band)
    if not 1 <= fine <= 14:
        raise RunError(f"no band holds {target / 1e6:.0f} MHz inside its fine range (best band {band}, fine {fine:.2f})")
    code = int(round(fine * 1024))
    whole, share = code >> 10, (code & 1023) / 1024
    points = _op_table(folder, header, netlist, vdd, [(band, whole, 0), (band, whole + 1, 0)])
    start = _interpolated(points[(band, whole, 0)], points[(band, whole + 1, 0)], share)
    vc_start = vc_lower + (vc_upper - vc_lower) * (vi_target - vi_lower) / (vi_upper - vi_lower)
    unit = slope * (table[(band, 15, 0)]["vi"] - table[(band, 0, 0)]["vi"]) / 15
    figures = {"preset_band": band, "preset_fine": code / 1024, "fine_unit_pct": 100 * unit / target,
               "f_top_mhz": f_upper / 1e6}
    return band, code, start, vc_start, figures


def run(ratio, stop):
    header, netlist, folder = spicefiles.signoff_inputs()
    corner, vdd, temperature = spicefiles.corner()
    if os.environ.get("SIGNOFF_PROCESS") != "tt":
        raise RunError(f"the transistor loop runs at the typical corner only so far, not at {corner}")
    started = time.time()
    messages = []

    def log(text):
        messages.append(text)
        print(f"* {text}", flush=True)

    cpu = 0.0
    band, code, start, vc_start, figures = preset(folder, header, netlist, vdd, ratio, log)
    log(f"preset band {band} code {code / 1024:.4f} (fine unit {figures['fine_unit_pct']:.3f}% of f)")

    library = (transistor.ROOT / "build/cosim/pll_logic_cosim.so").resolve()
    if not library.exists():
        raise RunError(f"{library} is missing; run make cosim")
    period = 1 / (50e6 * ratio)
    step = period / POINTS_PER_PERIOD
    data = "loop.txt"

    probe_edges = loopdeck.reference_edges(RELEASE_EDGE + 3)
    deck = transistor.loop_deck(folder, header, netlist, vdd, ratio, library, band, code, probe_edges,
                                start, vc_start, step, probe_edges[-1], data)
    cpu += run_ngspice(deck, folder, "probe")
    t, traces = measure.read_columns(folder / data, transistor.TRACES)
    sensed = measure.edges(t, traces["ref"], vdd / 2)
    delay = float(np.median(sensed[:RELEASE_EDGE] - np.asarray(probe_edges[:RELEASE_EDGE])))
    shift = aligned_shift(measure.edges(t, traces["fb"], vdd / 2), reference_delay=delay)
    figures["ref_buf_delay_ps"] = delay * 1e12
    log(f"reference stretched by {shift * 1e9:.3f} ns after the release for a {START_ERROR * 1e12:.0f} ps start")

    edges = loopdeck.reference_edges(int(stop / loopdeck.REFERENCE_PERIOD) + 2, RELEASE_EDGE, shift)
    deck = transistor.loop_deck(folder, header, netlist, vdd, ratio, library, band, code, edges,
                                start, vc_start, step, stop, data)
    cpu += run_ngspice(deck, folder, "lock")
    t, traces = measure.read_columns(folder / data, transistor.TRACES)
    traces = dict(traces)
    traces["lock"] = traces["lock"] / vdd
    release = loopdeck.reference_edges(RELEASE_EDGE + 1)[-1]
    result, compared, errors = lock_figures(t, traces, release, loopdeck.REFERENCE_PERIOD)
    figures |= result
    figures["latency_ns"] = 1e9 * decision_latency(t, traces["ref"], traces["bb"], vdd)
    if result["locked"]:
        held = release + result["settle_us"] * 1e-6
        window_end = held + IN_LOCK_CYCLES * loopdeck.REFERENCE_PERIOD
        if window_end <= t[-1]:
            inside = (compared >= held) & (compared <= window_end)
            figures["wander_pp_ps"] = measure.peak_to_peak(errors[inside]) * 1e12
            figures["power_mw"] = -1e3 * measure.mean_power(t, traces["supply"], vdd, held, window_end)
        else:
            log(f"the run ends {1e9 * (window_end - t[-1]):.0f} ns before {IN_LOCK_CYCLES} cycles in lock, so no wander or power")
    np.savetxt(folder / "phase_errors.txt", np.column_stack([compared, errors]), header="reference edge (s), feedback minus reference (s)")
    figures["cpu_s"] = cpu
    figures["wall_s"] = time.time() - started
    return figures
