"""Datasheet tests on made-up views and stand-in cells"""

import json
import math
import os
import re
import shutil
from pathlib import Path

import docutils.core
import docutils.utils
import pytest

from glideramp.views import datasheet

from glideramp.build import write_gds
from glideramp.sim import chain, characterise, fourphase, record, spice, sweep
from glideramp.strap import strap_resistance
from glideramp.views.datasheet import DatasheetError, Series, energy_svg, read_lef, read_liberty
from glideramp.rules import load_rules
from glideramp.spec import load_spec

from cases import energy_stand_in
from cases.energy_stand_in import (kit_energy, kit_stand_in, made_up_bench, made_up_summary, pfal_energy,
                                   pfal_stand_in)
from cases.stand_in import stand_in

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "glideramp.limits.toml"
BUFFER = load_spec(ROOT / "cells" / "pfal_buf.toml", load_rules())
CORNERS = spice.read_corners(LIMITS)

# the figures of the made-up Liberty files: delays in ns at the first transition and 4 fF, capacitances in pF
DELAYS = {
    "tt": {("Y", "rise"): 0.111, ("Y", "fall"): 0.122, ("Y_N", "rise"): 0.133, ("Y_N", "fall"): 0.144},
    "ss": {("Y", "rise"): 0.211, ("Y", "fall"): 0.222, ("Y_N", "rise"): 0.233, ("Y_N", "fall"): 0.244},
}
CAPACITANCE = {"tt": {"A": 0.00151, "A_N": 0.00162, "PC": 0.00573},
               "ss": {"A": 0.00251, "A_N": 0.00262, "PC": 0.00673}}
MAX_CAPACITANCE = {"tt": {"Y": 0.016, "Y_N": 0.012}, "ss": {"Y": 0.008, "Y_N": 0.010}}
TRANSITIONS = {"tt": "0.5, 2, 8", "ss": "0.9, 2, 8"}
RESISTANCE = 1e6

# the energy stand-in: a 5 MOhm shunt and 10 kOhm with 10 fF in series on PC, and a kit buffer leaking 1 MOhm;
# the bench's steps blur the series RC's edges by several percent at 10 ns, where the shunt outweighs it 17 times
SHUNT = 5e6
SERIES = 10e3
SERIES_CAPACITANCE = 10e-15
KIT_LEAK = 1e6

# the made-up benches: a in J s, b in J, c in J/s, C in F, the kit's energy in J and the rest level in V
BENCHES = {
    "tt": dict(first_ns=0.5, a=0.5e-24, b=0.2e-15, c=5e-11, capacitance=6e-15, kit_joules=2.5e-15, rest=0.1),
    "ss": dict(first_ns=1.2, a=0.8e-24, b=0.15e-15, c=6e-10, capacitance=7e-15, kit_joules=2e-15, rest=0.12),
}


@pytest.fixture(scope="module")
def strap_gds(tmp_path_factory):
    gds = write_gds("pfal_pcstrap", tmp_path_factory.mktemp("gds") / "pfal_pcstrap.gds")
    print("built", gds)
    return gds


def grid(corner, output, edge):
    # put the known figure at the first transition and 4 fF, and a different one everywhere else
    known = DELAYS[corner][(output, edge)]
    rows = [[round(5 + row + column / 10 + known, 4) for column in range(3)] for row in range(3)]
    rows[0][1] = known
    return rows


def values(rows, indent):
    body = ", \\\n".join(f'{indent}  "{", ".join(f"{value:g}" for value in row)}"' for row in rows)
    return f"{indent}values ( \\\n{body} \\\n{indent});"


def arc(corner, output, edge, timing_type, sense=None, swap=False):
    kind = "cell_rise" if edge == "rise" else "cell_fall"
    if swap:
        edge = "fall" if edge == "rise" else "rise"
    sense_line = f"        timing_sense : {sense};\n" if sense else ""
    return (f"      timing () {{\n        related_pin : \"PC\";\n        timing_type : {timing_type};\n{sense_line}"
            f"        {kind} (delay_template) {{\n{values(grid(corner, output, edge), '          ')}\n        }}\n"
            f"      }}\n")


# setup and hold of A at the first transition, each the larger of its rise and fall constraint
CONSTRAINTS = {"tt": {"setup": 0.0123, "hold": 0.0234}, "ss": {"setup": 0.0345, "hold": 0.0456}}


def constraint_arcs(corner):
    arcs = ""
    for kind, value in CONSTRAINTS[corner].items():
        arcs += (f"      timing () {{\n        related_pin : \"PC\";\n        timing_type : {kind}_rising;\n"
                 f"        rise_constraint (constraint_template) {{\n          values (\"{value / 2:g}, 7, 8\");\n"
                 f"        }}\n        fall_constraint (constraint_template) {{\n"
                 f"          values (\"{value:g}, 9, 10\");\n        }}\n      }}\n")
    return arcs


def liberty_text(corner, swap=False, cell="pfal_buf", time_unit="1ns", loads="0.001, 0.004, 0.016",
                 drop=None):
    pins = ""
    for pin in ("A", "A_N", "PC"):
        extra = "      clock : true;\n" if pin == "PC" else constraint_arcs(corner) if pin == "A" else ""
        pins += (f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {CAPACITANCE[corner][pin]};\n"
                 f"      rise_capacitance : 1;\n      fall_capacitance : 1;\n{extra}    }}\n")
    for output, fall_type in (("Y", "combinational"), ("Y_N", "combinational")):
        limit = "" if drop == output else f"      max_capacitance : {MAX_CAPACITANCE[corner][output]};\n"
        pins += (f"    pin ({output}) {{\n      direction : output;\n{limit}"
                 + arc(corner, output, "rise", "rising_edge", swap=swap)
                 + arc(corner, output, "fall", fall_type, "positive_unate", swap=swap) + "    }\n")
    return (f"/* made up for the datasheet tests */\nlibrary (made_up_{corner}) {{\n"
            f"  time_unit : \"{time_unit}\";\n  capacitive_load_unit (1, pf);\n"
            f"  input_threshold_pct_rise : 50;\n  output_threshold_pct_rise : 90;\n  output_threshold_pct_fall : 10;\n"
            f"  lu_table_template (delay_template) {{\n    variable_1 : input_net_transition;\n"
            f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{TRANSITIONS[corner]}\");\n"
            f"    index_2 (\"{loads}\");\n  }}\n  lu_table_template (constraint_template) {{\n"
            f"    variable_1 : related_pin_transition;\n    index_1 (\"{TRANSITIONS[corner]}\");\n  }}\n"
            f"  cell ({cell}) {{\n    area : 1;\n{pins}  }}\n}}\n")


LEF = """# made up for the datasheet tests
VERSION 5.8 ;
MACRO pfal_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pfal_buf 0 0 ;
  SIZE 4.32 BY 5.88 ;
  SYMMETRY X Y ;
  SITE GlideRampSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 3.935 1.78 4.655 ;
    END
  END A
END pfal_buf
END LIBRARY
"""


# the made-up records: the first ramp, its load, and the residual at the end of the wait and of the recovery
RECORDED = {"tt": (0.5, 16.0, 0.21, 0.25), "ss": (1.2, 10.0, 0.19, 0.23)}
VECTOR_DELAYS = {"tt": {"0": 0.311, "1": 0.312}, "ss": {"0": 0.611, "1": 0.612}}


def measured_body(netlist, corner):
    first, load, residual, recovered = RECORDED[corner]
    entry = {"netlist": record.netlist_entry(netlist, "pfal_buf"),
             "first_ramp": {"ramp_ns": first, "load_ff": load, "trials": {f"{first:g}": "works"}},
             "vector_delays": {"transition_ns": 0.5, "load_ff": 4.0, "delays_ns": VECTOR_DELAYS[corner]},
             "pipeline": {"ramp_ns": 10.0, "load_ff": 4.0, "judged_cycles": 7,
                          "residual_end_of_wait_v": residual, "residual_end_of_recovery_v": recovered}}
    conditions = CORNERS[corner]
    return {"corner": {"name": corner, "process": conditions.process, "vdd": conditions.vdd,
                       "temp": conditions.temp},
            "command": "made up", "liberty": "made up", "transitions_ns": [0.5], "cells": {"pfal_buf": entry}}


def energy_body(folder, netlist, corner):
    kit = folder / "sg13g2_buf_1.spice"
    bench = made_up_bench("pfal_buf", "sg13g2_buf_1", corner, CORNERS[corner].vdd, **BENCHES[corner])
    return sweep.energy_body(BUFFER, CORNERS[corner], bench, netlist, [kit], kit,
                             folder / f"measured_{corner}.json", BENCHES[corner]["first_ns"], [], "made up")


def records(folder, netlist):
    for corner in ("tt", "ss"):
        record.write(folder / f"measured_{corner}.json", record.MEASURED, measured_body(netlist, corner))
        record.write(folder / f"pfal_buf_{corner}.json", record.ENERGY, energy_body(folder, netlist, corner))


def views(folder, strap, swap=False, **changes):
    (folder / "lef").mkdir(parents=True)
    (folder / "lef" / "pfal_buf.lef").write_text(LEF)
    for corner in ("tt", "ss"):
        (folder / f"made_up_{corner}.lib").write_text(liberty_text(corner, swap, **changes))
    netlist = folder / "pfal_buf.spice"
    netlist.write_text(pfal_stand_in(SHUNT, SERIES, SERIES_CAPACITANCE))
    (folder / "sg13g2_buf_1.spice").write_text(kit_stand_in(KIT_LEAK))
    (folder / "gds").mkdir()
    shutil.copy(strap, folder / "gds" / "pfal_pcstrap.gds")
    records(folder, netlist)
    return netlist


def arguments(folder, netlist=None, spec=ROOT / "cells" / "pfal_buf.toml"):
    return [str(spec), "--to", str(folder / "doc"), "--lef", str(folder / "lef"),
            "--liberty", str(folder / "made_up_{corner}.lib"), "--netlist", str(netlist or folder / "pfal_buf.spice"),
            "--measured", str(folder / "measured_{corner}.json"), "--energy", str(folder / "{cell}_{corner}.json"),
            "--gds", str(folder / "gds"), "--limits", str(LIMITS)]


def rst_problems(text):
    """The warnings and errors that docutils finds in a page, in the parse and in its transforms (such as an
    undefined substitution), which the document tree alone does not hold."""
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": False}
    document = docutils.core.publish_doctree(text, settings_overrides=settings)
    messages = list(document.findall(docutils.nodes.system_message)) + list(document.transform_messages)
    return [message.astext() for message in messages if message["level"] >= docutils.utils.Reporter.WARNING_LEVEL]


def test_rst_check_sees_problems_of_the_transforms():
    # an undefined substitution is found only when the transforms run, after the parse
    assert rst_problems("A loss of |ids vds| a cycle.\n") == ['<string>:1: (ERROR/3) Undefined substitution referenced: "ids vds".']
    assert rst_problems("A loss of ``|ids vds|`` a cycle.\n") == []


def table_rows(text, first):
    # the body rows of the simple table whose header starts with first
    lines = text.splitlines()
    for at, line in enumerate(lines):
        framed = lines[at - 1].startswith("=") and lines[at + 1].startswith("=")
        if (line == first or line.startswith(first + " ")) and framed:
            rows = []
            for row in lines[at + 2:]:
                if row.startswith("="):
                    return rows
                rows.append(re.split(r"\s{2,}", row.strip()))
    raise AssertionError(f"no table headed {first}")


def expected_delay_rows():
    return [[f"PC to {output}", edge, f"{DELAYS['tt'][(output, edge)]:g} ns", f"{DELAYS['ss'][(output, edge)]:g} ns"]
            for output in ("Y", "Y_N") for edge in ("rise", "fall")]


def made_up_measured(order=("tt", "ss"), benches=BENCHES):
    """Measured figures of both corners, with made-up benches, put in the given order."""
    figures = {}
    for corner in ("tt", "ss"):
        ramp, load, residual, recovered = RECORDED[corner]
        bench = made_up_bench("pfal_buf", "sg13g2_buf_1", corner, CORNERS[corner].vdd, **benches[corner])
        figures[corner] = datasheet.Measured(ramp, load, residual, recovered, 10.0, 4.0, bench, made_up_summary(bench),
                                             measured_path=f"measured_{corner}.json",
                                             energy_path=f"pfal_buf_{corner}.json")
    return {corner: figures[corner] for corner in order}


def made_up_page(folder, swap=False, corners=("tt", "ss"), measured=None, shortest=None):
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    (folder / "lef" / "pfal_buf.lef").write_text(LEF)
    liberty = {}
    for corner, source in zip(("tt", "ss"), corners):
        path = folder / f"made_up_{source}.lib"
        path.write_text(liberty_text(source, swap))
        liberty[corner] = read_liberty(path, BUFFER)
    return datasheet.datasheet_text(BUFFER, ["made up"], CORNERS, read_lef(folder / "lef" / "pfal_buf.lef", BUFFER),
                                    liberty, measured or made_up_measured(), "stand-in.spice", "kit.spice",
                                    "strap.gds", shortest or made_up_shortest(liberty))


def made_up_shortest(liberty, later=None):
    """Every cell and condition at the first ramp of its file, but the one given, which works from a later ramp."""
    found = {}
    for corner in ("tt", "ss"):
        first = fourphase.ramp_of(liberty[corner].transition)
        entries = {("pfal_buf", corner, vdd, temp, data): first
                   for vdd in (1.08, 1.2) for temp in (25.0, 125.0) for data in ("ideal", "alternating", "pairs")}
        if later and later[1] == corner:
            entries[later[:5]] = None if later[5] is None else first + later[5]
        found[corner] = (f"made_up_{corner}.csv", entries)
    return found


def gate_energy(corner, ramp_ns):
    figures = BENCHES[corner]
    ramp = ramp_ns * 1e-9
    return figures["a"] / ramp + figures["b"] + figures["c"] * ramp


def test_made_up_figures_land_in_their_rows(tmp_path):
    text = made_up_page(tmp_path)
    print(text)
    assert text.startswith(".. generated by glideramp.views.datasheet from made up; do not edit\n")
    assert table_rows(text, "Arc") == expected_delay_rows()
    flat = " ".join(text.split())
    assert "(0.5 ns at tt, 0.9 ns at ss)" in flat and "a load of 4 fF" in flat
    pins = {row[0]: row[1:] for row in table_rows(text, "Pin")}
    assert pins["A"] == ["input", "signal", "top", "1.68 um", "1.51 fF"]
    assert pins["A_N"] == ["input", "signal", "top", "1.62 fF"]
    assert pins["PC"] == ["input", "clock", "core", "5.73 fF"]
    assert pins["Y"] == ["output", "signal", "core"] and pins["VSS"] == ["inout", "ground", "bottom", "rail"]
    assert "4.32 um wide and 5.88 um high, an area of 25.402 um2" in flat
    assert table_rows(text, "Corner  VDD") == [["tt", "1.2 V", "25 °C", "16 fF", "0.5 ns"],
                                               ["ss", "1.08 V", "125 °C", "10 fF", "1.2 ns"]]
    assert table_rows(text, "Corner  End of recovery") == [["tt", "0.25 V", "0.21 V"], ["ss", "0.23 V", "0.19 V"]]
    assert table_rows(text, "Pin  Setup tt") == [["A", "0.0123 ns", "0.0234 ns", "0.0345 ns", "0.0456 ns"]]
    assert "\n.. image:: pfal_buf_energy.svg\n" in text
    assert rst_problems(text) == [] and rule_problems(text) == []


def test_swapped_edges_are_caught(tmp_path):
    rows = table_rows(made_up_page(tmp_path, swap=True), "Arc")
    print(rows)
    assert rows != expected_delay_rows()
    assert rows[0][2] == "0.122 ns"


def test_swapped_corners_are_caught(tmp_path):
    text = made_up_page(tmp_path, corners=("ss", "tt"))
    rows = table_rows(text, "Arc")
    print(rows)
    assert rows != expected_delay_rows()
    assert rows[0][2:] == ["0.211 ns", "0.111 ns"]


def test_table_index_overrides_the_template(tmp_path):
    opening = "        cell_rise (delay_template) {\n"
    text = liberty_text("tt").replace(opening, opening + "          index_2 (\"0.004, 0.001, 0.016\");\n", 1)
    path = tmp_path / "own_index.lib"
    path.write_text(text)
    figures = read_liberty(path, BUFFER)
    print(figures.delays)
    assert figures.delays[("Y", "rise")] == grid("tt", "Y", "rise")[0][0]
    assert figures.delays[("Y", "fall")] == 0.122


@pytest.mark.parametrize("corner, expected", [("tt", 0.016), ("ss", 0.010)])
def test_max_capacitance_is_the_larger_of_the_outputs(tmp_path, corner, expected):
    path = tmp_path / "made_up.lib"
    path.write_text(liberty_text(corner))
    figures = read_liberty(path, BUFFER)
    print(f"{corner}: outputs {MAX_CAPACITANCE[corner]}, taken {figures.max_capacitance}")
    assert figures.max_capacitance == expected


@pytest.mark.parametrize("changes, words", [
    ({"cell": "pfal_inv"}, "no cell pfal_buf"),
    ({"time_unit": "1ps"}, "time_unit"),
    ({"loads": "0.001, 0.0041, 0.016"}, "no load of 4 fF"),
    ({"drop": "Y_N"}, "Y_N of pfal_buf has no max_capacitance"),
])
def test_liberty_faults(tmp_path, changes, words):
    path = tmp_path / "made_up.lib"
    path.write_text(liberty_text("tt", **changes))
    with pytest.raises(DatasheetError) as caught:
        read_liberty(path, BUFFER)
    print(f"rejected: {caught.value}")
    assert words in str(caught.value)


def test_load_just_inside_the_index(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(liberty_text("tt", loads="0.001, 0.0040000000001, 0.016"))
    assert read_liberty(path, BUFFER).delays[("Y", "rise")] == 0.111


@pytest.mark.parametrize("cut", [0.5, 0.9])
def test_garbled_liberty(tmp_path, cut):
    text = liberty_text("tt")
    path = tmp_path / "garbled.lib"
    path.write_text(text[:int(len(text) * cut)])
    with pytest.raises(DatasheetError) as caught:
        read_liberty(path, BUFFER)
    print(f"rejected: {caught.value}")
    assert str(path) in str(caught.value)


def test_liberty_missing(tmp_path):
    with pytest.raises(DatasheetError) as caught:
        read_liberty(tmp_path / "none.lib", BUFFER)
    print(f"rejected: {caught.value}")
    assert "Liberty file not found" in str(caught.value)


@pytest.mark.parametrize("text, words", [
    (None, "LEF not found"),
    (LEF.replace("SIZE 4.32 BY 5.88", "SIZE 4.32 5.88"), "SIZE"),
    (LEF.replace("MACRO pfal_buf", "MACRO pfal_inv"), "not pfal_buf"),
    ("# empty\n", "no MACRO"),
])
def test_lef_faults(tmp_path, text, words):
    path = tmp_path / "pfal_buf.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DatasheetError) as caught:
        read_lef(path, BUFFER)
    print(f"rejected: {caught.value}")
    assert words in str(caught.value)


def test_different_thresholds_are_refused(tmp_path):
    made_up_page(tmp_path)
    slow = tmp_path / "made_up_ss.lib"
    slow.write_text(slow.read_text().replace("output_threshold_pct_rise : 90", "output_threshold_pct_rise : 80"))
    liberty = {corner: read_liberty(tmp_path / f"made_up_{corner}.lib", BUFFER) for corner in ("tt", "ss")}
    with pytest.raises(DatasheetError) as caught:
        datasheet.datasheet_text(BUFFER, ["made up"], CORNERS, read_lef(tmp_path / "lef" / "pfal_buf.lef", BUFFER),
                                 liberty, made_up_measured(), "stand-in.spice", "kit.spice", "strap.gds",
                                 made_up_shortest(liberty))
    print(f"rejected: {caught.value}")
    assert "thresholds" in str(caught.value)


def test_page_from_records(tmp_path, capsys, strap_gds):
    views(tmp_path, strap_gds)
    status = datasheet.main(arguments(tmp_path))
    print(capsys.readouterr().out)
    assert status == 0
    text = (tmp_path / "doc" / "pfal_buf.rst").read_text()
    print(text)
    assert table_rows(text, "Corner  VDD") == [["tt", "1.2 V", "25 °C", "16 fF", "0.5 ns"],
                                               ["ss", "1.08 V", "125 °C", "10 fF", "1.2 ns"]]
    assert table_rows(text, "Corner  End of recovery") == [["tt", "0.25 V", "0.21 V"], ["ss", "0.23 V", "0.19 V"]]
    rows = table_rows(text, "T")
    gate, kit = gate_energy("tt", 10.0), BENCHES["tt"]["kit_joules"]
    spread = 0.1 * gate
    assert rows[2] == ["10 ns", "tt", f"{datasheet.number(gate * 1e15)} +- {datasheet.number(spread * 1e15, 2)} fJ",
                       f"{datasheet.number(kit * 1e15)} fJ", f"{datasheet.number(kit * 1e15)} fJ",
                       datasheet.number(gate / kit), datasheet.number(gate / kit)]
    sources = text.splitlines()[0]
    for name in ("measured_tt.json", "measured_ss.json", "pfal_buf_tt.json", "pfal_buf_ss.json"):
        assert name in sources
    assert rst_problems(text) == []
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("remove, words", [
    ("lef/pfal_buf.lef", "LEF not found"),
    ("made_up_tt.lib", "Liberty file not found"),
    ("made_up_ss.lib", "Liberty file not found"),
    ("pfal_buf.spice", "no extracted netlist of pfal_buf"),
    ("sg13g2_buf_1.spice", "no extracted netlist of the kit's sg13g2_buf_1"),
    ("gds/pfal_pcstrap.gds", "no GDS of pfal_pcstrap"),
    ("measured_ss.json", "measured_ss.json: no record"),
    ("pfal_buf_tt.json", "pfal_buf_tt.json: no record"),
])
def test_missing_inputs_fail(tmp_path, capsys, strap_gds, remove, words):
    views(tmp_path, strap_gds)
    (tmp_path / remove).unlink()
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and words in error
    assert not (tmp_path / "doc").exists()


def spoil_json(path, change):
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))


def drop_run(found):
    found["runs"] = [run for run in found["runs"] if not (run["pattern"] == "random" and run["stages"] == 2
                                                          and abs(run["ramp_s"] - 1e-8) < 1e-15)]


@pytest.mark.parametrize("name, spoil, words", [
    ("measured_tt.json", lambda path: path.write_text('{"kind": '), "garbled record"),
    ("pfal_buf_ss.json", lambda path: path.write_text("not json\n"), "garbled record"),
    ("measured_tt.json", lambda path: shutil.copy(path.parent / "pfal_buf_tt.json", path),
     "not a glideramp measurement record"),
    ("measured_ss.json", lambda path: spoil_json(path, lambda found: found["cells"]["pfal_buf"].pop("pipeline")),
     "no pipeline"),
    ("measured_tt.json", lambda path: spoil_json(path, lambda found: found["cells"].pop("pfal_buf")),
     "no cell pfal_buf"),
    ("measured_ss.json", lambda path: spoil_json(path, lambda found: found["corner"].update(name="tt")),
     "not ss"),
    ("measured_tt.json", lambda path: spoil_json(
        path, lambda found: found["cells"]["pfal_buf"]["first_ramp"].update(ramp_ns="fast")), "is not a number"),
    ("pfal_buf_tt.json", lambda path: spoil_json(path, drop_run), "no random chain of 2 at T = 10 ns"),
    ("pfal_buf_ss.json", lambda path: spoil_json(path, lambda found: found["runs"][0].update(energy_j=None)),
     "is not a number"),
    ("pfal_buf_tt.json", lambda path: spoil_json(path, lambda found: found.update(cell="pfal_inv")),
     "a record of pfal_inv, not of pfal_buf"),
    ("pfal_buf_ss.json", lambda path: spoil_json(path, lambda found: found.update(version=0)), "record version 0"),
])
def test_garbled_records_fail(tmp_path, capsys, strap_gds, name, spoil, words):
    views(tmp_path, strap_gds)
    spoil(tmp_path / name)
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and words in error and name in error
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("name", ["pfal_buf.spice", "sg13g2_buf_1.spice"])
def test_records_of_another_netlist_fail(tmp_path, capsys, strap_gds, name):
    views(tmp_path, strap_gds)
    path = tmp_path / name
    path.write_text(path.read_text().replace(".ends", "RMORE VSS VSS 1k\n.ends"))
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and "made from another netlist" in error
    assert not (tmp_path / "doc").exists()


def test_a_comment_in_the_netlist_is_no_other_netlist(tmp_path, capsys, strap_gds):
    netlist = views(tmp_path, strap_gds)
    netlist.write_text("* the cell of a bench\n" + netlist.read_text().replace("\n", "\n\n", 1))
    assert datasheet.main(arguments(tmp_path)) == 0


@pytest.mark.parametrize("name, text, words", [
    ("sg13g2_buf_1.spice", "* no subcircuit\n", "no .subckt sg13g2_buf_1"),
    ("sg13g2_buf_1.spice", ".subckt sg13g2_buf_1 Z A VDD VSS\n.ends\n", "cannot tell inputs, output and supplies"),
    ("gds/pfal_pcstrap.gds", "not a layout\n", "cannot read"),
])
def test_garbled_kit_netlist_or_strap_fails(tmp_path, capsys, strap_gds, name, text, words):
    views(tmp_path, strap_gds)
    (tmp_path / name).write_text(text)
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and words in error and name in error
    assert not (tmp_path / "doc").exists()


def test_liberty_without_the_cell_fails(tmp_path, capsys, strap_gds):
    views(tmp_path, strap_gds)
    (tmp_path / "made_up_ss.lib").write_text(liberty_text("ss", cell="pfal_inv"))
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and "made_up_ss.lib: the library has no cell pfal_buf" in error


def test_limits_without_ss_fail(tmp_path, capsys, strap_gds):
    views(tmp_path, strap_gds)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    status = datasheet.main(arguments(tmp_path)[:-2] + ["--limits", str(limits)])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and "no corner ss" in error


def cell_value(text, unit):
    assert text.endswith(f" {unit}"), f"{text!r} is not in {unit}"
    return float(text[:-len(unit) - 1])


def test_stand_in_sweep_and_page(tmp_path, capsys, strap_gds):
    # the stand-in works at every listed ramp, its PC draws the loss of a shunt and of a series RC, and the
    # kit's buffer draws only the leak of its VDD; make energy sweeps it, and the page takes that record
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    netlist = views(tmp_path, strap_gds)
    first = min(characterise.RAMPS_NS)
    for corner in ("tt", "ss"):
        body = measured_body(netlist, corner)
        body["cells"]["pfal_buf"]["first_ramp"]["ramp_ns"] = first
        record.write(tmp_path / f"measured_{corner}.json", record.MEASURED, body)
    status = sweep.main(["--corner", "tt", "--corner", "ss", "--to", str(tmp_path), "--measured",
                         str(tmp_path / "measured_{corner}.json"), "--netlist", str(tmp_path / "{cell}.spice"),
                         "--limits", str(LIMITS), "--work", str(tmp_path / "work"), str(ROOT / "cells" / "pfal_buf.toml")])
    print(capsys.readouterr().out)
    assert status == 0
    assert datasheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "doc" / "pfal_buf.rst").read_text()
    print(text)

    # set the energies beside the hand formulas
    for row in table_rows(text, "T"):
        ramp, corner = float(row[0].split()[0]) * 1e-9, row[1]
        vdd = CORNERS[corner].vdd
        gate = pfal_energy(vdd, ramp, SHUNT, SERIES, SERIES_CAPACITANCE)
        kit = kit_energy(vdd, ramp, KIT_LEAK)
        print(f"T = {row[0]} at {corner}: {row[2]} and {row[3]}, by the formulas {gate * 1e15:.4f} fJ and "
              f"{kit * 1e15:.4f} fJ")
        assert cell_value(row[2].split(" +- ")[0] + " fJ", "fJ") == pytest.approx(gate * 1e15, rel=0.01)

        # the stand-in kit draws the same energy in every word, so both of its figures are that
        assert cell_value(row[3], "fJ") == pytest.approx(kit * 1e15, rel=0.01)
        assert cell_value(row[4], "fJ") == pytest.approx(kit * 1e15, rel=0.01)
        assert float(row[5]) == pytest.approx(gate / kit, rel=0.02) and row[6] == row[5]

    # fit the hand formula at the same ramps, whose shortest ones leave the series RC unsettled, and take C from
    # the charge of one evaluation
    fits = table_rows(text, "Figure")
    ramps = [ramp_ns * 1e-9 for ramp_ns in chain.sweep(first)]
    tau = SERIES * SERIES_CAPACITANCE
    for index, corner in enumerate(CORNERS, start=1):
        vdd = CORNERS[corner].vdd
        hand = chain.fit([(ramp, pfal_energy(vdd, ramp, SHUNT, SERIES, SERIES_CAPACITANCE)) for ramp in ramps])
        found = {row[0]: row[index] for row in fits}
        print(f"{corner}: {found}, by the formula a {hand.a * 1e24:.4f} fJ ns, b {hand.b * 1e15:.4f} fJ, "
              f"cT {hand.c * 1e-6 * 1e15:.4f} fJ")
        assert cell_value(found["a"], "fJ ns") == pytest.approx(hand.a * 1e24, rel=0.1)
        assert cell_value(found["b"], "fJ") == pytest.approx(hand.b * 1e15, abs=0.1)
        assert cell_value(found["cT at T = 1 us"], "fJ") == pytest.approx(hand.c * 1e-6 * 1e15, rel=0.02)
        capacitance = 10e-15 + SERIES_CAPACITANCE * (1 - tau / 1e-8 * -math.expm1(-1e-8 / tau)) + 1e-8 / (2 * SHUNT)
        assert cell_value(found["C"], "fF") == pytest.approx(capacitance * 1e15, rel=0.01)
        r_gate = hand.a / (2 * capacitance ** 2 * vdd ** 2)
        assert cell_value(found["R_GATE"], "kOhm") == pytest.approx(r_gate / 1e3, rel=0.1)

    # the stand-in's Y rests at 0.2 V and its Y_N at 0.3 V whenever PC is low after a won cycle
    floor = table_rows(text, "Corner  b")
    print(floor)
    assert [(row[2], row[4]) for row in floor] == [("0.3 V", "0.3 V"), ("0.3 V", "0.3 V")]
    plot = (tmp_path / "doc" / "pfal_buf_energy.svg").read_text()
    assert plot.startswith("<?xml") and plot.count("<circle") == 2 * len(ramps) + 2


# the energy section on made-up benches

def test_energy_figures_land_in_their_columns(tmp_path):
    text = made_up_page(tmp_path)
    print(text)
    rows = table_rows(text, "T")
    kit_ss = f"{datasheet.number(BENCHES['ss']['kit_joules'] * 1e15)} fJ"
    assert rows[1] == ["1 ns", "ss", "not run", kit_ss, kit_ss]
    flat = " ".join(text.split())
    assert "At ss, T = 1 ns is shorter than the first ramp of the sweep (1.2 ns), so pfal_buf is not run there." in flat
    assert "At tt, T" not in flat
    for row, (ramp_ns, corner) in zip([rows[0], rows[2], rows[3]], [(1.0, "tt"), (10.0, "tt"), (10.0, "ss")]):
        gate, kit = gate_energy(corner, ramp_ns), BENCHES[corner]["kit_joules"]
        want = [f"{ramp_ns:g} ns", corner, f"{datasheet.number(gate * 1e15)} +- {datasheet.number(0.1 * gate * 1e15, 2)} fJ",
                f"{datasheet.number(kit * 1e15)} fJ", f"{datasheet.number(kit * 1e15)} fJ",
                datasheet.number(gate / kit), datasheet.number(gate / kit)]
        print(row, want)
        assert row == want

    # set the fit of each corner beside its own figures
    fits = {row[0]: row[1:] for row in table_rows(text, "Figure")}
    print(fits)
    tt, ss = BENCHES["tt"], BENCHES["ss"]
    assert fits["a"] == ["0.5 fJ ns", "0.8 fJ ns"]
    assert fits["b"] == ["0.2 fJ", "0.15 fJ"]
    assert fits["cT at T = 1 us"] == ["0.05 fJ", "0.6 fJ"]
    assert fits["Adiabatic range"] == ["0.5 ns to 2.15 ns", "1.2 ns to 4.64 ns"]
    assert fits["Decades"] == [datasheet.number(math.log10(2.15 / 0.5)), datasheet.number(math.log10(4.64 / 1.2))]
    slopes = [math.log(gate_energy(corner, end) / gate_energy(corner, start)) / math.log(end / start)
              for corner, start, end in (("tt", 0.5, 2.15), ("ss", 1.2, 4.64))]
    assert fits["Slope"] == [datasheet.number(slope) for slope in slopes]
    assert fits["Slope, alternating"] == fits["Slope"]
    assert fits["C"] == ["6 fF", "7 fF"]
    assert fits["R_GATE"] == [
        f"{datasheet.number(figures['a'] / (2 * figures['capacitance'] ** 2 * CORNERS[corner].vdd ** 2) / 1e3)} kOhm"
        for corner, figures in (("tt", tt), ("ss", ss))]
    # the made-up first gate rests at twice its wait level at the end of the recovery
    assert table_rows(text, "Corner  b") == [
        ["tt", "0.2 fJ", "0.2 V", f"{datasheet.number(tt['capacitance'] * 0.2 ** 2 / 2 * 1e15)} fJ",
         "0.1 V", f"{datasheet.number(tt['capacitance'] * 0.1 ** 2 / 2 * 1e15)} fJ"],
        ["ss", "0.15 fJ", "0.24 V", f"{datasheet.number(ss['capacitance'] * 0.24 ** 2 / 2 * 1e15)} fJ",
         "0.12 V", f"{datasheet.number(ss['capacitance'] * 0.12 ** 2 / 2 * 1e15)} fJ"]]
    assert "R_PCN = 22 ohm" in flat and "between -1.2 and -0.8" in flat and "only over 1.43 decades" in flat


def test_rates_static_energy_and_floor_split_land_in_their_tables(tmp_path):
    text = made_up_page(tmp_path)
    flat = " ".join(text.split())

    # the change rates come from the bench's own data, the same at both corners
    rates = chain.change_rates(BUFFER)
    assert table_rows(text, "Gate") == [[f"{stage + 1} of 4", datasheet.number(found["A"]), datasheet.number(found["Y"])]
                                        for stage, found in sorted(rates.items())]

    # the made-up gate draws 1e-10 W in every word and level: 4 T of it a cycle
    static = table_rows(text, "Corner  Static")
    print(static)
    for row, corner in zip(static, ("tt", "ss")):
        figures = BENCHES[corner]
        rise = gate_energy(corner, 1000.0) - gate_energy(corner, 100.0)
        hand = 1e-10 * 4 * (1e-6 - 1e-7) + figures["a"] * (1 / 1e-6 - 1 / 1e-7)
        assert row == [corner, "0.4 fJ", f"{datasheet.number(rise * 1e15)} fJ", f"{datasheet.number(hand * 1e15)} fJ"]

    # the made-up split gives the evaluation nMOS 0.4 of the energy in the wait, the latch nMOS 0.3 in the
    # evaluation, the latch pMOS 0.2 in the recovery and 0.1 in the wait
    split = table_rows(text, "Corner  T")
    print(split)
    gate = gate_energy("tt", 100.0)
    share = datasheet.number(0.4 * gate * 1e15)
    assert split[5] == ["tt", "100 ns", "evaluation nMOS", "0", "0", "0", share, share]
    assert split[8][:3] == ["tt", "100 ns", "all devices"] and split[8][-1] == datasheet.number(gate * 1e15)
    assert split[9] == ["tt", "100 ns", "every source", datasheet.number(gate * 1e15)]
    assert (f"At tt the largest parts are the evaluation nMOS in the wait phase "
            f"({datasheet.number(0.4 * gate * 1e15)} fJ), the latch nMOS in the evaluate phase "
            f"({datasheet.number(0.3 * gate * 1e15)} fJ) and the latch pMOS in the recover phase "
            f"({datasheet.number(0.2 * gate * 1e15)} fJ)") in flat


@pytest.mark.parametrize("shares", [
    {("evaluate", 3): 0.5, ("latch_p", 2): 0.3, ("latch_n", 0): 0.2},
    {("evaluate", 3): 0.2, ("latch_p", 2): 0.3, ("latch_n", 0): 0.5},
])
def test_largest_parts_of_the_floor_in_either_order(tmp_path, monkeypatch, shares):
    monkeypatch.setattr(energy_stand_in, "FLOOR_SHARES", shares)
    flat = " ".join(made_up_page(tmp_path).split())
    gate = gate_energy("tt", 100.0)
    order = sorted(shares.items(), key=lambda item: -item[1])
    names = {"evaluate": "evaluation nMOS", "latch_n": "latch nMOS", "latch_p": "latch pMOS"}
    want = ", ".join(f"the {names[kind]} in the {chain.PHASES[phase]} phase ({datasheet.number(share * gate * 1e15)} fJ)"
                     for (kind, phase), share in order[:2])
    print(want)
    assert f"At tt the largest parts are {want} and the" in flat


def test_floor_split_of_a_netlist_without_devices(tmp_path):
    measured = made_up_measured()
    measured["ss"].bench.devices = 0
    flat = " ".join(made_up_page(tmp_path, measured=measured).split())
    assert "At ss the netlist holds no MOS device, so its loss is not split." in flat and "At tt the largest" in flat

    # a netlist with devices and no split is refused
    measured = made_up_measured()
    for pair in measured["tt"].bench.chains.values():
        for run in pair:
            run.losses.clear()
    with pytest.raises(DatasheetError) as caught:
        made_up_page(tmp_path, measured=measured)
    print(f"rejected: {caught.value}")
    assert "did not take the loss of each device" in str(caught.value)


def test_energy_section_in_either_corner_order(tmp_path):
    forward = made_up_page(tmp_path, measured=made_up_measured(("tt", "ss")))
    backward = made_up_page(tmp_path, measured=made_up_measured(("ss", "tt")))
    print(table_rows(backward, "T"))
    assert forward == backward
    assert [row[1] for row in table_rows(backward, "T")] == ["tt", "ss", "tt", "ss"]

    # refuse a bench filed under the other corner
    measured = made_up_measured()
    measured["tt"], measured["ss"] = measured["ss"], measured["tt"]
    with pytest.raises(DatasheetError) as caught:
        made_up_page(tmp_path, measured=measured)
    print(f"rejected: {caught.value}")
    assert "the tt figures of pfal_buf hold the bench of pfal_buf at ss" in str(caught.value)


def test_energy_at_1_ns_in_both_corners(tmp_path):
    benches = {"tt": BENCHES["tt"], "ss": dict(BENCHES["ss"], first_ns=1.0)}
    text = made_up_page(tmp_path, measured=made_up_measured(benches=benches))
    rows = table_rows(text, "T")
    print(rows)
    assert all("does not work" not in row for row in rows) and "T = 1 ns is shorter" not in " ".join(text.split())
    gate = gate_energy("ss", 1.0)
    assert rows[1][:3] == ["1 ns", "ss", f"{datasheet.number(gate * 1e15)} +- {datasheet.number(0.1 * gate * 1e15, 2)} fJ"]


@pytest.mark.parametrize("levels, when", [("recovered", "recovery"), ("residuals", "wait")])
def test_energy_section_without_a_residual_fails(tmp_path, levels, when):
    measured = made_up_measured()
    comparison = measured["ss"].summary.phases[datasheet.FLOOR_RAMP_NS]
    setattr(comparison, levels, (None, None))
    with pytest.raises(DatasheetError) as caught:
        made_up_page(tmp_path, measured=measured)
    print(f"rejected: {caught.value}")
    assert f"no level at the end of the {when}" in str(caught.value)


def test_ideal_range_for_the_slope_limit():
    decades = datasheet.ideal_decades(-0.8)
    span = 10 ** decades
    slope = math.log(2 / (1 + span)) / math.log(span)
    print(f"an ideal a/T + b falls with slope {slope:.6f} over {decades:.4f} decades")
    assert slope == pytest.approx(-0.8, abs=1e-9)
    with pytest.raises(DatasheetError):
        datasheet.ideal_decades(-1.2)


# the energy plot

def circles(plot):
    return re.findall(r'<circle cx="([\d.]+)" cy="([\d.]+)" r="3" fill="#000000"/>', plot)


def test_plot_is_the_same_every_time():
    measured = made_up_measured()
    first = energy_svg(*datasheet.energy_series(BUFFER, measured))
    again = energy_svg(*datasheet.energy_series(BUFFER, made_up_measured()))
    print(first[:400])
    assert first == again
    assert first.count("<polyline") == 4 and "make datasheets" in first
    for label in ("pfal_buf tt", "pfal_buf ss", "sg13g2_buf_1 tt", "sg13g2_buf_1 ss", "T (ns)", "E per cycle (fJ)"):
        assert f">{label}</text>" in first


def test_plot_places_points_on_log_axes():
    # x spans 1 to 100 ns and y 1 to 1000 fJ, so (10, 10) sits half way across and a third of the way up
    plot = energy_svg("made up", [Series("made up", "#000000", ((1.0, 1.0), (10.0, 10.0), (100.0, 1000.0)))])
    found = circles(plot)
    print(found)
    bottom = datasheet.PLOT_TOP + datasheet.PLOT_HEIGHT
    want = [(datasheet.PLOT_LEFT, bottom),
            (datasheet.PLOT_LEFT + datasheet.PLOT_WIDTH / 2, bottom - datasheet.PLOT_HEIGHT / 3),
            (datasheet.PLOT_LEFT + datasheet.PLOT_WIDTH, datasheet.PLOT_TOP)]
    assert found[:3] == [(f"{x:.2f}", f"{y:.2f}") for x, y in want]
    for tick in ("1", "10", "100", "1000"):
        assert f'text-anchor="end">{tick}</text>' in plot
    for tick in ("1", "10", "100"):
        assert f'text-anchor="middle">{tick}</text>' in plot


def test_plot_axes_reach_the_next_whole_decades():
    # 0.5 to 3 ns spans 0.1 to 10 ns, and 2 to 7 fJ spans 1 to 10 fJ
    plot = energy_svg("made up", [Series("made up", "#000000", ((0.5, 2.0), (3.0, 7.0)))])
    found = circles(plot)
    print(found)
    x = datasheet.PLOT_LEFT + (math.log10(0.5) + 1) / 2 * datasheet.PLOT_WIDTH
    y = datasheet.PLOT_TOP + datasheet.PLOT_HEIGHT * (1 - math.log10(2.0))
    assert found[0] == (f"{x:.2f}", f"{y:.2f}")
    assert 'text-anchor="middle">0.1</text>' in plot and 'text-anchor="middle">10</text>' in plot


@pytest.mark.parametrize("series, words", [
    ([], "has no series"),
    ([Series("empty", "#000000")], "empty of the energy plot has no points"),
    ([Series("zero", "#000000", ((1.0, 0.0),))], "cannot show"),
    ([Series("negative", "#000000", (), ((-1.0, 2.0), (2.0, 3.0)))], "cannot show"),
    ([Series("nan", "#000000", ((1.0, float("nan")),))], "cannot show"),
])
def test_plot_refuses_what_a_log_axis_cannot_show(series, words):
    with pytest.raises(DatasheetError) as caught:
        energy_svg("made up", series)
    print(f"rejected: {caught.value}")
    assert words in str(caught.value)


def test_plot_of_a_fit_through_zero_fails():
    measured = made_up_measured()
    measured["tt"].summary.fits["random"] = chain.Fit(1e-24, -1e-15, 0.0)
    with pytest.raises(DatasheetError) as caught:
        energy_svg(*datasheet.energy_series(BUFFER, measured))
    print(f"rejected: {caught.value}")
    assert "pfal_buf tt" in str(caught.value)


@pytest.mark.parametrize("value, text", [(1.5749, "1.57"), (0.0090025e3, "9"), (1234.5, "1230"),
                                         (0.0001234, "0.000123"), (0.0, "0"), (-0.00001, "-0.00001"),
                                         (2.17165, "2.17")])
def test_number(value, text):
    print(value, "->", datasheet.number(value))
    assert datasheet.number(value) == text


def test_network_text():
    for name, f, dual in (("pfal_buf", "one device gated by A", "one device gated by A_N"),
                          ("pfal_and2", "A and B in series", "A_N and B_N in parallel"),
                          ("pfal_xor2", "the series chains A B_N and A_N B in parallel",
                           "the series chains A B and A_N B_N in parallel")):
        spec = load_spec(ROOT / "cells" / f"{name}.toml", load_rules())
        print(f"{name}: F {datasheet.network_text(spec.f)}, dual {datasheet.network_text(spec.dual)}")
        assert (datasheet.network_text(spec.f), datasheet.network_text(spec.dual)) == (f, dual)


def test_page_names_the_ramps_where_chains_fail(tmp_path):
    measured = made_up_measured()
    failure = ("pfal_buf chain of 2, random data, T = 1e-09 s: stage 0 evaluates wrongly in cycle 4 (Y 1.082 V, "
               "Y_N -0.001 V, wants 0; see /tmp/x)")
    measured["ss"].chain_failures = [(1.0, failure)]
    flat = " ".join(made_up_page(tmp_path, measured=measured).split())
    print(flat[flat.index("At ss the cell"):][:400])
    assert ("At ss the cell works with alternating data from 1.2 ns, but a chain of pfal_buf with the bench's random "
            "data evaluates wrongly at 1 ns. At 1 ns, stage 0 evaluates wrongly in cycle 4 (Y 1.082 V, Y_N -0.001 V, "
            "wants 0), so the sweep of that corner starts at 1.2 ns.") in flat
    assert "/tmp/x" not in flat


# the rules of a table and the pages as reStructuredText

def test_table_rules_are_as_wide_as_their_columns():
    lines = datasheet.table(["Pin", "A longer header"], [["a much wider value", "x"], ["y", "z"]])
    print("\n".join(lines))
    rule = lines[0]
    assert [len(part) for part in rule.split("  ")] == [len("a much wider value"), len("A longer header")]
    assert lines[2] == rule and lines[-1] == rule
    assert lines[3].index("x") == len("a much wider value") + 2
    assert rst_problems("\n".join(lines) + "\n") == []


RULE = re.compile(r"=+(?: +=+)*")


def rule_problems(text):
    """Columns of the simple tables of a page whose rule is not exactly as wide as their widest entry; docutils
    lets text run past the rule of a last column, so it cannot tell."""
    lines, problems, at = text.splitlines(), [], 0
    while at < len(lines):
        # a heading's underline follows its title, while a table's first rule follows a blank line
        if not RULE.fullmatch(lines[at]) or (at > 0 and lines[at - 1].strip()):
            at += 1
            continue

        # a simple table has a rule above its header, one below it and one at its end
        rule = lines[at]
        closing = [index for index in range(at + 1, len(lines)) if lines[index] == rule][:2]
        end = closing[-1] if closing else at
        body = [line for line in lines[at + 1:end] if line != rule]
        spans = [(match.start(), match.end()) for match in re.finditer("=+", rule)]
        for column, (start, stop) in enumerate(spans):
            following = spans[column + 1][0] if column + 1 < len(spans) else None
            widest = max((len(row[start:following].rstrip()) for row in body), default=0)
            if widest != stop - start:
                problems.append(f"line {at + 1}: column {column + 1} is {widest} wide under a rule of {stop - start}")
        at = end + 1
    return problems


@pytest.mark.parametrize("column", [0, 1])
def test_a_rule_shorter_than_its_column_is_found(column):
    lines = datasheet.table(["Pin", "Track"], [["A_N", "2.16 um"]])
    assert rule_problems("\n".join(lines)) == []
    rule = lines[0].split("  ")
    rule[column] = rule[column][:-1]
    short = ["  ".join(rule) if line == lines[0] else line for line in lines]
    print("\n".join(short))
    print(rule_problems("\n".join(short)))
    assert rule_problems("\n".join(short))


@pytest.mark.parametrize("page", sorted((ROOT / "doc").glob("*.rst")), ids=lambda page: page.stem)
def test_committed_document_is_clean_restructuredtext(page):
    problems = rst_problems(page.read_text())
    print(page.name, problems)
    assert problems == []


@pytest.mark.parametrize("page", sorted((ROOT / "doc" / "cells").glob("*.rst")), ids=lambda page: page.stem)
def test_committed_page_is_clean_restructuredtext(page):
    text = page.read_text()
    problems = rst_problems(text) + rule_problems(text)
    print(page.name, problems)
    assert problems == []


# the pages of the cells with no logic

@pytest.fixture(scope="module")
def logicless_pages(tmp_path_factory, strap_gds):
    folder = tmp_path_factory.mktemp("logicless")
    specs = [str(ROOT / "cells" / f"{name}.toml") for name in ("pfal_pcstrap", "pfal_endcap", "pfal_spacer_1",
                                                               "pfal_spacer_2")]
    status = datasheet.main([*specs, "--to", str(folder), "--lef", str(ROOT / "lef"), "--cdl", str(ROOT / "cells"),
                             "--liberty", str(ROOT / "lib" / "glideramp_{corner}.lib"),
                             "--gds", str(strap_gds.parent), "--limits", str(LIMITS)])
    assert status == 0
    return {path.stem: path.read_text() for path in folder.glob("*.rst")}


def test_strap_page(logicless_pages, strap_gds):
    text = logicless_pages["pfal_pcstrap"]
    print(text)
    resistances = strap_resistance(strap_gds, load_rules(), "pfal_pcstrap")
    assert table_rows(text, "Pin  Resistance") == [[pin, f"{datasheet.number(value)} ohm"]
                                                   for pin, value in sorted(resistances.items())]
    assert sorted(resistances) == ["PC1", "PC2", "PC3", "PC4"]
    assert table_rows(text, "Device") == [["RPTAP", "ptap1", "VSS sub!", "0.123p", "1.42u"]]
    flat = " ".join(text.split())
    assert "6 sites of GlideRampSite (0.48 um each)" in flat and "marked dont_use and dont_touch" in flat
    assert rst_problems(text) == []


@pytest.mark.parametrize("name, sites, tap", [("pfal_endcap", "2 sites", True), ("pfal_spacer_1", "1 site", False),
                                              ("pfal_spacer_2", "2 sites", False)])
def test_fill_pages(logicless_pages, name, sites, tap):
    text = logicless_pages[name]
    print(text)
    flat = " ".join(text.split())
    assert f"high, {sites} of GlideRampSite" in flat
    if tap:
        assert table_rows(text, "Device") == [["RPTAP", "ptap1", "VSS sub!", "0.123p", "1.42u"]]
    else:
        assert "has no tap device" in flat
    assert "Strap resistance" not in text and rst_problems(text) == []


@pytest.mark.parametrize("spoil, words", [
    (lambda folder: (folder / "cells" / "pfal_endcap.cdl").unlink(), "no CDL of pfal_endcap"),
    (lambda folder: (folder / "cells" / "pfal_endcap.cdl").write_text(".SUBCKT pfal_endcap VSS\nRPTAP VSS sub! ptap1 "
                                                                      "A=0.123p\n.ENDS\n"), "cannot read the tap"),
    (lambda folder: (folder / "lef" / "pfal_endcap.lef").write_text(
        (ROOT / "lef" / "pfal_endcap.lef").read_text().replace("SIZE 0.96 BY", "SIZE 1.0 BY")), "whole number of sites"),
])
def test_garbled_views_of_a_fill_cell_fail(tmp_path, capsys, strap_gds, spoil, words):
    for name in ("cells", "lef"):
        shutil.copytree(ROOT / name, tmp_path / name)
    spoil(tmp_path)
    status = datasheet.main([str(ROOT / "cells" / "pfal_endcap.toml"), "--to", str(tmp_path / "doc"),
                             "--lef", str(tmp_path / "lef"), "--cdl", str(tmp_path / "cells"),
                             "--liberty", str(ROOT / "lib" / "glideramp_{corner}.lib"),
                             "--gds", str(strap_gds.parent), "--limits", str(LIMITS)])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and words in error and not (tmp_path / "doc").exists()


# the crossings at which a cell misses its file's first transition

def first_transition_rows(text):
    if not re.search(r"^File\s+Transistors", text, re.MULTILINE):
        return []
    return table_rows(text, "File")


def liberty_of(folder):
    made_up_page(folder)
    return {corner: read_liberty(folder / f"made_up_{corner}.lib", BUFFER) for corner in ("tt", "ss")}


def test_page_without_a_miss_says_so(tmp_path):
    text = made_up_page(tmp_path)
    assert "works at the first transition of each file and every longer ramp in every case." in " ".join(text.split())
    assert first_transition_rows(text) == []


@pytest.mark.parametrize("later, shown", [(0.001, None), (1e-12, None), (None, "none of the file's ramps")])
def test_page_lists_a_ramp_past_the_first(tmp_path, later, shown):
    liberty = liberty_of(tmp_path)
    key = ("pfal_buf", "ss", 1.08, 25.0, "pairs")
    shortest = made_up_shortest(liberty, (*key, later))
    text = made_up_page(tmp_path, shortest=shortest)
    first = fourphase.ramp_of(liberty["ss"].transition)
    rows = first_transition_rows(text)
    print(rows)
    if later == 1e-12:
        assert rows == []
    else:
        works = shown or f"{datasheet.number(first + later)} ns"
        assert rows == [["ss", "ss", "1.08 V", "25 °C", "pipeline, every pair of words", works]]


def test_page_lists_misses_of_both_files(tmp_path):
    liberty = liberty_of(tmp_path)
    shortest = made_up_shortest(liberty, ("pfal_buf", "tt", 1.2, 125.0, "ideal", 0.5))
    shortest["ss"][1][("pfal_buf", "ss", 1.2, 25.0, "alternating")] = None
    rows = first_transition_rows(made_up_page(tmp_path, shortest=shortest))
    print(rows)
    assert [row[:5] for row in rows] == [["tt", "tt", "1.2 V", "125 °C", "ideal sources"],
                                         ["ss", "ss", "1.2 V", "25 °C", "pipeline, alternating data"]]


def test_page_without_entries_of_the_cell_fails(tmp_path):
    liberty = liberty_of(tmp_path)
    shortest = made_up_shortest(liberty)
    shortest["ss"] = ("made_up_ss.csv", {("pfal_and2",) + key[1:]: value for key, value in shortest["ss"][1].items()})
    with pytest.raises(DatasheetError, match="no entry of pfal_buf"):
        made_up_page(tmp_path, shortest=shortest)


def test_page_names_the_crossings_that_the_study_ran(tmp_path):
    liberty = liberty_of(tmp_path)
    shortest = made_up_shortest(liberty)
    shortest["ss"] = ("made_up_ss.csv", {key: value for key, value in shortest["ss"][1].items() if key[3] == 25.0})
    text = " ".join(made_up_page(tmp_path, shortest=shortest).split())
    print(text[text.index("``studies/first_transition``"):][:300])
    assert "ss transistors at 1.08 V and 1.2 V, at 25 °C, for the ss file" in text
    assert "tt transistors at 1.08 V and 1.2 V, at 25 °C and 125 °C, for the tt file" in text
