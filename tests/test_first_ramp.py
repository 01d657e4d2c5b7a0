"""First-ramp bench and search-load tests"""

import importlib.util

import pytest

from glideramp.views import liberty
from glideramp.views.libread import LibertyError
from glideramp.library import ROOT

SPEC = importlib.util.spec_from_file_location("first_ramp", ROOT / "benches" / "first_ramp.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)
TYPICAL = ROOT / "lib" / "glideramp_tt.lib"
CASES = ROOT / "tests" / "cases"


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

    def search(spec, corner, netlist, load, folder, trials=None):
        seen.append(load)
        raise Stop

    def pipeline(spec, corner, netlist, folder):
        return {}

    monkeypatch.setattr(liberty, "LOADS_PF", loads)
    monkeypatch.setattr(liberty, "shortest_working_ramp", search)
    monkeypatch.setattr(liberty, "measure_pipeline", pipeline)
    monkeypatch.chdir(ROOT)
    with pytest.raises(Stop):
        liberty.main(["--corner", "tt", "-o", str(tmp_path / "out.lib"), "--work", str(tmp_path / "work"),
                      str(ROOT / "cells" / "pfal_buf.toml")])
    print(loads, "->", seen)
    assert seen == [0.016]


def test_bench_main_runs_on_a_stand_in(tmp_path, monkeypatch, capsys):
    # the bench reads the project's Liberty and cell spec itself, so a wrong project path fails here
    header = tmp_path / "header.spice"
    header.write_text("* the stand-in needs no device models\n")
    for name, value in {"CORNER": "tt", "VDD": "1.2", "DIR": str(tmp_path / "run"), "HEADER": str(header),
                        "NETLIST": str(CASES / "first_ramp_stand_in.spice")}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    assert BENCH.main(["pfal_buf"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "first_ramp_ok = 1" in printed and "load_ff = 16" in printed


def test_committed_stand_in_is_the_generated_one():
    from cases.stand_in import stand_in
    lines = (CASES / "first_ramp_stand_in.spice").read_text().splitlines(keepends=True)
    assert lines[0].startswith("* stand-in pfal_buf") and "".join(lines[1:]) == stand_in()
