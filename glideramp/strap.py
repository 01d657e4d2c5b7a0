"""Layout of the power-clock strap cell"""

from pathlib import Path

import klayout.db as db

from glideramp.frame import frame
from glideramp.layout import Drawing, LayoutError, draw_rail, draw_rail_tie
from glideramp.rules import Rules
from glideramp.spec import StrapSpec

SITES = 6


def strap_drawing(rules: Rules, spec: StrapSpec, sites: int = SITES) -> Drawing:
    """One Metal4 strap per phase over the cell's height, each joined by a Via3 to its own Metal3 PC track."""
    shape = frame(rules)
    site = shape.site_width
    width, height = sites * site, shape.height
    # keep the straps off the outer Metal4 tracks, where a Via3 would lack its Metal3 endcap
    if spec.phases > min(sites - 2, len(shape.pc_tracks)):
        raise LayoutError(f"{spec.name}: {spec.phases} phases need {spec.phases} inner straps and PC tracks; "
                          f"the cell has {sites} sites and the frame {len(shape.pc_tracks)} tracks")
    drawing = Drawing()

    # draw the rail and the p+ tie, fed from the rail by a Metal1 stub
    draw_rail(drawing, shape, width)
    draw_rail_tie(drawing, rules, shape, width // 2, width)

    # draw each phase's track, kept half a space inside the side edges, and its strap on a Metal4 track
    half3, edge3 = rules.nm("metal3_width") // 2, rules.nm("metal3_space") // 2
    half4, edge4 = rules.nm("metal4_width") // 2, rules.nm("metal4_space") // 2
    half_via = rules.nm("via3_size") // 2
    for phase, y in enumerate(shape.pc_tracks[:spec.phases], start=1):
        x = rules.nm("metal4_pitch") // 2 + phase * rules.nm("metal4_pitch")
        drawing.pin(f"PC{phase}", "Metal3", db.Box(edge3, y - half3, width - edge3, y + half3), "INPUT", "CLOCK")
        drawing.pin(f"PC{phase}", "Metal4", db.Box(x - half4, edge4, x + half4, height - edge4), "INPUT", "CLOCK")
        drawing.add("Via3", x - half_via, y - half_via, x + half_via, y + half_via)

    drawing.add("prBoundary", 0, 0, width, height)
    return drawing


def draw(layout: db.Layout, cell: db.Cell, rules: Rules, spec: StrapSpec) -> Drawing:
    drawing = strap_drawing(rules, spec)
    drawing.write(layout, cell, rules)
    return drawing


class StrapError(ValueError):
    pass


def strap_resistance(gds: Path, rules: Rules, name: str = "pfal_pcstrap") -> dict[str, float]:
    """Ohms from each PC pin's label on its Metal4 strap, through the strap's Via3s, to the far end of its
    Metal3 track, counted in squares of the drawn shapes and the kit's resistance per square and per cut."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise StrapError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(name):
        raise StrapError(f"{gds} has no cell {name}")
    cell = layout.cell(name)

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(layer)))).merged()

    straps, tracks, vias = region("Metal4"), region("Metal3"), region("Via3")
    labels = {}
    for text in cell.shapes(layout.layer(*rules.layer("Metal4_label"))).each(db.Shapes.STexts):
        labels[text.text.string] = text.text.position()
    found = {}
    for pin in sorted(name for name in labels if name.startswith("PC")):
        point = labels[pin]

        # find the strap under the label, its vias and the track that they land on
        strap = straps.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if strap.count() != 1:
            raise StrapError(f"{name}: the label {pin} lies on {strap.count()} Metal4 shapes, not one")
        cuts = vias.inside(strap)
        if cuts.is_empty():
            raise StrapError(f"{name}: the strap of {pin} has no Via3")
        track = tracks.interacting(cuts)
        if track.count() != 1:
            raise StrapError(f"{name}: the Via3s of {pin} land on {track.count()} Metal3 tracks, not one")
        box, track_box, via = strap.bbox(), track.bbox(), cuts.bbox().center()

        # count the squares from the label to the vias and from the vias to the far end of the track
        strap_squares = abs(point.y - via.y) / box.width()
        track_squares = max(via.x - track_box.left, track_box.right - via.x) / track_box.height()
        found[pin] = (strap_squares * rules.r("metal4_sheet_ohm") + rules.r("via3_ohm") / cuts.count()
                      + track_squares * rules.r("metal3_sheet_ohm"))
    if not found:
        raise StrapError(f"{name} has no PC label on Metal4")
    return found
