"""Oscillator bench: every band on transistors, the divider at each band's top, and device stress."""

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pll import measure, model, model_params, spicefiles, transistor
from pll.runner import Clock, RunError, run_ngspice

# ring runs over the span, for the frequency at every code from the network's operating points
GAIN_CODES = [(8, 8), (16, 8), (24, 8)]
STRESSED_CELLS = {"ring_core", "enable_ls", "phase_ls", "follower"}
RATIOS = (4, 6, 8)
SUPPLY_RANGE = (1.71, 1.89)
# feedback periods at each band's top frequency in the divider sweep; the last ones are checked
SEGMENT_PERIODS = 4
CHECKED_PERIODS = 3
CLOCK_EDGE = 100e-12


def stressed_devices(netlist):
    """(device, [terminal nets]) of every 1.8 V MOSFET of the ring core, its enable, the level shifters and the
    follower in pll_core."""
    cells = spicefiles.subcircuits("\n".join([netlist.read_text(),
                                              *(path.read_text() for path in transistor.UPPER_LEVELS)]))
    ports = transistor.core_instance().replace("\n+", " ").split()[1:-1]
    devices = spicefiles.mosfets_under(cells, "pll_core", "xcore", ports, STRESSED_CELLS)
    if not devices:
        raise RunError("no 1.8 V MOSFET found in the ring core, its enable, the level shifters or the follower")
    return devices


def worst_pair(devices):
    """Largest voltage between any two terminals of any device, and where: devices are (name, nets, waves)."""
    worst, where = None, ""
    for name, nets, waves in devices:
        for a, b in itertools.combinations(range(len(nets)), 2):
            value = float(np.max(np.abs(np.asarray(waves[a]) - np.asarray(waves[b]))))
            if not np.isfinite(value):
                raise measure.MeasureError(f"{name} has no finite voltage between {nets[a]} and {nets[b]}")
            if worst is None or value > worst:
                worst, where = value, f"{name} {nets[a]}-{nets[b]}"
    if worst is None:
        raise measure.MeasureError("no device to read the stress of")
    return worst, where


def stress(time_axis, traces, devices, start, stop=np.inf):
    inside = (time_axis >= start) & (time_axis <= stop)
    ground = np.zeros(inside.sum())
    waves = [(name, nets, [ground if net == "0" else traces[net][inside] for net in nets]) for name, nets in devices]
    return worst_pair(waves)


def point(folder, header, netlist, vdd, band, fine, name, nets=()):
    """Frequency of pll_core at static codes, and the saved nets' traces.

    The frequency is read 40 to 70 ns after the start, and band 0, which settles more slowly (3.7 to 6.5%
    between 30 to 60 and 60 to 100 ns in the CI run of 09ec97c), 60 to 100 ns; the window's first half before
    it shows how far the ring had settled.
    """
    saved = ["phase0", *nets]
    window = model_params.FIT_WINDOW if band == 0 else transistor.RING_WINDOW
    data = f"{name}.txt"
    op_values = transistor.dac_operating_points(folder, header, netlist, vdd, [(band, fine, 0)], f"{name}_op")[0]
    deck = transistor.oscillator_deck(folder, header, netlist, vdd, 4, transistor.control_levels(band, fine),
                                      op_values, 20e-12, window[1], data, [f"v({net})" for net in saved])
    run_ngspice(deck, folder, name)
    t, traces = measure.read_columns(folder / data, saved)
    rising = measure.edges(t, traces["phase0"], vdd / 2)
    try:
        late = measure.frequency(rising, *window)
    except measure.MeasureError:
        return None, t, traces
    try:
        early = measure.frequency(rising, window[0] / 2, window[0])
        print(f"* {name}: {late / 1e6:.4g} MHz, {100 * (late - early) / early:+.3f}% from the early window")
    except measure.MeasureError:
        print(f"* {name}: no frequency in the early window, so the ring's settling is not shown")
    return late, t, traces


def band_frequencies(table, points):
    """Frequency at every band and fine code, from vi at each code and the ring's frequency against vi.

    points are (vi, frequency) of ring runs; between them the frequency is taken as linear in vi.
    """
    vi, frequency = np.asarray(sorted(points), dtype=float).T
    if vi.size < 2 or np.any(np.diff(vi) <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the ring runs do not speed up with vi")
    slope_low = (frequency[1] - frequency[0]) / (vi[1] - vi[0])
    slope_high = (frequency[-1] - frequency[-2]) / (vi[-1] - vi[-2])
    table = np.asarray(table, dtype=float)
    result = np.interp(table, vi, frequency)
    result = np.where(table < vi[0], frequency[0] + slope_low * (table - vi[0]), result)
    return np.where(table > vi[-1], frequency[-1] + slope_high * (table - vi[-1]), result)


def band_overlap(frequencies):
    """Smallest overlap of adjacent bands as a percentage of the band step, and the lower band of that pair.

    Band b spans its fine codes 0 to 15; the band step is the distance from band b's bottom to band b+1's.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 2 or frequencies.shape[0] < 2:
        raise measure.MeasureError("an overlap needs at least two bands")
    bottom, top = frequencies[:, 0], frequencies[:, -1]
    step = bottom[1:] - bottom[:-1]
    if np.any(step <= 0) or np.any(top <= bottom):
        raise measure.MeasureError("a band does not lie above the one below it")
    shares = 100 * (top[:-1] - bottom[1:]) / step
    worst = int(np.argmin(shares))
    return float(shares[worst]), worst


def sweep_edges(frequencies, ratio, start=2e-9):
    """Rising clock edges that hold each frequency for SEGMENT_PERIODS feedback periods in turn."""
    edges, segments, time = [], [], start
    for frequency in frequencies:
        first = time
        for _ in range(SEGMENT_PERIODS * ratio):
            edges.append(time)
            time += 1 / frequency
        segments.append((first, time))
    return np.asarray(edges), segments


def divider_deck(folder, header, netlist, vdd, ratio, edges, stop, data):
    """div_tspc and div_count behind a kit inverter, clocked at the given edges, loaded as in the core."""
    text = netlist.read_text()
    transistor.write_once(folder / "sweep_kit_cells.spice", spicefiles.missing_kit_cells(
        text, "xa a 0 0 vdd vdd b sky130_fd_sc_hd__clkinv_2\nxb a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2\n"
              "xc a 0 0 vdd vdd b sky130_fd_sc_hd__clkbuf_1\nxd a 0 0 vdd vdd b sky130_fd_sc_hd__buf_1"))
    points = [(0.0, vdd)]
    for rise, fall in zip(edges, np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + (edges[-1] - edges[-2]) / 2)):
        points += [(rise - CLOCK_EDGE / 2, vdd), (rise + CLOCK_EDGE / 2, 0.0),
                   (fall - CLOCK_EDGE / 2, 0.0), (fall + CLOCK_EDGE / 2, vdd)]
    code = {4: 0, 6: 1, 8: 2}[ratio]
    lines = [f"divider over every band's top frequency at ratio {ratio}", f'.include "{header}"',
             f'.include "{netlist}"', '.include "sweep_kit_cells.spice"',
             f'.include "{transistor.ROOT / "spice/pll_core.spice"}"', ".option method=trap",
             f"vsupply vdd 0 {vdd}",
             "vclock clock_b 0 pwl(" + "\n+ ".join(" ".join(f"{t:.6e} {v:g}" for t, v in points[k:k + 8])
                                                 for k in range(0, len(points), 8)) + ")",
             "rclock clock_b clock_in 200",
             "xdrive clock_in 0 0 vdd vdd phase0 sky130_fd_sc_hd__clkinv_2",
             "cwire phase0 0 5f",
             f"vrelease div_rst_b_in 0 pwl(0 0 1e-9 0 1.1e-9 {vdd})",
             "xbuf_div_rst_b div_rst_b_in 0 0 vdd vdd div_rst_b sky130_fd_sc_hd__buf_2",
             f"vratio0 ratio0 0 {vdd * (code & 1)}", f"vratio1 ratio1 0 {vdd * (code >> 1)}",
             model_params.instance("xdiv_tspc", "div_tspc", text, {"clk": "phase0", "rst_b": "div_rst_b",
                                                                   "q": "tspc_q", "qb": "tspc_qb", "vdd": "vdd",
                                                                   "vss": "0"}),
             model_params.instance("xdiv_count", "div_count", text, {
                 "clk": "tspc_q", "ratio0": "ratio0", "ratio1": "ratio1", "rst_b": "div_rst_b", "fb": "fb",
                 "mod_clk": "mod_clk", "state0": "state0", "state1": "state1", "state2": "state2", "vdd": "vdd",
                 "vss": "0"}),
             "vref_low ref_low 0 0",
             model_params.instance("xbbpd", "bbpd", text, {"ref": "ref_low", "fb": "fb", "bb": "load_bb",
                                                           "bb_b": "load_bb_b", "vdd": "vdd", "vss": "0"}),
             "xlogic_mod mod_clk 0 0 vdd vdd logic_mod sky130_fd_sc_hd__clkbuf_1",
             *(f"xlogic_state{k} state{k} 0 0 vdd vdd logic_state{k} sky130_fd_sc_hd__buf_1" for k in range(3))]
    lines += transistor.transient(40e-12, stop, data, ["v(phase0)", "v(fb)"])
    return "\n".join(lines) + "\n"


def miscounted_segments(time_axis, phase0, fb, vdd, ratio, segments):
    """Indices of the segments whose last CHECKED_PERIODS feedback periods do not each hold ratio clock edges."""
    clocks = measure.edges(time_axis, phase0, vdd / 2)
    feedback = measure.edges(time_axis, fb, vdd / 2)
    wrong = []
    for index, (first, last) in enumerate(segments):
        inside = feedback[(feedback > first) & (feedback <= last)]
        if inside.size < CHECKED_PERIODS + 1:
            wrong.append(index)
            continue
        checked = inside[-(CHECKED_PERIODS + 1):]
        counts = [int(np.sum((clocks > a) & (clocks <= b))) for a, b in zip(checked[:-1], checked[1:])]
        if any(count != ratio for count in counts):
            wrong.append(index)
    return wrong


def divider_sweep(folder, header, netlist, vdd, ratio, tops):
    edges, segments = sweep_edges(tops, ratio)
    data = f"divider_{ratio}.txt"
    stop = segments[-1][1] + 1e-9
    run_ngspice(divider_deck(folder, header, netlist, vdd, ratio, edges, stop, data), folder, f"divider_{ratio}")
    t, traces = measure.read_columns(folder / data, ["phase0", "fb"])
    return miscounted_segments(t, traces["phase0"], traces["fb"], vdd, ratio, segments)


def supply_move(table, ends):
    """Largest move of vi at fine 8 of any band between the supply range's ends, in that band's fine units."""
    table = np.asarray(table, dtype=float)
    units = (table[:, 15] - table[:, 0]) / 15
    if np.any(units <= 0):
        raise measure.MeasureError("a band's fine code does not raise vi")
    low, high = (np.asarray(values, dtype=float) for values in ends)
    moves = np.abs(high - low) / units
    worst = int(np.argmax(moves))
    return float(moves[worst]), worst


def visited_bands(frequencies, ratio):
    """Bands that the search tries at this ratio, the band it keeps and the bands a hop reaches from it."""
    tried, kept = model.search_trials(lambda band: frequencies[band, 8], ratio)
    return sorted({*tried, *(band for band in (kept - 1, kept, kept + 1) if 0 <= band < len(frequencies))})


def main():
    clock = Clock()
    header, netlist, folder = spicefiles.signoff_inputs()
    corner, vdd, _ = spicefiles.corner()
    devices = stressed_devices(netlist)
    nets = sorted({net for _, terminals in devices for net in terminals} - {"0"})
    with ThreadPoolExecutor(3) as pool:
        table_run = pool.submit(model_params.vi_table, folder, header, netlist, vdd)
        top = pool.submit(point, folder, header, netlist, vdd, 31, 15, "top", nets)
        bottom = pool.submit(point, folder, header, netlist, vdd, 0, 0, "bottom")
        gains = {code: pool.submit(model_params.ring_run, folder, header, netlist, vdd, *code, f"gain_{code[0]}_{code[1]}",
                                   stop=transistor.RING_WINDOW[1]) for code in GAIN_CODES}
        middle = [(band, 8, 0) for band in range(32)]
        ends = [pool.submit(model_params.code_sweep, folder, header, netlist, middle, supply, f"supply_{supply:g}")
                for supply in SUPPLY_RANGE]
        table = table_run.result()
        f_top, t_top, traces_top = top.result()
        f_bottom = bottom.result()[0]
        if f_top is None:
            raise RunError("the ring does not oscillate in the top band")
        points = [(float(table[31, 15]), f_top)]
        if f_bottom is not None:
            points.append((float(table[0, 0]), f_bottom))
        for code, run in gains.items():
            figures = model_params.ring_figures(*run.result(), vdd, window=transistor.RING_WINDOW)
            points.append((float(table[code]), figures["f"]))
        frequencies = band_frequencies(table, points)
        tops = frequencies[:, 15]
        visited = {ratio: visited_bands(frequencies, ratio) for ratio in RATIOS}
        sweeps = {ratio: pool.submit(divider_sweep, folder, header, netlist, vdd, ratio, tops[visited[ratio]])
                  for ratio in RATIOS}
        miscounted = {ratio: [visited[ratio][index] for index in run.result()] for ratio, run in sweeps.items()}

    move, moved_band = supply_move(table, [run.result() for run in ends])
    worst, where = stress(t_top, traces_top, devices, transistor.RING_WINDOW[0])
    overlap, pair = band_overlap(frequencies)
    bands = sorted(set(itertools.chain.from_iterable(miscounted.values())))
    print(f"* ring runs (vi V, MHz): {', '.join(f'{vi:.4f} {f / 1e6:.2f}' for vi, f in sorted(points))}")
    print(f"* band tops (MHz): {' '.join(f'{f / 1e6:.1f}' for f in tops)}")
    print(f"* smallest overlap between bands {pair} and {pair + 1}")
    for ratio, wrong in miscounted.items():
        print(f"* ratio {ratio}: divider checked at the top of bands {visited[ratio]}")
        if wrong:
            print(f"* ratio {ratio}: the divider miscounts at the top of bands {wrong}")
    print(f"* worst terminal pair {where}")
    print(f"fmax_mhz = {f_top / 1e6:.6g}")
    print(f"stress_max_v = {worst:.6g}")
    print(f"overlap_min_pct = {overlap:.6g}")
    print(f"divider_errors = {len(bands)}")
    print(f"* vi moves most in band {moved_band} over {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    print(f"supply_move_units = {move:.6g}")
    # a ring that stops in the lowest band has no lowest frequency to give
    if f_bottom is None:
        print("* the ring does not oscillate in band 0, fine code 0, so fmin_mhz is not given")
    else:
        print(f"fmin_mhz = {f_bottom / 1e6:.6g}")
    for name, value in clock.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
