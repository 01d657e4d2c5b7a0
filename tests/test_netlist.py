"""CDL netlister tests"""

import ast
from pathlib import Path

import glideramp.views.netlist
from glideramp.views.netlist import cdl_text, main, size_text, tie_size
from glideramp.rules import load_rules
from glideramp.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RULES = load_rules()


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("M")}


def test_buffer_matches_committed():
    text = cdl_text(load_spec(ROOT / "cells" / "pfal_buf.toml", RULES), RULES)
    committed = (ROOT / "cells" / "pfal_buf.cdl").read_text()
    print(f"pfal_buf: {len(text.splitlines())} lines, committed {len(committed.splitlines())}")
    assert text == committed


def test_main_writes_file(tmp_path):
    output = tmp_path / "pfal_buf.cdl"
    assert main([str(ROOT / "cells" / "pfal_buf.toml"), "-o", str(output)]) == 0
    assert output.read_text() == (ROOT / "cells" / "pfal_buf.cdl").read_text()
    print(f"main wrote {output.name}")


def test_main_reports_bad_spec(capsys):
    assert main([str(CASES / "wrong_f.toml")]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "network.f" in error


def test_and2_nodes():
    text = cdl_text(load_spec(CASES / "pfal_and2.toml", RULES), RULES)
    print(text)
    lines = text.splitlines()
    assert lines[1] == ".SUBCKT pfal_and2 A A_N B B_N Y Y_N PC VSS"
    assert lines[2] == "*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O PC:I VSS:B"
    found = devices(text)
    assert list(found) == ["MP1", "MP2", "MN1", "MN2", "MF1", "MF2", "MD1", "MD2"]

    # check the series chain from PC to Y
    assert found["MF1"] == ["PC", "A", "f1", "sub!"]
    assert found["MF2"] == ["f1", "B", "Y", "sub!"]

    # check the parallel pair from PC to Y_N
    assert found["MD1"] == ["PC", "A_N", "Y_N", "sub!"]
    assert found["MD2"] == ["PC", "B_N", "Y_N", "sub!"]
    assert "MF1 PC A f1 sub! sg13_lv_nmos m=1 w=1.12u l=130.00n ng=1" in lines


def test_xor2_numbering():
    found = devices(cdl_text(load_spec(CASES / "pfal_xor2.toml", RULES), RULES))
    print({name: nodes for name, nodes in found.items() if name[1] in "FD"})
    assert found["MF1"] == ["PC", "A", "f1", "sub!"]
    assert found["MF2"] == ["f1", "B_N", "Y", "sub!"]
    assert found["MF3"] == ["PC", "A_N", "f2", "sub!"]
    assert found["MF4"] == ["f2", "B", "Y", "sub!"]
    assert found["MD1"] == ["PC", "A", "d1", "sub!"]
    assert found["MD4"] == ["d2", "B_N", "Y_N", "sub!"]


def test_taps_and_bulks():
    text = cdl_text(load_spec(ROOT / "cells" / "pfal_buf.toml", RULES), RULES)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith("R")))
    assert "RNTAP PC well ntap1 A=0.123p P=1.42u" in lines
    assert "RPTAP VSS sub! ptap1 A=0.123p P=1.42u" in lines
    found = devices(text)
    assert found["MP1"][3] == found["MP2"][3] == "well"
    assert {found[name][3] for name in ("MN1", "MN2", "MF1", "MD1")} == {"sub!"}
    assert not any(line.upper().startswith(".GLOBAL") for line in lines)


def test_tie_size_is_a_hand_calculation():
    # one 0.16 um contact with 0.07 um of Activ around it, made tall enough for 0.122 um2 on a 0.01 um step
    width, height = tie_size(RULES)
    print("tie", width, "by", height, "um")
    assert (width, height) == (0.3, 0.41)
    assert round(width * height, 6) >= RULES.r("activ_area") > round(width * (height - 0.01), 6)


def test_size_text():
    sizes = {0.13: "130.00n", 0.5: "500.00n", 0.995: "995.00n", 1.0: "1.00u", 1.12: "1.12u", 1.125: "1.125u"}
    for microns, text in sizes.items():
        assert size_text(microns) == text
    print(f"sizes: {sizes}")


def test_imports_no_layout():
    tree = ast.parse(Path(glideramp.views.netlist.__file__).read_text())
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            modules.add(node.module)
    print(f"netlist imports: {sorted(modules)}")
    assert {name for name in modules if name.startswith(("glideramp", "klayout"))} <= {"glideramp.spec", "glideramp.rules"}
