"""Tests of the abstract writer and the frame check of its output"""

import klayout.db as db
import pytest

from glideramp.views import lef
from glideramp.build import write_gds
from glideramp.library import ROOT
from glideramp.rules import load_rules
from glideramp.spec import load_spec

RULES = load_rules()
SPEC = load_spec(ROOT / "cells" / "pfal_buf.toml", RULES)
LEF = ROOT / "lef" / "pfal_buf.lef"
SITE_LEF = ROOT / "lef" / "glideramp_site.lef"

# take the size of the cell from its committed LEF
WIDTH, HEIGHT = lef.read_macro(LEF.read_text())["size"]
BOUNDARY = db.Box(0, 0, round(WIDTH * 1000), round(HEIGHT * 1000))
SIZE = f"SIZE {WIDTH:g} BY {HEIGHT:g}"
HALF_RAIL = RULES.r("rail_width") / 2
RAIL = f"RECT 0 {-HALF_RAIL:g} {WIDTH:g} {HALF_RAIL:g}"
SITE_WIDTH = RULES.r("site_width")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = write_gds("pfal_buf", tmp_path_factory.mktemp("gds") / "pfal_buf.gds")
    print("built", gds)
    return gds


def test_committed_lef_equals_a_fresh_one(built):
    fresh = lef.macro_lef(built, SPEC, RULES)
    committed = LEF.read_text()
    assert fresh in committed
    assert (ROOT / "lef" / "glideramp_site.lef").read_text() == lef.site_lef(RULES)


def test_frame_of_the_committed_lef():
    faults = lef.frame_faults(LEF.read_text(), lef.site_lef(RULES), BOUNDARY)
    print("faults", faults)
    assert faults == []


def test_frame_has_no_power_rail():
    macro = lef.read_macro(LEF.read_text())
    uses = {name: pin["use"] for name, pin in macro["pins"].items()}
    print("uses", uses)
    assert "POWER" not in uses.values() and uses["VSS"] == "GROUND" and uses["PC"] == "CLOCK"


@pytest.mark.parametrize("old, new, says", [
    (SIZE, f"SIZE {WIDTH - SITE_WIDTH:g} BY {HEIGHT:g}", "not the drawn boundary"),
    (SIZE, f"SIZE {WIDTH:g} BY {HEIGHT + 0.42:g}", "not the drawn boundary"),
    ("SITE GlideRampSite ;", "SITE CoreSite ;", "not defined"),
    (RAIL, f"RECT 0 {-HALF_RAIL:g} {WIDTH - 0.04:g} {HALF_RAIL:g}", "rail across the whole width"),
    (RAIL, f"RECT 0.04 {-HALF_RAIL:g} {WIDTH:g} {HALF_RAIL:g}", "rail across the whole width"),
    ("USE GROUND", "USE SIGNAL", "rail across the whole width"),
])
def test_frame_faults_are_found(old, new, says):
    text = LEF.read_text()
    assert old in text
    faults = lef.frame_faults(text.replace(old, new), lef.site_lef(RULES), BOUNDARY)
    print(new, "->", faults)
    assert any(says in fault for fault in faults)


def test_boundary_off_by_one_site():
    wider = db.Box(0, 0, BOUNDARY.width() + round(SITE_WIDTH * 1000), BOUNDARY.height())
    faults = lef.frame_faults(LEF.read_text(), lef.site_lef(RULES), wider)
    assert any("not the drawn boundary" in fault for fault in faults)


def test_site_of_another_height():
    site = lef.site_lef(RULES).replace(f"BY {HEIGHT:g}", f"BY {HEIGHT + 0.42:g}")
    faults = lef.frame_faults(LEF.read_text(), site, BOUNDARY)
    assert any("whole GlideRampSite sites" in fault for fault in faults)


def in_obs(layer: str, *box: float) -> tuple:
    return "  OBS\n", f"  OBS\n    LAYER {layer} ;\n      RECT {' '.join(f'{value:g}' for value in box)} ;\n"


def in_pin_a(layer: str, *box: float) -> tuple:
    return "    END\n  END A\n", f"      LAYER {layer} ;\n        RECT {' '.join(f'{value:g}' for value in box)} ;\n    END\n  END A\n"


def planted_faults(old: str, new: str) -> list:
    text = LEF.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {LEF}"
    faults = lef.frame_faults(text.replace(old, new), SITE_LEF.read_text(), BOUNDARY, RULES)
    print(repr(new), "->", faults)
    return faults


MIDDLE = round(HEIGHT / 2, 2)
RIGHT = round(WIDTH, 3)


@pytest.mark.parametrize("old, new, says", [
    pytest.param("  FOREIGN pfal_buf 0 0 ;\n", "", "has no FOREIGN", id="foreign_missing"),
    pytest.param("FOREIGN pfal_buf 0 0", "FOREIGN pfal_inv 0 0", "does not name the cell pfal_buf", id="foreign_other"),
    pytest.param("FOREIGN pfal_buf 0 0", "FOREIGN pfal_buf 0.48 0", "is not at 0 0", id="foreign_moved"),
    pytest.param("FOREIGN pfal_buf 0 0", "FOREIGN pfal_buf", "is not at 0 0", id="foreign_no_point"),
    pytest.param(*in_obs("Metal1", RIGHT - 0.5, MIDDLE, RIGHT + 0.05, MIDDLE + 0.2), "reaches outside SIZE", id="obs_past_right"),
    pytest.param(*in_obs("Metal1", RIGHT - 0.5, MIDDLE, RIGHT + 0.05, MIDDLE + 0.2), "ends on the right edge", id="obs_end_right"),
    pytest.param(*in_obs("Metal2", 1.0, HEIGHT - 0.5, 1.2, HEIGHT + 0.1), "reaches outside SIZE", id="obs_past_top"),
    pytest.param(*in_obs("Metal1", 1.0, -0.1, 1.5, 0.1), "reaches outside SIZE", id="obs_below_bottom"),
    pytest.param(*in_obs("Metal3", -0.1, MIDDLE, 0.5, MIDDLE + 0.2), "reaches outside SIZE", id="metal3_past_left"),
    pytest.param(*in_pin_a("Metal2", 0, MIDDLE, 0.2, MIDDLE + 0.5), "PIN A Metal2 RECT 0", id="pin_touches_left"),
    pytest.param(*in_pin_a("Metal2", 0, MIDDLE, 0.2, MIDDLE + 0.5), "ends on the left edge", id="pin_end_left"),
    pytest.param(*in_obs("Metal2", RIGHT - 0.3, MIDDLE, RIGHT - 0.1, MIDDLE + 0.5), "0.1 um from the right edge", id="metal2_near_right"),
    pytest.param(*in_obs("Metal1", 0.08, MIDDLE, 0.3, MIDDLE + 0.2), "0.08 um from the left edge", id="metal1_near_left"),
    pytest.param(RAIL, f"RECT 0 0.005 {WIDTH:g} 0.445", "rail across the whole width centred on the lower edge", id="rail_off_edge"),
    pytest.param(RAIL, f"RECT 0 {-HALF_RAIL - 0.08:g} {WIDTH:g} {HALF_RAIL - 0.08:g}", "reaches outside SIZE", id="rail_too_low"),
    pytest.param(RAIL, f"RECT 0 {-HALF_RAIL:g} {WIDTH + 0.1:g} {HALF_RAIL:g}", "reaches outside SIZE", id="rail_too_long"),
])
def test_new_frame_faults_are_found(old, new, says):
    faults = planted_faults(old, new)
    assert any(says in fault for fault in faults)


@pytest.mark.parametrize("old, new", [
    pytest.param(*in_obs("Metal2", RIGHT - 0.305, MIDDLE, RIGHT - 0.105, MIDDLE + 0.5), id="metal2_half_space_right"),
    pytest.param(*in_obs("Metal1", 0.09, MIDDLE, 0.3, MIDDLE + 0.2), id="metal1_half_space_left"),
    pytest.param(*in_pin_a("Metal2", 0.105, MIDDLE, 0.305, MIDDLE + 0.5), id="pin_half_space_left"),
    pytest.param("FOREIGN pfal_buf 0 0", "FOREIGN pfal_buf 0.000 0 N", id="foreign_with_orientation"),
])
def test_frame_limits_pass(old, new):
    assert planted_faults(old, new) == []


def test_committed_pair_is_clean():
    faults = lef.frame_faults(LEF.read_text(), SITE_LEF.read_text(), BOUNDARY, RULES)
    print("faults", faults)
    assert faults == []


def test_comment_words_are_not_read():
    text = "# SIZE 1 BY 1 ; MACRO other\n" + LEF.read_text()
    size = lef.read_macro(text)["size"]
    print("size under a comment", size)
    assert size == (WIDTH, HEIGHT)


def test_polygon_is_refused():
    old, new = in_obs("Metal1", 1.0, MIDDLE, 1.2, MIDDLE + 0.2)
    text = LEF.read_text().replace(old, new.replace("RECT", "POLYGON"))
    with pytest.raises(lef.AbstractError, match="POLYGON") as caught:
        lef.frame_faults(text, SITE_LEF.read_text(), BOUNDARY, RULES)
    print("refused:", caught.value)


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


def test_antenna_areas_against_a_hand_count(built):
    # A drives one 0.8 um gate; Y drives the 0.5 um latch gates of the other side and has three drains
    # 0.34 um long, on strips 0.5, 0.5 and 0.8 um wide
    layout = db.Layout()
    layout.read(str(built))
    areas = lef.antenna_areas(layout, layout.cell("pfal_buf"), RULES)
    print("areas", areas)
    assert areas["A"] == pytest.approx((0.8 * 0.13, 0.0))
    assert areas["Y"] == pytest.approx((2 * 0.5 * 0.13, 0.34 * (0.5 + 0.5 + 0.8)))
    assert areas["Y_N"] == areas["Y"]


@pytest.mark.parametrize("path", sorted((ROOT / "lef").glob("pfal_*.lef")), ids=lambda path: path.stem)
def test_every_signal_pin_carries_its_antenna_area(path):
    text = path.read_text()
    pins = text.split("  PIN ")[1:]
    for pin in pins:
        name, body = pin.split()[0], pin.split(f"  END {pin.split()[0]}")[0]
        print(path.stem, name, [line.strip() for line in body.splitlines() if "ANTENNA" in line])
        if "DIRECTION INPUT" in body and "pcstrap" not in path.stem:
            assert "ANTENNAGATEAREA" in body or "ANTENNADIFFAREA" in body, name
        if "DIRECTION OUTPUT" in body:
            assert "ANTENNADIFFAREA" in body, name


def blocked_above(macro: dict, name: str) -> list:
    # list the Metal2 shapes of other nets or OBS between the pin and the cell's top edge, over the pin's width
    _, height = macro["size"]
    blocked = []
    for layer, (x1, y1, x2, y2) in macro["pins"][name]["rects"]:
        if layer != "Metal2":
            continue
        others = [(layer, box) for pin, entry in macro["pins"].items() if pin != name for layer, box in entry["rects"]]
        for other, (u1, v1, u2, v2) in others + macro["obs"]:
            if other == "Metal2" and u1 < x2 and u2 > x1 and v2 > y2 and v1 < height:
                blocked.append((u1, v1, u2, v2))
    return blocked


@pytest.mark.parametrize("path", sorted((ROOT / "lef").glob("pfal_*.lef")), ids=lambda path: path.stem)
def test_every_input_is_open_to_the_top_edge(path):
    # a branch on the pin's Metal2 track reaches it from the channel above an R0 row or below an MX row
    macro = lef.read_macro(path.read_text())
    spec = load_spec(ROOT / "cells" / f"{path.stem}.toml", RULES)
    inputs = [port.name for port in spec.ports if port.side == "top"]
    for name in inputs:
        tracks = [box for layer, box in macro["pins"][name]["rects"] if layer == "Metal2"]
        print(path.stem, name, "Metal2", tracks, "blocked by", blocked_above(macro, name))
        assert tracks and not blocked_above(macro, name)


def test_blocked_input_is_found():
    macro = lef.read_macro((ROOT / "lef" / "pfal_mux2.lef").read_text())
    (_, (x1, _, x2, y2)), = [entry for entry in macro["pins"]["S"]["rects"] if entry[0] == "Metal2"]
    macro["obs"].append(("Metal2", (x2 - 0.01, y2 + 0.2, x2 + 0.3, y2 + 0.3)))
    assert blocked_above(macro, "S") == [(x2 - 0.01, y2 + 0.2, x2 + 0.3, y2 + 0.3)]
    macro["obs"][-1] = ("Metal2", (x2, y2 + 0.2, x2 + 0.3, y2 + 0.3))
    assert blocked_above(macro, "S") == []


@pytest.mark.parametrize("name, kind", [("pfal_spacer_1", "CORE SPACER"), ("pfal_spacer_2", "CORE SPACER"),
                                        ("pfal_endcap", "ENDCAP PRE")])
def test_fill_cells_keep_the_frame(name, kind, tmp_path):
    spec = load_spec(ROOT / "cells" / f"{name}.toml", RULES)
    gds = write_gds(name, tmp_path / f"{name}.gds")
    fresh, committed = lef.macro_lef(gds, spec, RULES), (ROOT / "lef" / f"{name}.lef").read_text()
    macro = lef.read_macro(committed)
    print(name, "class", kind, "size", macro["size"], "pins", list(macro["pins"]), "obs", macro["obs"])
    assert fresh in committed and f"  CLASS {kind} ;\n" in committed
    width = round(macro["size"][0] * 1000)
    assert lef.frame_faults(committed, SITE_LEF.read_text(), db.Box(0, 0, width, BOUNDARY.height()), RULES) == []
    assert list(macro["pins"]) == ["VSS"] and macro["pins"]["VSS"]["rects"] == [("Metal1", (0, -HALF_RAIL, width / 1000, HALF_RAIL))]
    assert ("OBS" in committed) == (kind == "ENDCAP PRE")
