"""Pipeline study of the first transition"""

import itertools

import pytest

from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.sim import record
from glideramp.spec import load_spec
from studies.first_transition import pipeline

SLOW = ROOT / "lib" / "glideramp_ss.lib"
CDL = str(ROOT / "cells" / "{cell}.cdl")


def spec_of(cell):
    return load_spec(ROOT / "cells" / f"{cell}.toml", load_rules())


def row(ramp, wrong=(), driver_wrong=(), temp=25.0):
    point = pipeline.Point("pfal_and2", "ss", 1.08, temp, ramp, "pairs")
    return {"point": point.__dict__, "judged": 16, "wrong": list(wrong), "driver_wrong": list(driver_wrong)}


def test_pairs_hold_every_ordered_pair_of_words():
    spec = spec_of("pfal_mux2")
    words = pipeline.words_of(spec, "pairs")
    pairs = set(zip(words, words[1:]))
    print(f"{len(words)} words, {len(pairs)} ordered pairs")
    assert pairs == set(itertools.product(itertools.product((False, True), repeat=3), repeat=2))


@pytest.mark.parametrize("data", ["random", ""])
def test_unknown_data_fails(data):
    with pytest.raises(pipeline.PipelineError, match="no data"):
        pipeline.words_of(spec_of("pfal_buf"), data)


def test_unknown_corner_fails():
    with pytest.raises(pipeline.PipelineError, match="no transistor corner"):
        pipeline.header("nokit", 1.08, 25)


def test_input_capacitance_of_the_committed_library():
    value = pipeline.input_capacitance(SLOW, "pfal_and2", "A")
    print(f"pfal_and2 A: {value:.4f} fF")
    assert 0.5 < value < 16


@pytest.mark.parametrize("old, new", [("pin (A) {", "pin (Q) {"), ("library (glideramp_ss) {", "library (glideramp_ss) ")])
def test_missing_or_garbled_capacitance_fails(tmp_path, old, new):
    text = SLOW.read_text()
    assert old in text
    path = tmp_path / "glideramp_ss.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        pipeline.input_capacitance(path, "pfal_buf", "A")


def test_missing_library_fails(tmp_path):
    with pytest.raises(pipeline.PipelineError):
        pipeline.ramps_of(tmp_path / "none.lib")


def test_ramps_follow_the_library():
    ramps = pipeline.ramps_of(SLOW)
    print("ramps", ramps)
    assert ramps[0] == pytest.approx(1.5) and ramps == sorted(ramps)


@pytest.mark.parametrize("reverse", [False, True])
def test_shortest_ramp_stops_at_the_longest_failure(reverse):
    rows = [row(1.5), row(2.0, wrong=[3]), row(3.0), row(4.0)]
    found = pipeline.shortest_ramps(rows[::-1] if reverse else rows)
    print(found)
    assert [entry["shortest_ns"] for entry in found] == [3.0]


def test_driver_failure_counts_against_the_ramp():
    rows = [row(1.5), row(2.0), row(3.0, driver_wrong=[5]), row(4.0), row(1.5, temp=125.0), row(2.0, temp=125.0)]
    found = {entry["temp"]: entry["shortest_ns"] for entry in pipeline.shortest_ramps(rows)}
    print(found)
    assert found == {25.0: 4.0, 125.0: 1.5}


def test_no_working_ramp_gives_none():
    assert pipeline.shortest_ramps([row(1.5), row(2.0, wrong=[1])])[0]["shortest_ns"] is None


def test_slow_cold_pipeline_fails_and_hot_one_works(tmp_path):
    outcomes = {}
    for temp in (25.0, 125.0):
        point = pipeline.Point("pfal_mux2", "ss", 1.08, temp, 1.5, "pairs")
        outcomes[temp] = pipeline.simulate(point, CDL, SLOW, tmp_path / f"t{temp:g}")
        found = outcomes[temp]
        print(f"{temp:g} C: cell wrong in {len(found['wrong'])}, drivers in {len(found['driver_wrong'])} "
              f"of {found['judged']}")
    assert len(outcomes[25.0]["wrong"]) >= 10
    assert not set(outcomes[25.0]["wrong"]) & set(outcomes[25.0]["driver_wrong"])
    assert not outcomes[125.0]["wrong"] and not outcomes[125.0]["driver_wrong"]


def test_ideal_arrangement_fails_cold_and_works_hot(tmp_path):
    found = {}
    for temp in (25.0, 125.0):
        point = pipeline.Point("pfal_and2", "ss", 1.08, temp, 1.5, "ideal")
        found[temp] = pipeline.simulate(point, CDL, SLOW, tmp_path / f"t{temp:g}")["wrong"]
        print(f"{temp:g} C: wrong in cycles {found[temp]}")
    assert found[25.0] and not found[125.0]


def test_summary_reads_back(tmp_path):
    rows = [row(1.5), row(2.0, wrong=[1]), row(3.0), row(1.5, temp=125.0)]
    path = tmp_path / "shortest.csv"
    record.write_shortest(path, pipeline.shortest_ramps(rows), SLOW.name, [1.5, 2.0, 3.0])
    found = record.read_shortest(path)
    print(path.read_text())
    assert found == {("pfal_and2", "ss", 1.08, 25.0, "pairs"): 3.0, ("pfal_and2", "ss", 1.08, 125.0, "pairs"): 1.5}


@pytest.mark.parametrize("text", ["", "cell,process\n", "cell,process,vdd,temp,data,shortest_ns\npfal_buf,ss,low,25,pairs,1.5\n",
                                  "cell,process,vdd,temp,data,shortest_ns\npfal_buf,ss,1.08,25,pairs\n",
                                  "cell,process,vdd,temp,data,shortest_ns\npfal_buf,ss,1.08,25,pairs,1.5\n"
                                  "pfal_buf,ss,1.08,25,pairs,2\n"])
def test_garbled_summary_fails(tmp_path, text):
    path = tmp_path / "shortest.csv"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.read_shortest(path)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(record.MissingRecord):
        record.read_shortest(tmp_path / "none.csv")


def test_committed_summaries_cover_every_cell_and_condition():
    slow = record.read_shortest(ROOT / "studies" / "first_transition" / "shortest_ss.csv")
    typical = record.read_shortest(ROOT / "studies" / "first_transition" / "shortest_tt.csv")
    expected = set(itertools.product(pipeline.LOGIC_CELLS, pipeline.PROCESSES, pipeline.SUPPLIES,
                                     pipeline.TEMPERATURES, pipeline.DATA))
    print(f"{len(slow)} slow and {len(typical)} typical entries")
    assert set(slow) == expected
    assert set(typical) == set(itertools.product(pipeline.LOGIC_CELLS, ["tt"], [1.2], pipeline.TEMPERATURES,
                                                 pipeline.DATA))


def test_discharge_networks_copy_each_network_to_vss():
    spec = spec_of("pfal_and2")
    text = pipeline.discharged_cdl(spec, 0.4)
    added = [line.split() for line in text.splitlines() if line.startswith("MX")]
    print("\n".join(" ".join(words) for words in added))

    # the dual network (A_N + B_N) empties Y, and the F network (A B) empties Y_N
    assert [words[:4] for words in added] == [["MXY1", "VSS", "A_N", "Y"], ["MXY2", "VSS", "B_N", "Y"],
                                              ["MXN1", "VSS", "A", "xn1"], ["MXN2", "xn1", "B", "Y_N"]]
    assert all("w=400.00n" in words for words in added)
    assert text.rstrip().endswith(".ENDS")


@pytest.mark.parametrize("old, new", [('index_2 ("', 'index_3 ("'), ("index_1 (\"1.2,", "index_1 (\"fast,")])
def test_garbled_delay_index_fails(tmp_path, old, new):
    text = SLOW.read_text()
    assert old in text
    path = tmp_path / "glideramp_ss.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match="index_1 and index_2"):
        pipeline.ramps_of(path)
