import numpy as np
import pytest

from pll import measure, osc, spicefiles


def band_table(step=12, fine=15, bands=4, unit=1.0):
    return np.array([[unit * (step * band + code) for code in range(fine + 1)] for band in range(bands)])


def test_overlap_is_a_share_of_the_band_step():
    share, pair = osc.band_overlap(band_table())
    assert share == pytest.approx(25.0)


@pytest.mark.parametrize("band", [0, 2])
def test_overlap_picks_the_smallest_pair_in_either_place(band):
    table = band_table()
    table[band + 1] += 1.8    # that pair's overlap falls from 3 units to 1.2 over a step of 13.8
    share, pair = osc.band_overlap(table)
    assert pair == band
    assert share == pytest.approx(100 * 1.2 / 13.8)


def test_bands_with_a_gap_give_a_negative_overlap():
    share, _ = osc.band_overlap(band_table(step=16))
    assert share == pytest.approx(-100 / 16)


def test_bands_out_of_order_fail():
    table = band_table()
    table[[1, 2]] = table[[2, 1]]
    with pytest.raises(measure.MeasureError):
        osc.band_overlap(table)


def test_frequencies_follow_the_ring_between_runs_and_beyond():
    table = np.array([[0.9, 1.0], [1.1, 1.3]])
    frequencies = osc.band_frequencies(table, [(1.0, 200e6), (1.2, 400e6)])
    assert frequencies == pytest.approx(np.array([[100e6, 200e6], [300e6, 500e6]]))


def test_frequencies_from_a_ring_that_slows_fail():
    with pytest.raises(measure.MeasureError):
        osc.band_frequencies(np.zeros((2, 2)), [(1.0, 300e6), (1.2, 200e6)])


def divider_trace(ratio, slip_after=None, cycles=80):
    # clock edges every 1 ns and feedback every ratio edges; from slip_after on the divider counts one edge more
    clocks = np.arange(1, cycles + 1) * 1e-9
    indices = list(range(ratio - 1, cycles, ratio))
    if slip_after is not None:
        indices = [index + (clocks[index] > slip_after) for index in indices if index + 1 < cycles]
    feedback = clocks[indices] + 0.2e-9
    t = np.sort(np.concatenate([clocks - 0.3e-9, clocks, clocks + 0.3e-9, feedback - 0.05e-9, feedback + 0.05e-9,
                                feedback + 0.5e-9, feedback + 0.6e-9]))
    phase0 = np.zeros_like(t)
    for edge in clocks:
        phase0[(t >= edge) & (t < edge + 0.5e-9)] = 1.8
    fb = np.zeros_like(t)
    for edge in feedback:
        fb[(t >= edge) & (t < edge + 0.55e-9)] = 1.8
    return t, phase0, fb


def test_divider_count_right_everywhere():
    t, phase0, fb = divider_trace(8)
    segments = [(0, 40e-9), (40e-9, 80e-9)]
    assert osc.miscounted_segments(t, phase0, fb, 1.8, 8, segments) == []


def test_divider_count_finds_the_segment_with_a_lost_edge():
    t, phase0, fb = divider_trace(8, slip_after=60.5e-9)
    segments = [(0, 40e-9), (40e-9, 80e-9)]
    assert osc.miscounted_segments(t, phase0, fb, 1.8, 8, segments) == [1]


def test_divider_count_at_a_wrong_ratio_fails_every_segment():
    t, phase0, fb = divider_trace(6)
    segments = [(0, 40e-9), (40e-9, 80e-9)]
    assert osc.miscounted_segments(t, phase0, fb, 1.8, 8, segments) == [0, 1]


def test_sweep_holds_each_frequency_for_its_periods():
    edges, segments = osc.sweep_edges([100e6, 200e6], 4)
    assert len(edges) == 2 * osc.SEGMENT_PERIODS * 4
    first = edges[:osc.SEGMENT_PERIODS * 4]
    assert np.diff(first) == pytest.approx(10e-9)
    assert segments[1][0] == pytest.approx(first[-1] + 10e-9)


CELLS = """
.subckt top a b vss
xring a mid vss ring
xother a b vss other
.ends top
.subckt ring in out vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29' nf=1
xinner out inside vss cell
.ends ring
.subckt cell p q vss
xm2 q p inner vss sky130_fd_pr__pfet_01v8 l=0.15 w=1
.ends cell
.subckt other x y vss
xm3 y x vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends other
"""


def test_mosfets_of_the_selected_cells_with_their_deck_nets():
    cells = spicefiles.subcircuits(CELLS)
    found = spicefiles.mosfets_under(cells, "top", "xcore", ["n1", "n2", "0"], {"ring"})
    assert found == [("xcore.xring.xm1", ["xcore.mid", "n1", "0", "0"]),
                     ("xcore.xring.xinner.xm2", ["xcore.xring.inside", "xcore.mid", "xcore.xring.xinner.inner", "0"])]


def test_mosfets_with_the_wrong_port_count_fail():
    cells = spicefiles.subcircuits(CELLS)
    with pytest.raises(ValueError):
        spicefiles.mosfets_under(cells, "top", "xcore", ["n1", "0"], {"ring"})


def test_visited_bands_follow_the_search_and_its_hops():
    # 200 MHz at band 0 rising 10 MHz a band: at ratio 8 the search keeps band 20, the last below 406.25 MHz
    frequencies = np.array([[200e6 + 10e6 * band] * 16 for band in range(32)])
    assert osc.visited_bands(frequencies, 8) == [16, 19, 20, 21, 22, 24]


def ring_wave(start, grow, period=4e-9, stop=150e-9):
    # a node that starts at start and reaches its full 1 V swing over grow seconds
    t = np.arange(0, stop, 20e-12)
    envelope = np.clip((t - start) / grow, 0, 1)
    return t, 0.5 + 0.5 * envelope * np.sin(2 * np.pi * (t - start) / period)


def test_full_swing_time_is_the_latest_node():
    from pll import start
    t, fast = ring_wave(1e-9, 4e-9)
    _, slow = ring_wave(1e-9, 12e-9)
    found = start.full_swing_time(t, {"a": fast, "b": slow}, ["a", "b"], 1e-9)
    assert 10e-9 < found < 16.5e-9
    assert start.full_swing_time(t, {"a": fast}, ["a"], 1e-9) < found


def test_a_node_that_stays_still_fails():
    from pll import start
    t = np.arange(0, 150e-9, 20e-12)
    with pytest.raises(measure.MeasureError):
        start.full_swing_time(t, {"a": np.full_like(t, 0.3)}, ["a"], 1e-9)


@pytest.mark.parametrize("band", [0, 3])
def test_supply_move_in_fine_units_in_either_place(band):
    table = band_table(unit=1e-3)
    low = table[:, 8].copy()
    high = low + 0.5e-3
    high[band] += 2e-3
    move, where = osc.supply_move(table, [low, high])
    assert where == band
    assert move == pytest.approx(2.5)


def test_thick_oxide_devices_are_left_out_of_the_stress():
    cells = spicefiles.subcircuits("""
.subckt top a vss
xring a vss ring
.ends top
.subckt ring in vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
xm2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1
xm3 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
.ends ring
""")
    found = spicefiles.mosfets_under(cells, "top", "xcore", ["n1", "0"], {"ring"})
    assert [name for name, _ in found] == ["xcore.xring.xm1"]


def test_start_check_names_each_missed_limit():
    from pll import start
    assert start.missed_limits(10e-9, 1.885, "x", 1.89, 20e-9) == []
    missed = start.missed_limits(25e-9, 2.82, "xcore.xring.x0.xmn2", 1.89, 20e-9)
    assert len(missed) == 2 and "2.82 V over 1.89 V at xcore.xring.x0.xmn2" in missed[0] and "25 ns" in missed[1]


def test_start_check_reads_its_limits_from_the_rows():
    import tomllib
    from pll import transistor
    rows = {row["name"]: row for row in tomllib.loads((transistor.ROOT / "signoff/pll.toml").read_text())["spec"]}
    assert rows["start_stress"]["max"] == 1.89 and rows["ring_start"]["max"] == 20
