"""Tests of the abstract writer and the frame check of its output"""

import klayout.db as db
import pytest

from glideramp import lef
from glideramp.build import write_gds
from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.spec import load_spec

RULES = load_rules()
SPEC = load_spec(ROOT / "cells" / "pfal_buf.toml", RULES)
BOUNDARY = db.Box(0, 0, 3840, 5040)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = write_gds("pfal_buf", tmp_path_factory.mktemp("gds") / "pfal_buf.gds")
    print("built", gds)
    return gds


def test_committed_lef_equals_a_fresh_one(built):
    fresh = lef.macro_lef(built, SPEC, RULES)
    committed = (ROOT / "lef" / "pfal_buf.lef").read_text()
    assert fresh in committed
    assert (ROOT / "lef" / "glideramp_site.lef").read_text() == lef.site_lef(RULES)


def test_frame_of_the_committed_lef():
    faults = lef.frame_faults((ROOT / "lef" / "pfal_buf.lef").read_text(), lef.site_lef(RULES), BOUNDARY)
    print("faults", faults)
    assert faults == []


def test_frame_has_no_power_rail():
    macro = lef.read_macro((ROOT / "lef" / "pfal_buf.lef").read_text())
    uses = {name: pin["use"] for name, pin in macro["pins"].items()}
    print("uses", uses)
    assert "POWER" not in uses.values() and uses["VSS"] == "GROUND" and uses["PC"] == "CLOCK"


@pytest.mark.parametrize("old, new, says", [
    ("SIZE 3.84 BY 5.04", "SIZE 3.36 BY 5.04", "not the drawn boundary"),
    ("SIZE 3.84 BY 5.04", "SIZE 3.84 BY 5.46", "not the drawn boundary"),
    ("SITE GlideRampSite ;", "SITE CoreSite ;", "not defined"),
    ("RECT 0 -0.22 3.84 0.22", "RECT 0 -0.22 3.8 0.22", "rail across the whole width"),
    ("RECT 0 -0.22 3.84 0.22", "RECT 0.04 -0.22 3.84 0.22", "rail across the whole width"),
    ("USE GROUND", "USE SIGNAL", "rail across the whole width"),
])
def test_frame_faults_are_found(old, new, says):
    text = (ROOT / "lef" / "pfal_buf.lef").read_text()
    assert old in text
    faults = lef.frame_faults(text.replace(old, new), lef.site_lef(RULES), BOUNDARY)
    print(new, "->", faults)
    assert any(says in fault for fault in faults)


def test_boundary_off_by_one_site():
    faults = lef.frame_faults((ROOT / "lef" / "pfal_buf.lef").read_text(), lef.site_lef(RULES), db.Box(0, 0, 4320, 5040))
    assert any("not the drawn boundary" in fault for fault in faults)


def test_site_of_another_height():
    site = lef.site_lef(RULES).replace("BY 5.04", "BY 3.78")
    faults = lef.frame_faults((ROOT / "lef" / "pfal_buf.lef").read_text(), site, BOUNDARY)
    assert any("whole GlideRampSite sites" in fault for fault in faults)


@pytest.mark.parametrize("text", ["", "MACRO pfal_buf\n  SITE GlideRampSite ;\nEND pfal_buf\n",
                                  "MACRO pfal_buf\n  SIZE 3.84 5.04 ;\n  SITE GlideRampSite ;\n",
                                  "MACRO pfal_buf\n  SIZE 3.84 BY five ;\n  SITE GlideRampSite ;\n",
                                  "MACRO pfal_buf SIZE 3.84 BY 5.04 ; SITE GlideRampSite ; PIN VSS USE GROUND ; PORT LAYER Metal1 ; RECT 0 -0.22"])
def test_garbled_lef_fails(text):
    with pytest.raises(lef.AbstractError):
        lef.frame_faults(text, lef.site_lef(RULES), BOUNDARY)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="cannot read"):
        lef.macro_lef(tmp_path / "missing.gds", SPEC, RULES)


def test_label_off_its_pin_fails(tmp_path, built):
    layout = db.Layout()
    layout.read(str(built))
    cell = layout.cell("pfal_buf")
    labels = cell.shapes(layout.layer(*RULES.layer("Metal2_label")))
    for shape in list(labels.each(db.Shapes.STexts)):
        if shape.text.string == "Y":
            shape.text = db.Text("Y", 0, 0)
    broken = tmp_path / "pfal_buf.gds"
    layout.write(str(broken))
    with pytest.raises(lef.AbstractError, match="lies on no Metal2 pin"):
        lef.macro_lef(broken, SPEC, RULES)
