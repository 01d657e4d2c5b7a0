"""Tests of the power-clock strap cell and its bench"""

import importlib.util
import shutil

import klayout.db as db
import pytest

from glideramp import strap
from glideramp.build import write_gds
from glideramp.frame import frame
from glideramp.library import ROOT
from glideramp.views.netlist import strap_cdl_text
from glideramp.rules import load_rules
from glideramp.spec import SpecError, StrapSpec, load_spec

RULES = load_rules()
SPEC = load_spec(ROOT / "cells" / "pfal_pcstrap.toml", RULES)
SPEC_PATH = ROOT / "cells" / "pfal_pcstrap.toml"
BENCH_SPEC = importlib.util.spec_from_file_location("strap_bench", ROOT / "benches" / "strap.py")
BENCH = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(BENCH)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = write_gds("pfal_pcstrap", tmp_path_factory.mktemp("gds") / "pfal_pcstrap.gds")
    print("built", gds)
    return gds


def edited(built, tmp_path, change):
    layout = db.Layout()
    layout.read(str(built))
    change(layout, layout.cell("pfal_pcstrap"))
    path = tmp_path / "pfal_pcstrap.gds"
    layout.write(str(path))
    return path


def test_spec_of_the_strap():
    print(SPEC)
    assert isinstance(SPEC, StrapSpec) and SPEC.phases == 4
    assert SPEC.pins == ["PC1", "PC2", "PC3", "PC4", "VSS"]


@pytest.mark.parametrize("old, new, says", [
    ('{ name = "PC4", direction = "input", use = "clock", side = "core" },\n', "", "each once"),
    ('name = "PC2", direction = "input"', 'name = "PC2", direction = "output"', "not a pin"),
    ("phases = 4", "phases = 0", "not a count"),
    ('kind = "strap"', 'kind = "nokit"', "not gate, strap or fill"),
    ("phases = 4", 'phases = 4\nfunction = "A"', "takes no function"),
])
def test_bad_strap_spec(tmp_path, old, new, says):
    text = SPEC_PATH.read_text()
    assert old in text
    path = tmp_path / "pfal_pcstrap.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpecError, match=says) as caught:
        load_spec(path, RULES)
    print("rejected:", caught.value)


def test_each_strap_lands_on_its_own_track():
    drawing = strap.strap_drawing(RULES, SPEC)
    shape = frame(RULES)
    pins = {}
    for pin in drawing.pins:
        pins.setdefault(pin.name, {})[pin.layer] = pin.box
    vias = [polygon.bbox() for polygon in drawing.region("Via3").each()]
    print("vias", vias)
    assert len(vias) == 4
    for phase, y in enumerate(shape.pc_tracks, start=1):
        track, column = pins[f"PC{phase}"]["Metal3"], pins[f"PC{phase}"]["Metal4"]
        assert track.center().y == y and (column.center().x - 240) % 480 == 0
        landed = [via for via in vias if column.contains(via.center()) and track.contains(via.center())]
        assert len(landed) == 1
        others = [box for name, boxes in pins.items() if name not in (f"PC{phase}", "VSS") for box in boxes.values()]
        assert not any(box.contains(landed[0].center()) for box in others)


def test_strap_resistance_against_a_hand_calculation(built):
    # PC1: 2.1 um of 0.2 um Metal4 from its label to the via, one Via3 of 20 ohm, and 2.055 um of
    # 0.2 um Metal3 to the far end of its track, at 0.103 ohm per square
    found = strap.strap_resistance(built, RULES)
    hand = 2.1 / 0.2 * 0.103 + 20 + 2.055 / 0.2 * 0.103
    print("strap resistance", found, "hand", hand)
    assert found["PC1"] == pytest.approx(hand, rel=1e-3)
    assert set(found) == {"PC1", "PC2", "PC3", "PC4"}


def test_missing_via_fails(built, tmp_path):
    def drop_via(layout, cell):
        cell.shapes(layout.layer(*RULES.layer("Via3"))).clear()
    with pytest.raises(strap.StrapError, match="no Via3"):
        strap.strap_resistance(edited(built, tmp_path, drop_via), RULES)


def test_missing_labels_fail(built, tmp_path):
    def drop_labels(layout, cell):
        cell.shapes(layout.layer(*RULES.layer("Metal4_label"))).clear()
    with pytest.raises(strap.StrapError, match="no PC label"):
        strap.strap_resistance(edited(built, tmp_path, drop_labels), RULES)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(strap.StrapError, match="cannot read"):
        strap.strap_resistance(tmp_path / "missing.gds", RULES)


def test_cdl_of_the_strap():
    text = strap_cdl_text(SPEC, RULES)
    print(text)
    assert ".SUBCKT pfal_pcstrap PC1 PC2 PC3 PC4 VSS" in text
    assert "RPTAP VSS sub! ptap1 A=0.123p P=1.42u" in text
    assert text == (ROOT / "cells" / "pfal_pcstrap.cdl").read_text()


@pytest.mark.parametrize("extra, joined", [("", []), ("RJOIN PC2 PC3 10\n", ["PC2", "PC3"])])
def test_bench_finds_phases_that_touch(tmp_path, extra, joined):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "pfal_pcstrap.spice"
    netlist.write_text(".subckt pfal_pcstrap PC1 PC2 PC3 PC4 VSS\nC1 PC1 PC2 1.6f\nC2 PC3 VSS 0.3f\n"
                       f"{extra}.ends pfal_pcstrap\n")
    found = BENCH.touching(SPEC, str(netlist), "", tmp_path / "run")
    print("joined", found)
    assert found == joined
