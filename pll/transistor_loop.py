"""The closed loop on transistors at one corner: measure the blocks, derive preset codes, lock."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pll import behavioural, loopdeck, measure, propstep, spicefiles, transistor
from pll.loop import aligned_shift, behavioural_run
from pll.runner import Clock, RunError, run_ngspice

CHECK_CYCLES = 10
TRACK_RELEASE_EDGE = 4      # reset on edge 0, two synchroniser edges, straps on edge 3, divider released on 4
TRACK_START_ERROR = 30e-12   # in lock: about the model's wander, so that bb turns over within the ten cycles
SETTLE_WINDOW = (50e-9, 80e-9)   # the ring settles within about 30 ns of its start
POINTS_PER_PERIOD = 100


def _op_table(folder, header, netlist, vdd, points):
    values = transistor.dac_operating_points(folder, header, netlist, vdd, points, "dac_op")
    return dict(zip(points, values))


def _oscillator(folder, header, netlist, vdd, ratio, band, fine, op_values, name):
    data = f"{name}.txt"
    deck = transistor.oscillator_deck(folder, header, netlist, vdd, ratio, transistor.control_levels(band, fine),
                                      op_values, 20e-12, SETTLE_WINDOW[1], data)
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
    """Band, 14-bit code and start voltages for the ratio's frequency, from static runs of the core.

    Two points eight bands apart give a first estimate, and a third point at that estimate refines it.
    """
    target = 50e6 * ratio
    bands = range(32)
    table = _op_table(folder, header, netlist, vdd, [(band, fine, 0) for band in bands for fine in (0, 8, 15)])

    def fill(band):
        if (band, 1, 0) not in table:
            table.update(_op_table(folder, header, netlist, vdd, [(band, fine, 0) for fine in range(16)]))

    def point(band, fine):
        if (band, fine, 0) not in table:
            fill(band)
        return table[(band, fine, 0)]

    def vi(band, fine):
        return point(band, fine)["vi"]

    upper, lower = (31, 8), (23, 8)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(_oscillator, folder, header, netlist, vdd, ratio, *where, table[(*where, 0)], name)
                for where, name in ((upper, "osc_upper"), (lower, "osc_lower"))]
        (f_upper, vc_upper), (f_lower, vc_lower) = (run.result() for run in runs)
    log(f"oscillator: band 31 fine 8 {f_upper / 1e6:.2f} MHz at vc {vc_upper:.4f} V, band 23 fine 8 {f_lower / 1e6:.2f} MHz at vc {vc_lower:.4f} V")
    slope = (f_upper - f_lower) / (vi(*upper) - vi(*lower))
    if slope <= 0:
        raise RunError("the oscillator does not speed up with the code")
    if target > f_upper + slope * (vi(31, 15) - vi(*upper)):
        raise RunError(f"{target / 1e6:.0f} MHz lies above the top band ({f_upper / 1e6:.1f} MHz at band 31, fine 8)")

    def choose(vi_target):
        def position(band):
            return 15 * (vi_target - vi(band, 0)) / (vi(band, 15) - vi(band, 0))
        band = min(bands, key=lambda b: abs(position(b) - 7.5))
        return band, position(band)

    band, fine = choose(vi(*upper) + (target - f_upper) / slope)
    middle = (band, min(max(int(round(fine)), 0), 15))
    f_middle, vc_middle = _oscillator(folder, header, netlist, vdd, ratio, *middle, point(*middle), "osc_middle")
    log(f"oscillator: band {middle[0]} fine {middle[1]} {f_middle / 1e6:.2f} MHz at vc {vc_middle:.4f} V")
    near = (f_upper, vi(*upper), vc_upper) if abs(f_upper - target) < abs(f_lower - target) else (f_lower, vi(*lower), vc_lower)
    local = (near[0] - f_middle) / (near[1] - vi(*middle))
    if local <= 0:
        raise RunError("the oscillator does not speed up with the code near the target")
    vi_target = vi(*middle) + (target - f_middle) / local
    band, fine = choose(vi_target)
    if not 1 <= fine <= 14:
        raise RunError(f"no band holds {target / 1e6:.0f} MHz inside its fine range (best band {band}, fine {fine:.2f})")
    code = int(round(fine * 1024))
    whole, share = code >> 10, (code & 1023) / 1024
    start = _interpolated(point(band, whole), point(band, whole + 1), share)
    unit = local * (vi(band, 15) - vi(band, 0)) / 15
    figures = {"preset_band": band, "preset_fine": code / 1024, "fine_unit_pct": 100 * unit / target,
               "f_top_mhz": f_upper / 1e6, "kvco_hz_per_v": (near[0] - f_middle) / (near[2] - vc_middle)}
    return band, code, start, figures


def tracking_step(folder, header, netlist, vdd, band, code, op_values):
    """vc step of the tracking pair 5 ns after bb falls, from a toggled and a still run of the core's ring side.

    The ring settles within about 30 ns of its start, so the toggle comes at 60 ns.
    """
    return propstep.steps(folder, header, netlist, vdd, op_values, "step", [(propstep.EARLY, 1)], toggle=60e-9,
                          band=band, fine=code >> 10)[0]


def fitted_gains(target, band, code, unit_hz, step_fraction):
    """Planned behavioural gains with the oscillator and the tracking pair as measured at this corner."""
    gains = dict(behavioural.PLANNED)
    gains["unit"] = unit_hz
    gains["f_base"] = target - unit_hz * (12 * band + code / 1024)
    gains["step_track"] = step_fraction
    gains["step_middle"] = 4 * step_fraction
    gains["step_acquire"] = 40 * step_fraction
    return gains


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


def correction_checks(t, traces, compared, errors, vdd, ratio, period):
    """Divider count and the sign of the loop's correction in a short run started near lock.

    The sign is right when one boundary within the start error separates the detector's calls: fb later than
    the boundary is called late, earlier is called early.
    """
    dco = measure.edges(t, traces["phase0"], vdd / 2)
    feedback = measure.edges(t, traces["fb"], vdd / 2)
    feedback = feedback[feedback >= compared[0] - period]
    counts = [np.sum((dco > a) & (dco <= b)) for a, b in zip(feedback[:-1], feedback[1:])]
    count_ok = len(counts) >= 5 and all(count == ratio for count in counts)
    late_calls = [np.interp(edge + period / 2 + 2e-9, t, traces["bb"]) > vdd / 2 for edge in compared]
    boundary, separable = decision_boundary(errors, late_calls)
    sign_ok = separable and abs(boundary) <= TRACK_START_ERROR
    return int(count_ok), int(sign_ok), counts, boundary


def run(ratio, stop):
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    corner, vdd, temperature = spicefiles.corner()
    if os.environ.get("SIGNOFF_PROCESS") != "tt":
        raise RunError(f"the transistor loop runs at the typical corner only so far, not at {corner}")

    def log(text):
        print(f"* {text}", flush=True)

    band, code, start, figures = preset(folder, header, netlist, vdd, ratio, log)
    target = 50e6 * ratio
    log(f"preset band {band} code {code / 1024:.4f} (fine unit {figures['fine_unit_pct']:.3f}% of f)")

    library = (transistor.ROOT / "build/cosim/pll_logic_cosim.so").resolve()
    if not library.exists():
        raise RunError(f"{library} is missing; run make cosim")
    period = 1 / target
    step = period / POINTS_PER_PERIOD
    data = "loop.txt"
    release_edge = TRACK_RELEASE_EDGE
    probe_edges = loopdeck.reference_edges(release_edge + 4)
    # the probe needs the first feedback edge at least TRACK_START_ERROR after the first shifted reference edge
    # (index release_edge + 1, behind the input buffer's delay of well under 1 ns), which comes at most one
    # feedback period (ratio oscillator cycles, 2% slack) later
    probe_stop = probe_edges[release_edge + 1] + 1e-9 + TRACK_START_ERROR + 1.02 * ratio / target + 1e-9

    def probe():
        return run_ngspice(transistor.loop_deck(folder, header, netlist, vdd, ratio, library, band, code,
                                                probe_edges, start, step, probe_stop, data, track=True),
                           folder, "probe")

    def step_and_settling():
        # the tracking pair's step, read on transistors, and the gain of vc into frequency from the preset runs
        step_vc = abs(tracking_step(folder, header, netlist, vdd, band, code, start)) / 2
        track_pct = 100 * step_vc * figures["kvco_hz_per_v"] / target
        log(f"tracking pair moves vc by {step_vc * 1e6:.1f} uV a unit, {track_pct:.4f}% of f")
        # settling run: behavioural oscillator and dividers with these gains, around the real logic
        gains = fitted_gains(target, band, code, figures["fine_unit_pct"] / 100 * target, track_pct / 100)
        return track_pct, behavioural_run(folder / "settling", ratio, band, code, stop, gains)

    # the probe of the transistor loop runs beside the step runs and the settling run, which it does not need
    with ThreadPoolExecutor(2) as pool:
        probe_run, settling_run = pool.submit(probe), pool.submit(step_and_settling)
        cpu = probe_run.result()
        figures["prop_track_pct"], model = settling_run.result()
    figures.pop("kvco_hz_per_v")
    figures["settle_us"] = model["settle_us"] if model["locked"] else float("nan")
    if model["locked"]:
        figures["model_wander_pp_ps"] = model["lock_error_pp_ps"]
    log(f"settling run (behavioural oscillator and dividers fitted here): locked {model['locked']}")

    # ten reference cycles on transistors, started at the preset codes in tracking with a 30 ps error
    t, traces = measure.read_columns(folder / data, transistor.TRACES)
    sensed = measure.edges(t, traces["ref"], vdd / 2)
    delay = float(np.median(sensed[:release_edge] - np.asarray(probe_edges[:release_edge])))
    shift = aligned_shift(measure.edges(t, traces["fb"], vdd / 2), release_edge, TRACK_START_ERROR, delay)
    edges = loopdeck.reference_edges(release_edge + 2 + CHECK_CYCLES, release_edge, shift)
    cpu += run_ngspice(transistor.loop_deck(folder, header, netlist, vdd, ratio, library, band, code, edges,
                                            start, step, edges[-1] + loopdeck.REFERENCE_PERIOD / 2, data,
                                            track=True), folder, "lock")
    t, traces = measure.read_columns(folder / data, transistor.TRACES)
    release = loopdeck.reference_edges(release_edge + 1)[-1]
    reference = measure.edges(t, traces["ref"], vdd / 2)
    compared = reference[reference > release + loopdeck.REFERENCE_PERIOD / 2]
    errors = measure.phase_errors(compared, measure.edges(t, traces["fb"], vdd / 2))
    count_ok, sign_ok, counts, boundary = correction_checks(t, traces, compared, errors, vdd, ratio,
                                                             loopdeck.REFERENCE_PERIOD)
    log(f"transistor run: oscillator cycles per feedback period {[int(count) for count in counts]}, "
        f"errors (ps) {np.round(errors * 1e12, 1).tolist()}")
    figures["count_ok"] = count_ok
    figures["sign_ok"] = sign_ok
    figures["detector_turn_ps"] = boundary * 1e12
    figures["first_error_ps"] = errors[0] * 1e12
    figures["latency_ns"] = 1e9 * decision_latency(t, traces["ref"], traces["bb"], vdd)
    # ten cycles are short of the 80-cycle in-lock stretch that the power row asks for, so another name
    figures["power_short_mw"] = -1e3 * measure.mean_power(
        t, traces["supply"], vdd, compared[0], compared[-1])
    figures["locked"] = int(bool(model["locked"]) and count_ok and sign_ok)
    np.savetxt(folder / "phase_errors.txt", np.column_stack([compared, errors]), header="reference edge (s), feedback minus reference (s)")
    log(f"the two transistor runs took {cpu:.0f} s of simulator CPU")
    figures |= clock.figures()
    return figures
