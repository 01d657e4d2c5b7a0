"""Tests of the frame and the PFAL gate layout"""

import os
import shutil
import subprocess

import klayout.db as db
import pytest

from glideramp import layout
from glideramp.frame import frame
from glideramp.library import ROOT, static_cell
from glideramp.rules import load_rules
from glideramp.spec import load_spec

RULES = load_rules()
SPEC = load_spec(ROOT / "cells" / "pfal_buf.toml", RULES)


def draw(**widths):
    return layout.Gate(RULES, SPEC, SPEC.widths | widths).draw()


def test_frame_sizes():
    shape = frame(RULES)
    print("frame", shape.width, "by", shape.height, "nm")
    assert shape.width == 3840 and shape.height == 5040
    assert shape.height % RULES.nm("metal3_pitch") == 0
    assert all(track % RULES.nm("metal3_pitch") == 0 for track in shape.pc_tracks)
    assert shape.well_inset * 2 >= RULES.nm("nwell_space_other_net")


def test_well_keeps_inside_the_frame():
    drawing, shape = draw(), frame(RULES)
    well = drawing.region("NWell").bbox()
    print("well", well)
    assert min(well.left, well.bottom, shape.width - well.right, shape.height - well.top) >= shape.well_inset


def test_pc_riser_crosses_every_track():
    drawing, shape = draw(), frame(RULES)
    riser = next(pin.box for pin in drawing.pins if pin.name == "PC")
    reach = RULES.nm("via2_size") // 2 + RULES.nm("via2_metal2_endcap")
    print("riser", riser, "tracks", shape.pc_tracks)
    assert all(riser.bottom <= y - reach and y + reach <= riser.top for y in shape.pc_tracks)
    assert riser.center().x in shape.signal_tracks


def test_signal_pins_sit_on_tracks():
    drawing, shape = draw(), frame(RULES)
    for pin in drawing.pins:
        if pin.layer == "Metal2":
            print("pin", pin.name, pin.box)
            assert pin.box.center().x in shape.signal_tracks
    assert sorted(pin.name for pin in drawing.pins) == sorted(SPEC.pins)


@pytest.mark.parametrize("key, widest", [("eval", 0.85), ("latch_n", 0.545), ("latch_p", 0.545)])
def test_widest_device_that_fits(key, widest):
    print(key, "fits at", widest, "um")
    draw(**{key: widest})
    with pytest.raises(layout.LayoutError, match="frame height"):
        draw(**{key: widest + 0.005})


@pytest.mark.parametrize("key", ["eval", "latch_n", "latch_p"])
def test_narrowest_device_that_fits(key):
    print(key, "fits at 0.3 um")
    draw(**{key: 0.3})
    with pytest.raises(layout.LayoutError, match="no room for a contact"):
        draw(**{key: 0.295})


def test_networks_of_more_than_one_device_are_refused():
    spec = load_spec(ROOT / "tests" / "cases" / "pfal_and2.toml", RULES)
    print("and2 is refused")
    with pytest.raises(layout.LayoutError, match="one-device networks"):
        layout.Gate(RULES, spec).draw()


def test_cell_is_written_under_its_own_name():
    built = static_cell("pfal_buf")
    names = [cell.name for cell in built.each_cell()]
    print("cells", names)
    assert names == ["pfal_buf"]
    cell = built.cell("pfal_buf")
    boundary = db.Region(cell.begin_shapes_rec(built.layer(*RULES.layer("prBoundary"))))
    assert boundary.bbox() == db.Box(0, 0, 3840, 5040)


def test_klayout_loads_the_library():
    program = shutil.which("klayout")
    assert program, "klayout is not on PATH"
    result = subprocess.run([program, "-zz", "-r", str(ROOT / "tests" / "cases" / "load_library.py")],
                            env=os.environ | {"GLIDERAMP_ROOT": str(ROOT)}, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "library GlideRamp cells pfal_buf" in result.stdout
    assert "placed pfal_buf" in result.stdout


@pytest.mark.parametrize("key, top", [("eval", 0.85), ("latch_n", 0.545), ("latch_p", 0.545)])
def test_every_width_stays_on_the_grid(key, top):
    unit = round(RULES.grid * 1000)
    for step in range(300, round(top * 1000) + 1, unit):
        drawing = draw(**{key: step / 1000})
        for name, region in drawing.shapes.items():
            for polygon in region.each():
                off = [point for point in polygon.each_point_hull() if point.x % unit or point.y % unit]
                assert not off, f"{name} off the grid at {off[0]} with {key} {step} nm"
    print(key, "on the grid from 0.3 to", top, "um")


def test_both_latch_strips_at_their_widest_do_not_fit():
    print("latch strips of 0.545 um together")
    with pytest.raises(layout.LayoutError, match="frame height"):
        draw(latch_n=0.545, latch_p=0.545)
