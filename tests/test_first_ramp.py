"""First-ramp bench and search-load tests"""

import importlib.util

import pytest

from glideramp import liberty
from glideramp.libread import LibertyError
from glideramp.library import ROOT

SPEC = importlib.util.spec_from_file_location("first_ramp", ROOT / "benches" / "first_ramp.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)
TYPICAL = ROOT / "lib" / "glideramp_tt.lib"


def variant(tmp_path, old, new, count=1):
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "glideramp_tt.lib"
    path.write_text(text.replace(old, new, count))
    return path


def test_committed_library_gives_the_largest_load():
    transition, load = BENCH.first_point(TYPICAL, "pfal_buf")
    print(f"first transition {transition} ns at {load} pF")
    assert load == 0.016
    assert transition == min(float(value) for value in
                             TYPICAL.read_text().split("index_1 (\"")[1].split("\"")[0].split(","))


@pytest.mark.parametrize("descending", [False, True])
def test_largest_load_in_either_order(tmp_path, descending):
    index = TYPICAL.read_text().split("index_2 (\"")[1].split("\"")[0]
    loads = sorted(float(value) for value in index.split(","))
    order = ", ".join(f"{value:g}" for value in (reversed(loads) if descending else loads))
    path = variant(tmp_path, index, order, count=2)
    path.write_text(path.read_text().replace(f"max_capacitance : {loads[-1]:g};", f"max_capacitance : {loads[0]:g};"))
    transition, load = BENCH.first_point(path, "pfal_buf")
    print(order, "->", load)
    assert load == loads[-1]


def test_missing_max_capacitance_fails(tmp_path):
    path = variant(tmp_path, "      max_capacitance : 0.016;\n", "", count=1)
    with pytest.raises(LibertyError, match="no max_capacitance"):
        BENCH.first_point(path, "pfal_and2")


@pytest.mark.parametrize("old, new", [("library (glideramp_tt) {", "library (glideramp_tt) "),
                                      ("lu_table_template (delay_template)", "lu_table_template (other)")])
def test_garbled_library_fails(tmp_path, old, new):
    with pytest.raises(LibertyError):
        BENCH.first_point(variant(tmp_path, old, new), "pfal_buf")


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell"):
        BENCH.first_point(TYPICAL, "nosuch")


class Stop(Exception):
    pass


@pytest.mark.parametrize("loads", [(0.016, 0.001, 0.004), (0.001, 0.004, 0.016)])
def test_liberty_searches_the_first_ramp_at_the_largest_load(monkeypatch, tmp_path, loads):
    seen = []

    def search(spec, corner, netlist, load, folder):
        seen.append(load)
        raise Stop

    monkeypatch.setattr(liberty, "LOADS_PF", loads)
    monkeypatch.setattr(liberty, "shortest_working_ramp", search)
    monkeypatch.chdir(ROOT)
    with pytest.raises(Stop):
        liberty.main(["--corner", "tt", "-o", str(tmp_path / "out.lib"), "--work", str(tmp_path / "work"),
                      str(ROOT / "cells" / "pfal_buf.toml")])
    print(loads, "->", seen)
    assert seen == [0.016]
