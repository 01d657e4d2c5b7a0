"""Datasheet tests on made-up views and stand-in cells"""

import os
import re
import shutil
from pathlib import Path

import pytest

from glideramp import characterise, datasheet, spice
from glideramp.datasheet import DatasheetError, read_lef, read_liberty
from glideramp.rules import load_rules
from glideramp.spec import load_spec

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


def liberty_text(corner, swap=False, cell="pfal_buf", time_unit="1ns", loads="0.001, 0.004, 0.016",
                 drop=None):
    pins = ""
    for pin in ("A", "A_N", "PC"):
        extra = "      clock : true;\n" if pin == "PC" else ""
        pins += (f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {CAPACITANCE[corner][pin]};\n"
                 f"      rise_capacitance : 1;\n      fall_capacitance : 1;\n{extra}    }}\n")
    for output, fall_type in (("Y", "clear"), ("Y_N", "combinational")):
        limit = "" if drop == output else f"      max_capacitance : {MAX_CAPACITANCE[corner][output]};\n"
        pins += (f"    pin ({output}) {{\n      direction : output;\n{limit}"
                 + arc(corner, output, "rise", "rising_edge", swap=swap)
                 + arc(corner, output, "fall", fall_type, "positive_unate", swap=swap) + "    }\n")
    return (f"/* made up for the datasheet tests */\nlibrary (made_up_{corner}) {{\n"
            f"  time_unit : \"{time_unit}\";\n  capacitive_load_unit (1, pf);\n"
            f"  input_threshold_pct_rise : 50;\n  output_threshold_pct_rise : 90;\n  output_threshold_pct_fall : 10;\n"
            f"  lu_table_template (delay_template) {{\n    variable_1 : input_net_transition;\n"
            f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"{TRANSITIONS[corner]}\");\n"
            f"    index_2 (\"{loads}\");\n  }}\n  cell ({cell}) {{\n    area : 1;\n{pins}  }}\n}}\n")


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


def views(folder, swap=False, **changes):
    (folder / "lef").mkdir(parents=True)
    (folder / "lef" / "pfal_buf.lef").write_text(LEF)
    for corner in ("tt", "ss"):
        (folder / f"made_up_{corner}.lib").write_text(liberty_text(corner, swap, **changes))
    netlist = folder / "pfal_buf.spice"
    netlist.write_text(stand_in(resistance=f"{RESISTANCE:g}"))
    return netlist


def arguments(folder, netlist=None):
    return [str(ROOT / "cells" / "pfal_buf.toml"), "--to", str(folder / "doc"), "--lef", str(folder / "lef"),
            "--liberty", str(folder / "made_up_{corner}.lib"), "--netlist", str(netlist or folder / "pfal_buf.spice"),
            "--limits", str(LIMITS), "--work", str(folder / "work")]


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


def made_up_page(folder, swap=False, corners=("tt", "ss")):
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    (folder / "lef" / "pfal_buf.lef").write_text(LEF)
    liberty = {}
    for corner, source in zip(("tt", "ss"), corners):
        path = folder / f"made_up_{source}.lib"
        path.write_text(liberty_text(source, swap))
        liberty[corner] = read_liberty(path, BUFFER)
    measured = {"tt": datasheet.Measured(0.5, 16.0, {1.0: 1.5e-15, 10.0: 0.75e-15}, 0.21),
                "ss": datasheet.Measured(1.2, 10.0, {1.0: 2.5e-15, 10.0: 1.25e-15}, 0.19)}
    return datasheet.datasheet_text(BUFFER, ["made up"], CORNERS, read_lef(folder / "lef" / "pfal_buf.lef", BUFFER),
                                    liberty, measured, "stand-in.spice")


def test_made_up_figures_land_in_their_rows(tmp_path):
    text = made_up_page(tmp_path)
    print(text)
    assert text.startswith(".. generated by glideramp.datasheet from made up; do not edit\n")
    assert table_rows(text, "Arc") == expected_delay_rows()
    flat = " ".join(text.split())
    assert "(0.5 ns at tt, 0.9 ns at ss)" in flat and "a load of 4 fF" in flat
    pins = {row[0]: row[1:] for row in table_rows(text, "Pin")}
    assert pins["A"] == ["input", "signal", "top", "1.51 fF"]
    assert pins["A_N"] == ["input", "signal", "top", "1.62 fF"]
    assert pins["PC"] == ["input", "clock", "core", "5.73 fF"]
    assert pins["Y"] == ["output", "signal", "core"] and pins["VSS"] == ["inout", "ground", "bottom"]
    assert "4.32 um wide and 5.88 um high, an area of 25.402 um2" in flat
    assert table_rows(text, "Corner  VDD") == [["tt", "1.2 V", "25 °C", "16 fF", "0.5 ns"],
                                               ["ss", "1.08 V", "125 °C", "10 fF", "1.2 ns"]]
    assert table_rows(text, "T") == [["1 ns", "1.5 fJ", "2.5 fJ"], ["10 ns", "0.75 fJ", "1.25 fJ"]]
    assert table_rows(text, "Corner  Residual") == [["tt", "0.21 V"], ["ss", "0.19 V"]]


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
    measured = {corner: datasheet.Measured(1.0, 16.0, {1.0: 1e-15, 10.0: 1e-15}, 0.2) for corner in ("tt", "ss")}
    with pytest.raises(DatasheetError) as caught:
        datasheet.datasheet_text(BUFFER, ["made up"], CORNERS, read_lef(tmp_path / "lef" / "pfal_buf.lef", BUFFER),
                                 liberty, measured, "stand-in.spice")
    print(f"rejected: {caught.value}")
    assert "thresholds" in str(caught.value)


@pytest.mark.parametrize("remove, words", [
    ("lef/pfal_buf.lef", "LEF not found"),
    ("made_up_tt.lib", "Liberty file not found"),
    ("made_up_ss.lib", "Liberty file not found"),
    ("pfal_buf.spice", "no extracted netlist of pfal_buf"),
])
def test_missing_inputs_fail_before_any_run(tmp_path, capsys, remove, words):
    views(tmp_path)
    (tmp_path / remove).unlink()
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and words in error
    assert not (tmp_path / "work").exists() and not (tmp_path / "doc").exists()


def test_liberty_without_the_cell_fails(tmp_path, capsys):
    views(tmp_path)
    (tmp_path / "made_up_ss.lib").write_text(liberty_text("ss", cell="pfal_inv"))
    status = datasheet.main(arguments(tmp_path))
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and "made_up_ss.lib: the library has no cell pfal_buf" in error


def test_limits_without_ss_fail(tmp_path, capsys):
    views(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    status = datasheet.main(arguments(tmp_path)[:-4] + ["--limits", str(limits), "--work", str(tmp_path / "work")])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and "no corner ss" in error


def test_stand_in_datasheet(tmp_path, capsys):
    # the stand-in works at every listed ramp, draws (5/3) VDD^2 T / R from PC per cycle and rests at 0.3 V
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    views(tmp_path)
    status = datasheet.main(arguments(tmp_path))
    print(capsys.readouterr().out)
    assert status == 0
    text = (tmp_path / "doc" / "pfal_buf.rst").read_text()
    print(text)

    shortest = f"{min(characterise.RAMPS_NS):g} ns"
    assert table_rows(text, "Corner  VDD") == [["tt", "1.2 V", "25 °C", "16 fF", shortest],
                                               ["ss", "1.08 V", "125 °C", "10 fF", shortest]]
    for corner, load in (("tt", "16f"), ("ss", "10f")):
        deck = (tmp_path / "work" / corner / "pfal_buf" / "ramp_2ns" / "run.sp").read_text()
        assert f"cload_y Y 0 {load}" in deck and f"cload_yn Y_N 0 {load}" in deck

    energy = table_rows(text, "T")
    for row, ramp in zip(energy, (1.0, 10.0)):
        for cell, corner in zip(row[1:], ("tt", "ss")):
            hand = CORNERS[corner].vdd ** 2 / RESISTANCE * (2 * ramp / 3 + ramp) * 1e-9 * 1e15
            print(f"T = {ramp:g} ns at {corner}: {cell}, by the formula {hand:.4f} fJ")
            assert cell.endswith(" fJ") and float(cell.split()[0]) == pytest.approx(hand, rel=0.01)
    assert table_rows(text, "Corner  Residual") == [["tt", "0.3 V"], ["ss", "0.3 V"]]
    assert table_rows(text, "Arc") == expected_delay_rows()


def test_pipeline_that_never_works(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(stand_in(resistance=f"{RESISTANCE:g}", swapped=True))
    corner = CORNERS["tt"]
    with pytest.raises(DatasheetError) as caught:
        datasheet.pipeline_figures(BUFFER, corner, netlist, 10.0, 4.0, tmp_path / "pipeline")
    print(f"rejected: {caught.value}")
    assert "is wrong in cycles 1, 2, 3, 4, 5, 6, 7" in str(caught.value)
    with pytest.raises(DatasheetError) as caught:
        datasheet.shortest_ramp(BUFFER, corner, netlist, 16.0, tmp_path / "search")
    print(f"rejected: {caught.value}")
    assert "no listed ramp" in str(caught.value)
    assert [folder.name for folder in (tmp_path / "search").iterdir()] == ["ramp_2ns"]


def test_without_ngspice(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(stand_in(resistance=f"{RESISTANCE:g}"))
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError) as caught:
        datasheet.pipeline_figures(BUFFER, CORNERS["tt"], netlist, 10.0, 4.0, tmp_path / "pipeline")
    print(f"rejected: {caught.value}")
    assert "could not start" in str(caught.value)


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
