"""The loop bench at one corner.

1. The top band on transistors, then the block measurements that fit the model (the model bench's own).
2. Preset codes for the ratio's frequency from the fitted model; the model's worst modulator word there, from
   in-lock model runs at each word as long as the transistor run and from its start; the transistor
   oscillator at that code sets the reference period, so that the transistor loop locks on that word.
3. Settling run on transistor blocks: preset codes, middle gear, 200 ps late, until the lock flag has held 32
   cycles.
4. Two in-lock runs side by side, each one continuous transistor run (benches/loop_inlock.sp) from the preset in
   the tracking gear, four cycles of lead and one pattern of the modulator's word: the first starts late of
   the model's turning point and gives wander and power, the second starts early of it, and its first calls
   must be early and pull fb later.
5. The model's runs from the same offsets to its own turning point; the mean changes of error after late and
   early calls over the counted cycles of both pairs of runs are compared.

The run across a carry of the fine code is the make target loop-long (PLL_LOOP_LONG=1), at the fast corner: the
plan puts it in CI only where its measured CPU fits 30 minutes a run, and the sign-off's in-lock runs of two
patterns took 1714 to 1899 s. The in-lock runs are one pattern each for the same reason, and side by side, so
that the comparison with the model still rests on 32 counted cycles (design notes, sign-off run time: operating
points, in-lock runs and the slow corner's model).
"""

import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pll import loopcheck, loopdeck, measure, model, model_params, settling, spicefiles, transistor
from pll.loopinputs import (RELEASE_INDEX, START_EDGES, Start, corner_include, hold_end, run_edges,
                            run_include, shift_for, start_include)
from pll.runner import Clock, RunError, run_bench

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build/cosim/pll_logic_cosim.so"
MODEL_LOGIC = ROOT / "build/cosim/pll_model_cosim.so"

LEAD_CYCLES = 4              # cycles of the in-lock run before its counted ones
PATTERN_CYCLES = 16
# make loop-long (PLL_LOOP_LONG=1) adds the carry run at the fast corner
LONG = os.environ.get("PLL_LOOP_LONG") == "1"
COUNTED_CYCLES = PATTERN_CYCLES
RUN_CYCLES = LEAD_CYCLES + COUNTED_CYCLES
POINT_CYCLES = 12            # span of the oscillator points, after the release
EARLY_CYCLES = 8             # first cycles of the early run, which must pull fb later
CARRY_CORNERS = ("ff_n40C_1v89",) if LONG else ()
START_OFFSET = 15e-12        # the late in-lock run starts this far late of the detector's turning point
EARLY_START = 30e-12         # the early one this far early of it
SETTLE_START = 200e-12
SETTLE_STOP = 4e-6
LOCK_HOLD_CYCLES = 32
POINTS_PER_PERIOD = 100      # largest time step: this share of an oscillator period
WORKERS = 8
TRANSISTOR_RUNS = 5


def log(text):
    print(f"* {text}", flush=True)


SENSES = ["bias", "network", "follower", "prop", "ring", "phase_ls", "vc_ring", "vc_phase_ls", "divider", "detector",
          "buffers"]
FINE_BITS = [f"fine{k}" for k in range(15)]
LOOP_TRACES = ["ref", "fb", "lock", "gear0", "gear1", "bb", "vc", "vi", "supply", "phase0", *SENSES, *FINE_BITS]
# the plan's power budget at 400 MHz, typical corner (mW)
POWER_BUDGET = {"ring_follower": 2.2, "network": 0.6, "bias": 0.1, "prop": 0.2, "phase_ls": 5.2, "divider": 0.5,
                "detector": 0.3}


@dataclass
class TransistorRun:
    name: str
    start: Start
    edges: np.ndarray
    stop: float
    cpu: float
    t: np.ndarray
    traces: dict


def transistor_run(folder, name, corner_text, start, edges, period, vdd, ratio, stop, step):
    """One run of benches/loop_inlock.sp in its own folder."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    link = where / "pll_logic_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    includes = {"loop_corner.inc": corner_text, "loop_start.inc": start_include(start, edges, period, vdd, ratio),
                "loop_run.inc": run_include(step, stop)}
    cpu, messages = run_bench("loop_inlock", where, includes)
    t, traces = measure.read_columns(where / "loop.txt", LOOP_TRACES)
    loopcheck.complete(t[-1], stop, messages)
    return TransistorRun(name, start, edges, stop, cpu, t, traces)


def counted(run, vdd, period, cycles):
    """ref_clk edges of the counted cycles and their errors, calls and flags."""
    reference = measure.edges(run.t, run.traces["ref"], vdd / 2)
    release = run.edges[RELEASE_INDEX] + period / 2
    reference = reference[reference > release]
    if reference.size < cycles:
        raise loopcheck.LoopFailure(f"{run.name}: {reference.size} reference edges after the release, {cycles} wanted")
    reference = reference[:cycles]
    feedback = measure.edges(run.t, run.traces["fb"], vdd / 2)
    errors = measure.phase_errors(reference, feedback)
    if np.any(np.abs(errors) > period / 4):
        raise loopcheck.LoopFailure(f"{run.name}: an error of {np.abs(errors).max() * 1e12:.0f} ps, out of lock")
    calls = loopcheck.calls(reference, run.t, run.traces["bb"], vdd, period)
    return reference, errors, calls


def flags(run, vdd, after):
    """The run fails if the logic leaves the tracking gear after the hold, or its lock flag falls once up."""
    inside = run.t >= after
    gear = (run.traces["gear0"][inside] > vdd / 2) | (run.traces["gear1"][inside] > vdd / 2)
    if np.any(gear):
        moment = run.t[inside][np.argmax(gear)]
        raise loopcheck.LoopFailure(f"{run.name}: the logic left the tracking gear at {moment * 1e9:.2f} ns")
    lock = run.traces["lock"] > vdd / 2
    if np.any(lock):
        first = np.argmax(lock)
        if not np.all(lock[first:]):
            raise loopcheck.LoopFailure(f"{run.name}: the lock flag fell after it rose")
    return int(np.any(lock))


# the model

@dataclass
class ModelSetup:
    parameter_text: str
    osdi: Path
    vdd: float
    max_step: float
    curves: model.Curves
    parameters: dict


def model_edges(period, cycles, shift=0.0):
    """The model deck's reference: the transistor deck's start edges and counted edges."""
    return run_edges(period, cycles, shift)


def model_scenario(name, setup, band, code, track, edges, trim, stop):
    curves = setup.curves
    whole, word = code >> 10, (code & 1023) / 64
    coarse = curves.table[band, 0]
    fine = curves.table[band, whole] - coarse + word / 16 * curves.dither[band]
    return model.Scenario(name, stop, [(0.0, 8)], preset=(band, code, track), edges=list(edges),
                          hold=(hold_end(edges, 8), coarse, fine), initial=(coarse, fine), reset_end=10e-9,
                          trim=[(0.0, trim)])


def model_run(folder, setup, scenario):
    return model.simulate(scenario, folder / scenario.name, setup.parameter_text, setup.osdi, setup.vdd,
                          setup.max_step)


def model_counted(run, cycles):
    reference = model.rising(run.events, "ref_clk")
    reference = reference[reference > START_EDGES[RELEASE_INDEX] + model.PERIOD / 2][:cycles]
    if reference.size < cycles:
        raise loopcheck.LoopFailure(f"model run {run.scenario.name}: {reference.size} counted edges, {cycles} wanted")
    errors = measure.phase_errors(reference, model.rising(run.events, "fb_out"))
    calls = model.level_at(run.events, "bb", reference + model.PERIOD / 2 + 2e-9) == 1
    lock = model.level_at(run.events, "lock", reference) == 1
    return reference, errors, calls, lock


def model_in_lock(folder, setup, name, band, code, trim, start_error, cycles):
    """A model run from the preset in the tracking gear, its first counted edge start_error behind fb."""
    probe_edges = model_edges(model.PERIOD, 2)
    probe = model_run(folder, setup, model_scenario(f"{name}_probe", setup, band, code, True, probe_edges, trim,
                                                    probe_edges[-1] + 2e-9))
    feedback = model.rising(probe.events, "fb_out")
    feedback = feedback[feedback > START_EDGES[RELEASE_INDEX]]
    if not feedback.size:
        raise RunError(f"model probe {name}: no feedback edge after the release")
    shift = shift_for(feedback[0], 0.0, start_error, model.PERIOD)
    edges = model_edges(model.PERIOD, cycles, shift)
    run = model_run(folder, setup, model_scenario(name, setup, band, code, True, edges, trim, edges[-1] + 12e-9))
    return run, model_counted(run, cycles + 1)


# the bench

def run(ratio, saved=None):
    """The whole bench; saved names a parameter set of an earlier run, in place of the block measurements
    (design runs only: the sign-off measures)."""
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    corner, vdd, _ = spicefiles.corner()
    target = 50e6 * ratio
    for library in (LOGIC, MODEL_LOGIC):
        if not library.exists():
            raise RunError(f"{library} is missing; run make cosim")
    figures = {}

    # 1. the top of the range on transistors, then the model's block measurements
    # the top band comes first and alone, so that a corner whose range stops below the target (range_high)
    # ends the bench before the block measurements
    f_top, vc_top = top_band(folder / "top", header, netlist, vdd, ratio)
    figures["f_top_mhz"] = f_top / 1e6
    figures["top_vc_v"] = vc_top
    log(f"top code on transistors: {f_top / 1e6:.2f} MHz, mean vc {vc_top:.4f} V")
    if f_top < target:
        log(f"the top band reaches {f_top / 1e6:.2f} MHz at band 31, fine 15 on transistors, below "
            f"{target / 1e6:.0f} MHz, so the loop cannot lock at {corner}: it is not run, and no lock, wander, "
            f"power or model figure is printed")
        return figures | clock.figures()
    if saved:
        parameters = json.loads(Path(saved).read_text())
    else:
        parameters = model_params.measure(folder / "blocks", header, netlist, vdd, log, workers=6, fixed_supply=True)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    setup = model_setup(folder, parameters)
    curves = setup.curves

    # 2. preset codes, the worst word in the model, and the transistor oscillator there
    band, position = model.lock_point(curves, target, ratio)
    whole = int(min(max(int(position), 1), 13))
    log(f"model: {target / 1e6:.0f} MHz at band {band}, fine {position:.3f}; presets use fine {whole}")
    offset = parameters["detector_offset"]
    word_runs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for word in range(16):
            code = whole << 10 | word << 6
            trim = target - curves.frequency(band, whole, word)
            word_runs[word] = pool.submit(model_in_lock, folder / "words", setup, f"word_{word}", band, code, trim,
                                          offset + START_OFFSET, RUN_CYCLES)
        osc = pool.submit(oscillator_points, folder / "osc", header, netlist, vdd, ratio, band, whole, curves)
        if corner in CARRY_CORNERS:
            carry_osc = pool.submit(carry_point, folder / "carry_osc", header, netlist, vdd, ratio, band, whole + 1,
                                    curves)
        wanders, word_results = {}, {}
        for word, future in word_runs.items():
            _, word_results[word] = future.result()
            wanders[word] = measure.peak_to_peak(word_results[word][1][LEAD_CYCLES:RUN_CYCLES]) * 1e12
        f_plain, f_dither, network_points, vc_running = osc.result()
    worst = max(wanders, key=wanders.get)
    log("model wander by word (ps): " + ", ".join(f"{word} {value:.1f}" for word, value in wanders.items()))
    code = whole << 10 | worst << 6
    f_code = f_plain + worst / 16 * (f_dither - f_plain)
    period = ratio / f_code
    trim = target - curves.frequency(band, whole, worst)
    log(f"transistors: band {band} fine {whole} {f_plain / 1e6:.3f} MHz, with the dither unit {f_dither / 1e6:.3f} MHz;"
        f" at word {worst} {f_code / 1e6:.3f} MHz, reference period {period * 1e9:.5f} ns; model trim {trim / 1e3:.1f} kHz")
    figures |= {"preset_band": band, "preset_fine": code / 1024, "wander_word": worst,
                "model_word_wander_pp_ps": wanders[worst], "reference_ppm": 1e6 * (period / model.PERIOD - 1),
                "model_trim_khz": trim / 1e3, "fine_unit_pct": 100 * (f_dither - f_plain) / f_plain}

    # 3. the in-lock runs' starts, late and early of the model's turning point (its detector offset)
    starts = {"in_lock": offset + START_OFFSET, "early": offset - EARLY_START}

    # 4. the transistor runs (in lock late and early, across a carry, settling) and the model's settling run
    corner_text = corner_include(folder, header, netlist, sensed=True)
    step = 1 / (POINTS_PER_PERIOD * f_code)
    start_values = network_start(network_points, code, whole)
    start = Start(band, code, start_values, vc_running)
    probe = probe_run(folder, corner_text, start, period, vdd, ratio, step)

    def one(job):
        name, run_start, f_start, run_period, error, cycles, own_probe = job
        if own_probe:
            placed = probe_run(folder / f"{name}_probe", corner_text, run_start, run_period, vdd, ratio, step)
            first_fb, delay = placed["fb"], placed["delay"]
        else:
            # the first feedback edge after the release comes later by the ratio of the frequencies
            first_fb, delay = probe["fb"] + (probe["fb"] - loopdeck.ENABLE_AT) * (f_code / f_start - 1), probe["delay"]
        edges = run_edges(run_period, cycles, shift_for(first_fb, delay, error, run_period))
        stop = edges[-1] + run_period / 2 + 3e-9
        return transistor_run(folder, name, corner_text, run_start, edges, run_period, vdd, ratio, stop, step)

    jobs = [(name, start, f_code, period, error, RUN_CYCLES, False) for name, error in starts.items()]
    if corner in CARRY_CORNERS:
        f_carry, carry_values, carry_vc = carry_osc.result()
        carry_start = Start(band, (whole + 1) << 10, carry_values, carry_vc)
        log(f"carry run: band {band} fine {whole + 1} {f_carry / 1e6:.3f} MHz on transistors")

    def carry_job(early_run):
        # the reference puts the lock point at the whole unit and the run starts there, at the transistor loop's
        # turning point read on the early run's first cycles (the model's lies 8 to 13 ps later), so that the
        # integral hunts about the carry; its own probe places the first edge, because the in-lock probe scaled
        # to another frequency misses by up to 15 ps
        try:
            _, errors, calls = counted(early_run.result(), vdd, period, EARLY_CYCLES)
            turn = loopcheck.decision_boundary(errors, calls)[0]
            log(f"carry run starts at the early run's turning point, {turn * 1e12:.1f} ps")
        except (loopcheck.LoopFailure, measure.MeasureError) as error:
            log(f"the early run gives no turning point ({error}), so the carry run starts at the model's")
            turn = offset
        return one(("carry", carry_start, f_carry, ratio / f_carry, turn, RUN_CYCLES, True))

    # a core deck of the two-chain ring holds about 0.9 GB, and the sign-off runs other benches beside this one
    with ThreadPoolExecutor(len(jobs) + 4) as pool:
        started = {job[0]: pool.submit(one, job) for job in jobs}
        if corner in CARRY_CORNERS:
            started["carry"] = pool.submit(carry_job, started["early"])
        settled = pool.submit(settling.run, folder / "settling_blocks", header, netlist, vdd, ratio, parameters, band,
                              code, start_values, vc_running, model.PERIOD, trim=trim)
        model_settling = pool.submit(settling_run, folder / "settling", setup, band, code, trim, offset)
        results = {name: future.result() for name, future in started.items()}
        figures |= model_settling.result()
        try:
            figures |= settled.result()
            log(f"settling run (transistor blocks): settled {figures['settled']}, lock flag held from "
                f"{figures['settle_us']:.3f} us after the release, {figures['settle_cpu_s']:.0f} s CPU")
        except (loopcheck.LoopFailure, RunError, measure.MeasureError) as error:
            # the in-lock runs' figures are still read; locked stays 0
            log(f"settling run failed: {error}")
            figures["settled"] = 0
    # 5. the model's runs at the same word, code and trim, each started as far from the model's turning point
    # (its detector offset) as the transistor run was from the transistor loop's, read over both runs: the two
    # turning points lie 9 to 12 ps apart at the typical and fast corners, so from the same start the transistor
    # runs spent more of their counted cycles pulling in than the model's did
    turn = transistor_turn(results, vdd, period, offset)
    figures |= {"turn_ps": turn * 1e12, "model_turn_ps": offset * 1e12}
    with ThreadPoolExecutor(len(starts)) as pool:
        shifted = {name: pool.submit(model_in_lock, folder / "model_runs", setup, name, band, code, trim,
                                     offset + error - turn, RUN_CYCLES) for name, error in starts.items()}
        model_runs = {name: future.result()[1] for name, future in shifted.items()}
    log(f"transistor loop's turning point {turn * 1e12:.2f} ps, the model's {offset * 1e12:.2f} ps; the model's runs "
        "start as far from it as the transistor runs did from theirs")
    try:
        in_lock_figures(figures, folder, results, model_runs, vdd, ratio, period)
    except loopcheck.LoopFailure as error:
        log(f"in-lock runs failed: {error}")
        figures["in_lock_ok"] = 0
    try:
        figures |= early_figures(results["early"], vdd, ratio, period)
    except loopcheck.LoopFailure as error:
        log(f"early run failed: {error}")
        figures["early_ok"] = 0
    if corner in CARRY_CORNERS:
        try:
            figures |= carry_figures(results["carry"], vdd, ratio, ratio / f_carry, whole + 1)
        except loopcheck.LoopFailure as error:
            log(f"carry run failed, so it gives no wander: {error}")
    for name in starts:
        figures[f"{name}_cpu_s"] = results[name].cpu
    figures["inlock_cpu_per_cycle_s"] = results["in_lock"].cpu / RUN_CYCLES
    figures["locked"] = int(figures["settled"] == 1 and figures["in_lock_ok"] == 1 and figures["early_ok"] == 1)
    log("in-lock runs took " + ", ".join(f"{results[name].cpu:.0f} s ({name})" for name in starts)
        + f" of CPU for {RUN_CYCLES} reference cycles each")
    figures |= clock.figures()
    return figures


def top_band(folder, header, netlist, vdd, ratio):
    """Frequency and mean vc of the top code on transistors: pll_core at band 31, fine 15, the dither unit held
    on (a sixteenth of a unit above the modulator's top word, 15/16) and prop at its rest gear, whose current
    into vc is that of every gear; read over OSC_WINDOW."""
    folder.mkdir(parents=True, exist_ok=True)
    values = transistor.dac_operating_points(folder, header, netlist, vdd, [(31, 15, 1)], "top_op")[0]
    return oscillator(folder, header, netlist, vdd, ratio, (31, 15, 1), values, None, "top")


OSC_WINDOW = (50e-9, 80e-9)
# The network's operating point (vc_dac and the bandgap alone, the ring stopped) is not its running state: at
# the typical corner, band 29, fine 6, the ring's start moves the regulator's nodes of vc_dac by -115 uV without
# the dither unit and +584 uV with it at once, and vi then settles 200 to 290 uV away over 150 to 350 ns.
# Segments started at the operating point ran fast at first and slowed by about 100 uV of vi over their
# counted cycles, which pulled the error after early calls down and the separation of the sign check with
# it (design notes, ring and phases in the core). So the two points run for the span of a segment,
# the network's nodes are read over their last POINT_SNAPSHOT and the segments start from those running
# values; the reference period is read over POINT_WINDOW, the last three reference periods, where the
# network is nearest to the state the segments start in. (A segment of the CI run of 9be2540 run again from
# the running values held vi within 25 uV from 40 ns on, where it had fallen by 90 uV from 40 to 280 ns.)
POINT_STOP = START_EDGES[RELEASE_INDEX] + POINT_CYCLES * model.PERIOD
POINT_WINDOW = (POINT_STOP - 3 * model.PERIOD, POINT_STOP)
POINT_SNAPSHOT = (POINT_STOP - 10e-9, POINT_STOP)


def oscillator(folder, header, netlist, vdd, ratio, point, op_values, vc, name, window=OSC_WINDOW, snapshot=None):
    """Frequency and mean vc over window; with snapshot, also the running values of the started nodes."""
    band, fine, dither = point
    levels = transistor.control_levels(band, fine, dither=dither)
    messages = transistor.oscillator_point(folder / name, header, netlist, vdd, ratio, levels, op_values, 20e-12,
                                           window[1], snapshot=snapshot, vc=vc)
    t, traces = measure.read_columns(folder / name / "core_point.txt", ["phase0", "fb", "vc", "vi", "supply"])
    loopcheck.complete(t[-1], window[1], "")
    rising = measure.edges(t, traces["phase0"], vdd / 2)
    inside = t >= window[0]
    result = measure.frequency(rising, *window), float(np.mean(traces["vc"][inside]))
    if snapshot is None:
        return result
    return (*result, transistor.parse_snapshot(messages, op_values))


def oscillator_points(folder, header, netlist, vdd, ratio, band, whole, curves):
    """The transistor oscillator at (band, whole) without and with the dither unit, and the start values: the
    network's running values at the end of each run (POINT_SNAPSHOT) and vc."""
    points = [(band, whole, 0), (band, whole, 1)]
    folder.mkdir(parents=True, exist_ok=True)
    values = transistor.dac_operating_points(folder, header, netlist, vdd, points, "osc_op")
    vc_guess = vc_below(curves, band, whole)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(oscillator, folder, header, netlist, vdd, ratio, point, value, vc_guess,
                            f"osc_{point[2]}", POINT_WINDOW, POINT_SNAPSHOT) for point, value in zip(points, values)]
        (f_plain, vc_plain, plain), (f_dither, _, dithered) = (future.result() for future in runs)
    log(f"network at band {band} fine {whole}: vi {values[0]['vi']:.6f} and {values[1]['vi']:.6f} V at the operating "
        f"points, {plain['vi']:.6f} and {dithered['vi']:.6f} V running")
    return f_plain, f_dither, [plain, dithered], vc_plain - 0.002


def vc_below(curves, band, fine):
    """vc's start for an oscillator run: the fitted follower's vc at the code, 5 mV below."""
    return float(np.interp(curves.vi(band, fine), curves.follower[:, 0], curves.follower[:, 1])) - 0.005


def network_start(points, code, whole):
    """The network's start at a code: its running values without and with the dither unit, weighed by the
    modulator's word. C_F takes microseconds to charge to the dithered mean through R_F, so a run started at
    the whole units alone runs slow by the word's share of a unit for all of its cycles."""
    share = ((code >> 6) - (whole << 4)) / 16
    plain, dithered = points
    return {name: (1 - share) * plain[name] + share * dithered[name] for name in plain}


def carry_point(folder, header, netlist, vdd, ratio, band, fine, curves):
    """The transistor oscillator at (band, fine) with no dither, where the carry run locks."""
    folder.mkdir(parents=True, exist_ok=True)
    values = transistor.dac_operating_points(folder, header, netlist, vdd, [(band, fine, 0)], "carry_op")[0]
    vc_guess = vc_below(curves, band, fine)
    frequency, vc = oscillator(folder, header, netlist, vdd, ratio, (band, fine, 0), values, vc_guess, "carry",
                               POINT_WINDOW)
    return frequency, values, vc - 0.002


def whole_units(result, edges, vdd):
    """Whole fine units that the logic's thermometer bits (active low) drive at each edge."""
    low = [np.interp(edges, result.t, result.traces[bit]) < vdd / 2 for bit in FINE_BITS]
    return np.sum(low, axis=0)


def carry_figures(result, vdd, ratio, period, carry_unit):
    """The run across the carry: the logic's fine bits cross between carry_unit - 1 and carry_unit."""
    reference, errors, calls = counted(result, vdd, period, RUN_CYCLES)
    flags(result, vdd, hold_end(result.edges, ratio))
    counts = cycle_counts(result, (reference[LEAD_CYCLES], reference[-1]), vdd, period)
    # the logic's thermometer bits follow its code only once the fine word has crossed to mod_clk, which the
    # hold of the code lines covers, so they are read at the counted edges after the hold
    read = reference[LEAD_CYCLES:]
    read = read[read > hold_end(result.edges, ratio)]
    units = whole_units(result, read + period / 2, vdd)
    crossings = int(np.sum(np.diff(units) != 0))
    below, above = int(np.sum(units < carry_unit)), int(np.sum(units >= carry_unit))
    log(f"carry run: errors (ps) {np.round(errors * 1e12, 1).tolist()}, calls "
        f"{''.join('L' if c else 'E' for c in calls)}, whole units {units.tolist()}, {result.cpu:.0f} s CPU")
    if set(counts) != {ratio}:
        raise loopcheck.LoopFailure(f"carry run: feedback periods hold {sorted(set(counts))} oscillator cycles")
    if set(units.tolist()) - {carry_unit - 1, carry_unit}:
        raise loopcheck.LoopFailure(f"carry run: the fine bits left the two units around the carry ({sorted(set(units.tolist()))})")
    if crossings == 0:
        raise loopcheck.LoopFailure("carry run: the logic's fine bits never crossed the whole unit, so its wander is "
                                    "not the wander across a carry")
    if min(below, above) < PATTERN_CYCLES:
        log(f"carry run: {below} counted cycles under the carry and {above} at or above it, so one side holds "
            f"less than a pattern of the modulator's word")
    return {"carry_wander_pp_ps": measure.peak_to_peak(errors[LEAD_CYCLES:]) * 1e12, "carry_crossings": crossings,
            "carry_cycles_below": below, "carry_cycles_above": above,
            "carry_late_calls": int(np.sum(calls[LEAD_CYCLES:])), "carry_early_calls": int(np.sum(~calls[LEAD_CYCLES:])),
            "carry_cpu_s": result.cpu}


def cycle_counts(result, window, vdd, period):
    """Oscillator cycles in each feedback period whose edges lie within the window of reference edges."""
    dco = measure.edges(result.t, result.traces["phase0"], vdd / 2)
    feedback = measure.edges(result.t, result.traces["fb"], vdd / 2)
    inside = feedback[(feedback > window[0] - period / 2) & (feedback < window[1] + period / 2)]
    return loopcheck.counts(dco, inside)


def model_setup(folder, parameters):
    osdi = model.build_oscillator(folder)
    text, _ = model.parameter_include(parameters, MODEL_LOGIC.resolve(), "the block measurements of this bench")
    top = max(frequency for _, frequency in parameters["oscillator"]) * 1.05
    return ModelSetup(text, osdi, parameters["vdd"], 1 / (model.POINTS_PER_CYCLE * top), model.Curves(parameters),
                      parameters)


def settling_run(folder, setup, band, code, trim, offset):
    """The model from the preset codes in the middle gear with fb 200 ps late, until the flag holds."""
    probe_edges = model_edges(model.PERIOD, 2)
    probe = model_run(folder, setup, model_scenario("probe", setup, band, code, False, probe_edges, trim,
                                                    probe_edges[-1] + 2e-9))
    feedback = model.rising(probe.events, "fb_out")
    feedback = feedback[feedback > START_EDGES[RELEASE_INDEX]]
    shift = shift_for(feedback[0], 0.0, SETTLE_START, model.PERIOD)
    cycles = int(SETTLE_STOP / model.PERIOD)
    edges = model_edges(model.PERIOD, cycles, shift)
    result = model_run(folder, setup, model_scenario("settling", setup, band, code, False, edges, trim,
                                                     edges[-1] + 2e-9))
    release = edges[RELEASE_INDEX]
    held = model.lock_time(*result.events["lock"], release, result.scenario.stop)
    figures = {"model_settled": 0 if held is None else 1,
               "model_settle_us": SETTLE_STOP * 1e6 if held is None else held * 1e6, "detector_offset_ps": offset * 1e12}
    if held is not None:
        reference = model.rising(result.events, "ref_clk")
        inside = reference[reference > release + held]
        errors = measure.phase_errors(inside, model.rising(result.events, "fb_out"))
        figures |= {"model_settle_error_mean_ps": float(np.mean(errors)) * 1e12,
                    "model_settle_error_pp_ps": measure.peak_to_peak(errors) * 1e12}
    log(f"settling run (model): lock flag held from {figures['model_settle_us']:.3f} us after the release")
    return figures


def probe_run(folder, corner_text, start, period, vdd, ratio, step):
    """The first feedback edge after the release, and the input buffer's delay, at the preset codes."""
    edges = run_edges(period, 0)
    stop = START_EDGES[RELEASE_INDEX] + 1.1 * period + 2e-9
    result = transistor_run(folder, "probe", corner_text, start, edges, period, vdd, ratio, stop, step)
    sensed = measure.edges(result.t, result.traces["ref"], vdd / 2)
    delay = float(np.median(sensed[:RELEASE_INDEX + 1] - edges[:RELEASE_INDEX + 1]))
    feedback = measure.edges(result.t, result.traces["fb"], vdd / 2)
    feedback = feedback[feedback > START_EDGES[RELEASE_INDEX]]
    if not feedback.size:
        raise RunError("the probe shows no feedback edge after the release")
    log(f"probe: first feedback edge {feedback[0] * 1e9:.4f} ns, input buffer {delay * 1e12:.1f} ps, "
        f"{result.cpu:.0f} s CPU")
    return {"fb": float(feedback[0]), "delay": delay, "cpu": result.cpu}


def block_power(result, vdd, window):
    """Supply power by block over window (mW). The follower's current into vc is counted with the blocks that
    draw it: phase_ls's share goes to phase_ls, the rest to the ring chains with the follower."""
    current = {name: measure.window_mean(result.t, result.traces[name], *window) for name in SENSES}
    power = {"ring_follower": current["follower"] + current["ring"] - current["vc_phase_ls"],
             "phase_ls": current["phase_ls"] + current["vc_phase_ls"], "network": current["network"],
             "bias": current["bias"], "prop": current["prop"], "divider": current["divider"],
             "detector": current["detector"], "buffers": current["buffers"]}
    return {name: 1e3 * vdd * value for name, value in power.items()}


def transistor_turn(results, vdd, period, fallback):
    """The transistor loop's turning point over the counted cycles of the in-lock runs, or fallback (logged)
    where their calls do not give one."""
    errors, calls = [], []
    try:
        for result in results.values():
            _, run_errors, run_calls = counted(result, vdd, period, RUN_CYCLES)
            errors.append(run_errors[LEAD_CYCLES:])
            calls.append(run_calls[LEAD_CYCLES:])
        return loopcheck.decision_boundary(np.concatenate(errors), np.concatenate(calls))[0]
    except (loopcheck.LoopFailure, measure.MeasureError) as error:
        log(f"the in-lock runs give no turning point ({error}), so the model's runs start where theirs did")
        return fallback


def in_lock_figures(figures, folder, results, model_runs, vdd, ratio, period):
    """Figures of the late and early in-lock runs, written into figures as they are found, so that a failure
    keeps those before it. Wander and power come from the late run; the model is judged on both."""
    pooled = {"errors": [], "calls": [], "model_errors": [], "model_calls": []}
    for name, model_run in model_runs.items():
        result = results[name]
        reference, errors, calls = counted(result, vdd, period, RUN_CYCLES)
        lock_flag = flags(result, vdd, hold_end(result.edges, ratio))
        window = reference[LEAD_CYCLES], reference[-1]
        counts = cycle_counts(result, window, vdd, period)
        model_errors = np.asarray(model_run[1][LEAD_CYCLES:RUN_CYCLES])
        model_calls = np.asarray(model_run[2][LEAD_CYCLES:RUN_CYCLES])
        log(f"{name} run: errors (ps) {np.round(errors * 1e12, 1).tolist()}, calls "
            f"{''.join('L' if c else 'E' for c in calls)}, {result.cpu:.0f} s CPU")
        log(f"model from the same offset to its turning point: errors (ps) "
            f"{np.round(model_errors * 1e12, 1).tolist()}, calls {''.join('L' if c else 'E' for c in model_calls)}")
        if set(counts) != {ratio}:
            raise loopcheck.LoopFailure(f"{name} run: feedback periods hold {sorted(set(counts))} oscillator cycles, "
                                        f"not {ratio}")
        counted_errors, counted_calls = errors[LEAD_CYCLES:], calls[LEAD_CYCLES:]
        np.savetxt(folder / f"{name}_errors.txt",
                   np.column_stack([np.arange(COUNTED_CYCLES), counted_errors, counted_calls, model_errors,
                                    model_calls]),
                   header="counted cycle, transistor error (s), late call, model error (s), model late call")
        for key, values in zip(pooled, (counted_errors, counted_calls, model_errors, model_calls)):
            pooled[key].append(values)
        if name != "in_lock":
            continue

        blocks = block_power(result, vdd, window)
        total = -1e3 * measure.mean_power(result.t, result.traces["supply"], vdd, *window)
        figures.update({"count_min": min(counts), "count_max": max(counts), "lock_flag_up": lock_flag,
                        "power_mw": total, "longest_one_sign": loopcheck.longest_run(counted_calls)})
        figures |= {f"power_{name}_mw": value for name, value in blocks.items()}
        log("power by block (mW, the plan's budget in brackets): " + ", ".join(
            f"{name} {value:.3f}" + (f" [{POWER_BUDGET[name]}]" if name in POWER_BUDGET else "")
            for name, value in blocks.items()) + f"; sum {sum(blocks.values()):.3f}, supply {total:.3f}")
        figures["wander_pp_ps"] = measure.peak_to_peak(counted_errors) * 1e12
        figures["model_wander_pp_ps"] = measure.peak_to_peak(model_errors) * 1e12
        figures["error_mean_ps"] = float(np.mean(counted_errors)) * 1e12
        figures["model_error_mean_ps"] = float(np.mean(model_errors)) * 1e12
        turn, _ = loopcheck.decision_boundary(counted_errors, counted_calls)
        figures["detector_turn_ps"] = turn * 1e12
        figures["latency_ns"] = loopcheck.decision_latency(result.t, result.traces["ref"], result.traces["bb"],
                                                           vdd) * 1e9

    # the model is judged on the mean change of error after late and after early calls over the counted
    # cycles of its runs from the same offsets to its turning point, against the transistor runs'; the runs are
    # joined end to end, and the change across the join is left out
    joined = {key: np.concatenate(values) for key, values in pooled.items()}
    joins = [COUNTED_CYCLES * k for k in range(1, len(model_runs))]
    model_late, model_early = loopcheck.sign_check(joined["model_errors"], joined["model_calls"], joins)
    figures |= {"model_after_late_ps": model_late * 1e12, "model_after_early_ps": model_early * 1e12}
    late, early = loopcheck.sign_check(joined["errors"], joined["calls"], joins)
    figures |= {"after_late_ps": late * 1e12, "after_early_ps": early * 1e12,
                "model_error_pct": 100 * abs((early - late) - (model_early - model_late)) / (model_early - model_late)}
    try:
        loopcheck.in_lock_check(joined["errors"], joined["calls"], joins, model_early - model_late)
        figures["in_lock_ok"] = 1
    except loopcheck.LoopFailure as error:
        log(f"in-lock runs fail their sign check: {error}")
        figures["in_lock_ok"] = 0
    log(f"in-lock runs: wander {figures['wander_pp_ps']:.2f} ps (model {figures['model_wander_pp_ps']:.2f} ps), "
        f"after late calls {late * 1e12:.2f} ps, after early {early * 1e12:.2f} ps (model {model_late * 1e12:.2f}, "
        f"{model_early * 1e12:.2f}), power {figures['power_mw']:.3f} mW")


def early_figures(result, vdd, ratio, period):
    """The early run starts early of the turning point: its first calls must be early and pull fb later."""
    _, errors, calls = counted(result, vdd, period, EARLY_CYCLES)
    first_late = int(np.argmax(calls)) if np.any(calls) else calls.size
    rise = float(np.mean(np.diff(errors[:first_late + 1]))) if first_late else float("nan")
    figures = {"early_ok": 1, "early_first_error_ps": errors[0] * 1e12, "early_rise_ps": rise * 1e12,
               "early_calls_first": first_late}
    if first_late < loopcheck.MIN_CALLS:
        log(f"the early run started {EARLY_START * 1e12:.0f} ps early of the turning point made {first_late} early "
            f"calls before its first late one")
        figures["early_ok"] = 0
    elif rise < loopcheck.MIN_SEPARATION:
        log(f"after early calls the early run's error moved by {rise * 1e12:.2f} ps a cycle, not later")
        figures["early_ok"] = 0
    return figures
