"""Tests of make energy's sweep, its record and the signoff bench that runs its judged points again"""

import importlib.util
import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from glideramp.build import write_gds
from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.sim import chain, record, report, spice, sweep
from glideramp.sim.record import ForeignRecord, RecordError
from glideramp.spec import load_spec

from cases.energy_stand_in import kit_stand_in, made_up_bench, made_up_summary, pfal_stand_in

LIMITS = ROOT / "signoff" / "glideramp.limits.toml"
BUFFER = load_spec(ROOT / "cells" / "pfal_buf.toml", load_rules())
CORNERS = spice.read_corners(LIMITS)
MADE_UP = dict(first_ns=0.5, a=0.5e-24, b=0.2e-15, c=5e-11, capacitance=6e-15, kit_joules=2.5e-15, rest=0.1)

BENCH_SPEC = importlib.util.spec_from_file_location("energy_bench", ROOT / "benches" / "energy.py")
BENCH = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(BENCH)


def stand_ins(folder):
    netlist = folder / "pfal_buf.spice"
    netlist.write_text(pfal_stand_in(5e6, 10e3, 10e-15))
    (folder / "sg13g2_buf_1.spice").write_text(kit_stand_in(1e6))
    return netlist


def made_up_record(folder, corner="tt", **changes):
    netlist = stand_ins(folder)
    bench = made_up_bench("pfal_buf", "sg13g2_buf_1", corner, CORNERS[corner].vdd, **dict(MADE_UP, **changes))
    kit = folder / "sg13g2_buf_1.spice"
    failures = [(0.4, "pfal_buf chain of 4, random data, T = 4e-10 s: stage 0 evaluates wrongly in cycle 3")]
    body = sweep.energy_body(BUFFER, CORNERS[corner], bench, netlist, [kit], kit, folder / "measured.json", 0.4,
                             failures, "made up")
    path = folder / f"pfal_buf_{corner}.json"
    record.write(path, record.ENERGY, body)
    return path, netlist, bench


# the record

def test_record_gives_back_the_sweep(tmp_path):
    path, netlist, bench = made_up_record(tmp_path)
    measured, found = sweep.load(path, BUFFER, netlist, [tmp_path / "sg13g2_buf_1.spice"])
    for pattern in chain.PATTERNS:
        assert measured.per_gate(pattern) == bench.per_gate(pattern)
    assert measured.kit == bench.kit and measured.first_ns == bench.first_ns
    assert report.figures(measured, made_up_summary(measured)) == report.figures(bench, made_up_summary(bench))
    assert sweep.chain_failures(found, "made up") == [(0.4, found["chain_failures"][0][1])]

    # every run keeps the words of its data, and every kit run its own
    run = found["runs"][0]
    data = chain.run_data(BUFFER, run["pattern"], run["ramp_s"], run["stages"])
    assert run["words"]["chained"] == record.bits_tag(data.chained)
    assert len(found["kit_runs"]) == len(chain.KIT_RAMPS_NS) and all(entry["words"] for entry in found["kit_runs"])
    assert measured.static == bench.static and measured.pairs == bench.pairs


def test_record_of_another_netlist_is_refused(tmp_path):
    path, netlist, _ = made_up_record(tmp_path)
    netlist.write_text(netlist.read_text().replace("RSERIES PC PCS 10000", "RSERIES PC PCS 10001"))
    with pytest.raises(ForeignRecord):
        sweep.load(path, BUFFER, netlist)


def test_record_of_another_kit_netlist_is_refused(tmp_path):
    path, netlist, _ = made_up_record(tmp_path)
    kit = tmp_path / "sg13g2_buf_1.spice"
    kit.write_text(kit_stand_in(2e6))
    sweep.load(path, BUFFER, netlist)
    with pytest.raises(ForeignRecord):
        sweep.load(path, BUFFER, netlist, [kit])


@pytest.mark.parametrize("change, words", [
    (lambda found: found["runs"].pop(3), r"no (random|alternating) chain of \d at T = "),
    (lambda found: found["kit_runs"].pop(0), "no run of sg13g2_buf_1 at T = 1 ns"),
    (lambda found: found["kit_runs"][1].update(words=["0", "2", "1"]), "'2' is not a word of 1 bits"),
    (lambda found: found["kit_runs"][1]["energies_j"].pop(), "5 words of the kit gate and 3 energies"),
    (lambda found: found["runs"][2].update(halves_j=[1e-15]), "not two energies"),
    (lambda found: found["runs"][2].update(losses_j=[[0, "latch", 1, 1e-15]]), "not a stage, a kind of device"),
    (lambda found: found["static_w"].pop("1"), "static power of 1 words, not 2"),
    (lambda found: found.update(static_levels=[0, 1]), "other levels of PC"),
    (lambda found: found.update(window_cycles=16), "made with a window of 16 cycles"),
    (lambda found: found["runs"][0].update(pattern="stepped"), "no data pattern 'stepped'"),
    (lambda found: found["runs"][1]["sources_j"].update(vpc1="a lot"), "not a number"),
    (lambda found: found["runs"][0].update(residuals_wait_v=[0.1]), "not two levels"),
    (lambda found: found["runs"][0]["phases_j"].update(vpc0=[1.0, "x", 0, 0]), "not a number"),
    (lambda found: found.update(chain_failures=[[0.4]]), "not a ramp and its message"),
    (lambda found: found.pop("ramps_s"), "has no ramps_s"),
])
def test_garbled_record_is_refused(tmp_path, change, words):
    path, netlist, _ = made_up_record(tmp_path)
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))
    with pytest.raises(RecordError, match=words):
        measured, found = sweep.load(path, BUFFER, netlist)
        sweep.chain_failures(found, str(path))


def test_characterisers_first_ramp(tmp_path):
    netlist = stand_ins(tmp_path)
    path = tmp_path / "measured.json"
    entry = {"netlist": record.netlist_entry(netlist, "pfal_buf"), "first_ramp": {"ramp_ns": 0.7, "load_ff": 16}}
    record.write(path, record.MEASURED, {"corner": {"name": "tt"}, "cells": {"pfal_buf": entry}})
    assert sweep.measured_first_ramp(path, BUFFER, netlist) == 0.7
    with pytest.raises(RecordError, match="no cell pfal_and2"):
        sweep.measured_first_ramp(path, load_spec(ROOT / "cells" / "pfal_and2.toml", load_rules()), netlist)
    netlist.write_text(netlist.read_text().replace("RPC PC VSS", "RPC PC VSS 2 *"))
    with pytest.raises(ForeignRecord):
        sweep.measured_first_ramp(path, BUFFER, netlist)


# the first ramp at which random chains work

def job(tmp_path, first):
    return sweep.Job(BUFFER, CORNERS["ss"], tmp_path / "cell.spice", "sg13g2_buf_1", [], tmp_path / "driver.spice",
                     ("random",), tmp_path / "measured.json", first)


def test_first_ramps_step_past_failing_ramps(tmp_path, monkeypatch):
    # the chains fail below 1.5 ns, so the sweep must start there and name both failures in order
    tried = []

    def chains(spec, netlist, header, vdd, ramp, stages, pattern, folder, init=None, split=False):
        tried.append((round(ramp * 1e9, 3), stages))
        if ramp < 1.5e-9 * (1 - 1e-9) and stages == chain.LONG_CHAIN:
            raise chain.ChainError(f"{spec.name} chain of {stages}, random data, T = {ramp:.4g} s: stage 0 "
                                   f"evaluates wrongly in cycle 4 (see {folder})")
        return chain.ChainRun(ramp, stages, pattern, 1e-15, {}, 1e-15)

    monkeypatch.setattr(chain, "simulate_chain", chains)
    with ThreadPoolExecutor(max_workers=1) as pool:
        firsts, failures = sweep.first_ramps([job(tmp_path, 1.0)], pool, tmp_path)
    print(tried, firsts, failures)
    first, runs = firsts[0]
    assert first == 1.5 and [ramp for ramp, _ in failures[0]] == [1.0, 1.2]
    assert sorted(tried) == [(1.0, 2), (1.0, 4), (1.2, 2), (1.2, 4), (1.5, 2), (1.5, 4)]
    assert sorted(runs) == [("random", 1.5 * 1e-9, 2), ("random", 1.5 * 1e-9, 4)]


def test_first_ramps_that_never_work_fail(tmp_path, monkeypatch):
    def chains(*arguments, **keywords):
        raise chain.ChainError("wrong")

    monkeypatch.setattr(chain, "simulate_chain", chains)
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(RecordError, match="no listed ramp from 1.5 ns up works"):
            sweep.first_ramps([job(tmp_path, 1.5)], pool, tmp_path)


def test_sweep_without_a_measurement_record_fails(tmp_path, capsys):
    stand_ins(tmp_path)
    status = sweep.main(["--corner", "tt", "--to", str(tmp_path / "out"), "--measured", str(tmp_path / "none.json"),
                         "--netlist", str(tmp_path / "{cell}.spice"), "--limits", str(LIMITS),
                         str(ROOT / "cells" / "pfal_buf.toml")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "none.json: no record" in error and not (tmp_path / "out").exists()


def test_sweep_refuses_an_unknown_alternating_cell(tmp_path, capsys):
    netlist = stand_ins(tmp_path)
    entry = {"netlist": record.netlist_entry(netlist, "pfal_buf"), "first_ramp": {"ramp_ns": 0.7, "load_ff": 16}}
    record.write(tmp_path / "measured.json", record.MEASURED, {"corner": {"name": "tt"}, "cells": {"pfal_buf": entry}})
    status = sweep.main(["--corner", "tt", "--to", str(tmp_path / "out"), "--measured", str(tmp_path / "measured.json"),
                         "--netlist", str(tmp_path / "{cell}.spice"), "--limits", str(LIMITS), "--alternating",
                         "pfal_xor2", str(ROOT / "cells" / "pfal_buf.toml")])
    assert status == 1 and "no logic cell pfal_xor2" in capsys.readouterr().err


def test_every_cell_with_a_slope_row_is_swept_with_alternating_data():
    # the signoff benches judge the alternating slope of these cells, so make energy must sweep them so
    config = (ROOT / "signoff" / "glideramp.toml").read_text()
    judged = set(re.findall(r'figure = "energy_\w+\.slope_alternating"\nmin', config))
    cells = set(re.findall(r'command = "python3 benches/energy.py (\w+)"', config))
    swept = set(re.search(r"^ENERGY_BENCHES := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)[1].split())
    print(f"benches {sorted(cells)}, alternating rows {len(judged)}, swept {sorted(swept)}")
    assert cells == swept and len(judged) == len(cells)


# the printout

def figures_of(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def test_printout_against_a_hand_calculation():
    bench = made_up_bench("pfal_buf", "sg13g2_buf_1", "tt", 1.2, **MADE_UP)
    printed = figures_of(report.lines(bench, made_up_summary(bench)))
    a, capacitance, kit = MADE_UP["a"], MADE_UP["capacitance"], MADE_UP["kit_joules"]
    gate = a / 1e-8 + MADE_UP["b"] + MADE_UP["c"] * 1e-8
    print({name: printed[name] for name in ("r_gate_kohm", "e_10ns_fj", "kit_10ns_fj", "ratio_10ns", "c_ff")})
    assert printed["r_gate_kohm"] == pytest.approx(a / (2 * capacitance ** 2 * 1.2 ** 2) / 1e3, rel=1e-5)
    assert printed["c_ff"] == pytest.approx(6.0, rel=1e-5)
    assert printed["e_10ns_fj"] == pytest.approx(gate * 1e15, rel=1e-5)
    assert printed["kit_10ns_fj"] == pytest.approx(kit * 1e15, rel=1e-5)
    assert printed["ratio_10ns"] == pytest.approx(gate / kit, rel=1e-5) and gate < kit
    assert printed["residual_dump_recovery_10ns_fj"] == pytest.approx(capacitance * 0.2 ** 2 / 2 * 1e15, rel=1e-5)
    assert printed["residual_dump_wait_10ns_fj"] == pytest.approx(capacitance * 0.1 ** 2 / 2 * 1e15, rel=1e-5)

    # the halves differ by a tenth of the gate, the kit draws the same in every pair, the losses split the
    # gate as FLOOR_SHARES and the gate draws 0.1 nW in every state, 4T of it a cycle
    assert printed["unc_10ns_fj"] == pytest.approx(0.1 * gate * 1e15, rel=1e-5)
    assert printed["kit_uniform_10ns_fj"] == printed["kit_10ns_fj"]
    assert printed["ratio_uniform_10ns"] == printed["ratio_10ns"]
    slow = a / 1e-7 + MADE_UP["b"] + MADE_UP["c"] * 1e-7
    assert printed["loss_sum_100ns_fj"] == pytest.approx(slow * 1e15, rel=1e-5)
    assert printed["loss_evaluate_wait_100ns_fj"] == pytest.approx(0.4 * slow * 1e15, rel=1e-5)
    assert printed["loss_latch_p_recover_100ns_fj"] == pytest.approx(0.2 * slow * 1e15, rel=1e-5)
    assert printed["loss_gap_100ns_pct"] == pytest.approx(0.0, abs=1e-6)
    assert printed["leakage_1us_fj"] == pytest.approx(0.4, rel=1e-5)
    assert printed["static_rise_100ns_1us_fj"] == pytest.approx(0.36 + a * (1e6 - 1e7) * 1e15, rel=1e-5)
    rates = chain.change_rates(BUFFER)
    assert printed["rate_s2_a"] == rates[2]["A"] and printed["rate_s3_y"] == rates[3]["Y"]


# the signoff bench on stand-ins

@pytest.fixture(scope="module")
def stand_in_project(tmp_path_factory):
    """Stand-in netlists, a strap GDS, the characteriser's record and the record of make energy."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("project")
    netlist = stand_ins(folder)
    (folder / "gds").mkdir()
    write_gds("pfal_pcstrap", folder / "gds" / "pfal_pcstrap.gds")
    entry = {"netlist": record.netlist_entry(netlist, "pfal_buf"), "first_ramp": {"ramp_ns": 0.5, "load_ff": 16}}
    record.write(folder / "measured_tt.json", record.MEASURED, {"corner": {"name": "tt"}, "cells": {"pfal_buf": entry}})
    status = sweep.main(["--corner", "tt", "--alternating", "pfal_buf", "--to", str(folder / "energy"),
                         "--measured", str(folder / "measured_{corner}.json"), "--netlist", str(folder / "{cell}.spice"),
                         "--limits", str(LIMITS), "--work", str(folder / "work"), str(ROOT / "cells" / "pfal_buf.toml")])
    assert status == 0
    return folder


def run_bench(folder, monkeypatch, capsys, netlist):
    header = folder / "header.spice"
    header.write_text("* the stand-ins need no device models\n")
    corner = CORNERS["tt"]
    for name, value in {"CORNER": "tt", "PROCESS": "tt", "VDD": str(corner.vdd), "TEMP": str(corner.temp),
                        "DIR": str(folder / "bench"), "HEADER": str(header), "NETLIST": str(netlist)}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(BENCH, "RECORDS", folder / "energy")
    monkeypatch.setattr(BENCH, "EXTRACTED", folder)
    monkeypatch.setattr(BENCH, "GDS", folder / "gds")
    status = BENCH.main(["pfal_buf"])
    printed = capsys.readouterr()
    print(printed.out[-3000:], printed.err)
    assert status == 0
    return printed.out


def test_bench_runs_the_judged_points_again(stand_in_project, monkeypatch, capsys, tmp_path):
    shutil.rmtree(stand_in_project / "bench", ignore_errors=True)
    out = run_bench(stand_in_project, monkeypatch, capsys, stand_in_project / "pfal_buf.spice")
    found = figures_of(out.splitlines())
    assert "the judged points run again" in out
    for name in ("slope", "slope_alternating", "e_10ns_fj", "kit_10ns_fj", "ratio_10ns"):
        print(f"{name}: {found[name]} again, {found['recorded_' + name]} recorded")
        assert found[name] == found[f"recorded_{name}"]
    assert "e_1ns_fj" not in found and "recorded_e_1ns_fj" in found

    # only the ends of both ranges and 10 ns ran: both chains at each, and the kit gate at 10 ns
    measured, _ = sweep.load(stand_in_project / "energy" / "pfal_buf_tt.json", BUFFER,
                             stand_in_project / "pfal_buf.spice")
    summary = report.summarise(measured, 22.0)
    ends = {(pattern, ramp) for pattern, span in summary.ranges.items() for ramp in (span.ramps[0], span.ramps[-1])}
    ends.add(("random", 1e-8))
    folders = sorted(path.name for path in (stand_in_project / "bench" / "energy").iterdir())
    print(folders)
    assert len(folders) == 2 * len(ends) + 1 and "sg13g2_buf_1_10ns" in folders


def test_bench_sweeps_for_itself_on_another_netlist(stand_in_project, monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "pfal_buf.spice"
    netlist.write_text(pfal_stand_in(5e6, 11e3, 10e-15))
    out = run_bench(stand_in_project, monkeypatch, capsys, netlist)
    found = figures_of(out.splitlines())
    assert "made from another netlist" in out and "the bench sweeps for itself" in out
    assert "recorded_slope" not in found and {"slope", "e_10ns_fj", "e_1ns_fj"} <= set(found)


@pytest.mark.parametrize("first, second", [(0.016, 0.004), (0.004, 0.016)])
def test_largest_load_of_the_right_cell(tmp_path, first, second):
    # two cells with unequal loads in both orders: the bench must read its own cell's larger output
    cells = ""
    for name, loads in (("pfal_inv", (0.03, 0.03)), ("pfal_buf", (first, second))):
        pins = "".join(f"    pin ({pin}) {{\n      direction : output;\n      max_capacitance : {load};\n    }}\n"
                       for pin, load in zip(("Y", "Y_N"), loads))
        cells += f"  cell ({name}) {{\n{pins}  }}\n"
    path = tmp_path / "two.lib"
    path.write_text(f"library (two) {{\n{cells}}}\n")
    assert BENCH.max_capacitance(path, "pfal_buf") == max(first, second)
    path.write_text(path.read_text().replace(f"max_capacitance : {first};", "max_capacitance : large;"))
    with pytest.raises(spice.SpiceError):
        BENCH.max_capacitance(path, "pfal_buf")
