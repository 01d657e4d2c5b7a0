"""Layout of the spacer and endcap cells"""

import klayout.db as db

from glideramp.frame import frame
from glideramp.layout import Drawing, draw_rail, draw_rail_tie, draw_tie, rail_tie_bottom, substrate_implant
from glideramp.rules import Rules
from glideramp.spec import FillSpec


def tie_centre(rules: Rules, shape, width: int) -> int:
    """The x of an endcap's tie that centres its implant, which grows to one side, in the cell."""
    implant = substrate_implant(rules, draw_tie(Drawing(), rules, 0, rail_tie_bottom(rules, shape)))
    unit = round(rules.grid * 1000)
    return (width - implant.left - implant.right) // 2 // unit * unit


def fill_drawing(rules: Rules, spec: FillSpec) -> Drawing:
    """The VSS rail across the cell, and for an endcap a p+ tie fed from it."""
    shape = frame(rules)
    width = spec.sites * shape.site_width
    drawing = Drawing()
    draw_rail(drawing, shape, width)
    if spec.tie:
        draw_rail_tie(drawing, rules, shape, tie_centre(rules, shape, width), width)
    drawing.add("prBoundary", 0, 0, width, shape.height)
    return drawing


def draw(layout: db.Layout, cell: db.Cell, rules: Rules, spec: FillSpec) -> Drawing:
    drawing = fill_drawing(rules, spec)
    drawing.write(layout, cell, rules)
    return drawing
