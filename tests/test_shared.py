"""Results shared by the benches of one corner: the header's nominal form, the key and the lock."""

import threading
import time

import pytest

from pll import shared
from pll.runner import RunError

CORNER = """* tt_027C_1v80
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/corners/tt.spice
.option seed=1 reltol=1e-4
.temp 27
"""
SAMPLE = CORNER.replace("* tt_027C_1v80", "* tt_027C_1v80 sample 3").replace(
    "MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=3")


def test_sample_header_reduces_to_its_corner():
    assert shared.nominal_header(SAMPLE) == shared.nominal_header(CORNER)
    assert "MC_MM_SWITCH=0" in shared.nominal_header(SAMPLE)
    assert shared.is_sample(SAMPLE) and not shared.is_sample(CORNER)


@pytest.mark.parametrize("text", [CORNER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  CORNER + ".param MC_MM_SWITCH=1\n"])
def test_header_without_one_switch_fails(text):
    with pytest.raises(RunError):
        shared.nominal_header(text)


def test_key_ignores_comments_not_cells_or_supply():
    cells = "* The cells of bench osc\n.subckt a x\nm1 x x 0 0 n\n.ends\n"
    same = cells.replace("bench osc", "bench model")
    assert shared.key(CORNER, cells, 1.8) == shared.key(SAMPLE, same, 1.8)
    assert shared.key(CORNER, cells, 1.8) != shared.key(CORNER, cells, 1.71)
    assert shared.key(CORNER, cells, 1.8) != shared.key(CORNER, cells.replace("m1 x x", "m1 x 0"), 1.8)
    other = CORNER.replace("tt.spice", "ss.spice")
    assert shared.key(CORNER, cells, 1.8) != shared.key(other, cells, 1.8)


def _files(tmp_path, header_text=CORNER):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text("* cells\n.subckt a x\n.ends\n")
    return header, netlist


def test_made_once_and_read_by_the_others(tmp_path):
    header, netlist = _files(tmp_path)
    made, results, notes = [], [], []

    def make(folder, nominal):
        made.append(folder)
        assert "MC_MM_SWITCH=0" in nominal.read_text()
        time.sleep(0.3)
        return {"value": 7}

    def bench(name, header_path):
        folder = tmp_path / "spec" / name / "tt_027C_1v80"
        results.append(shared.once(folder, "table", header_path, netlist, 1.8, make, notes.append))

    sample_header = tmp_path / "sample.spice"
    sample_header.write_text(SAMPLE)
    threads = [threading.Thread(target=bench, args=(name, path))
               for name, path in (("osc", header), ("model", header), ("phases", sample_header))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(made) == 1 and results == [{"value": 7}] * 3
    assert made[0].parent == tmp_path / "spec" / "shared"
    assert sum("made in" in note for note in notes) == 1 and sum("read from" in note for note in notes) == 2


def test_failed_first_maker_leaves_it_to_the_next(tmp_path):
    header, netlist = _files(tmp_path)
    folder = tmp_path / "spec" / "osc" / "tt_027C_1v80"

    def broken(folder, nominal):
        raise RunError("ngspice failed")

    with pytest.raises(RunError):
        shared.once(folder, "table", header, netlist, 1.8, broken, lambda text: None)
    assert shared.once(folder, "table", header, netlist, 1.8, lambda f, n: [1, 2], lambda text: None) == [1, 2]


def test_other_corner_is_not_shared(tmp_path):
    header, netlist = _files(tmp_path)
    other = tmp_path / "ss.spice"
    other.write_text(CORNER.replace("tt.spice", "ss.spice"))
    folder = tmp_path / "spec" / "osc" / "x"
    assert shared.once(folder, "t", header, netlist, 1.8, lambda f, n: 1, lambda text: None) == 1
    assert shared.once(folder, "t", other, netlist, 1.8, lambda f, n: 2, lambda text: None) == 2
